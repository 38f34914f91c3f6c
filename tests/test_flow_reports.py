#!/usr/bin/env python3
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "flow"))
import read_reports as rr  # noqa: E402
import sdf_prepare as sp  # noqa: E402

cases = os.path.join(root, "tests", "cases")
failed = []


def case(name):
    return rr.read(os.path.join(cases, name))


def expect(what, got, want):
    if isinstance(want, float):
        ok = got is not None and abs(got - want) < 1e-9 * max(1.0, abs(want))
    else:
        ok = got == want
    if not ok:
        failed.append(f"{what}: {got!r}, expected {want!r}")


def expect_error(what, call):
    try:
        call()
    except (rr.ReportError, sp.PrepareError):
        return
    failed.append(f"{what}: accepted, expected a failure")


regs = rr.registers(case("flow_netlist.v"))
expect("registers", sorted(regs), sorted([
    "cmp_sync$_DFF_PN0_", "g_bit[2].bit_q$_DFF_PN0_", "g_bit[3].g_gate.u_cg.u_icg", "hold_latch"]))
asynchronous = ["cmp_sync", "u_cg_carry"]

# worst setup last and worst hold first (slow), the other way round (fast)
setup, hold, area, timed = rr.timing(case("flow_timing_slow.rpt"), regs, asynchronous)
expect("slow setup", setup, 0.50)
expect("slow hold", hold, 0.07)
expect("slow area", area, 120.0)
expect("slow timed registers", timed, 3)
setup, hold, _, _ = rr.timing(case("flow_timing_fast.rpt"), regs, asynchronous)
expect("fast setup", setup, 0.31)
expect("fast hold (violated)", hold, -0.12)

expect_error("no paths", lambda: rr.timing(case("flow_timing_nopaths.rpt"), regs, asynchronous))
expect_error("a register untimed",
             lambda: rr.timing(case("flow_timing_untimed.rpt"), regs, asynchronous))
expect_error("the synchroniser not exempted",
             lambda: rr.timing(case("flow_timing_slow.rpt"), regs, []))
expect_error("an empty report", lambda: rr.timing("", regs, asynchronous))

total, fraction = rr.power(case("flow_power_known.rpt"))
expect("power", total, 43.3701)
expect("annotated fraction", fraction, 1.0)
expect_error("low annotation", lambda: rr.power(case("flow_power_low.rpt")))
expect_error("no annotation", lambda: rr.power(case("flow_power_noannotation.rpt")))

expect("route violations", rr.route_violations(case("flow_route_known.log")), 3)
expect_error("no route count", lambda: rr.route_violations(case("flow_route_missing.log")))

rr.simulation(case("flow_sim_known.log"))
expect_error("short count", lambda: rr.simulation(case("flow_sim_short.log")))
rr.simulation(case("flow_sim_known.log").replace("n_sig = 1344", "n_sig = 1360")
              .replace("reset_window = 64", "reset_window = 96").replace("20480", "20224"))
expect_error("no reset window", lambda: rr.simulation(
    case("flow_sim_known.log").replace("reset_window = 64\n", "")))
expect("routed self-check", rr.routed_logic(case("flow_logic_known.log")), 0)
expect("routed self-check failed", rr.routed_logic(case("flow_logic_failed.log")), 1)
expect_error("routed self-check missing", lambda: rr.routed_logic(""))
expect_error("a missing file", lambda: rr.read(os.path.join(cases, "flow_none.rpt")))

# design rules: none, then four slews and one fanout over the Liberty's limits
expect("design rules clean", rr.design_rules(case("flow_rules_clean.rpt")),
       {"max slew": 0, "max capacitance": 0, "max fanout": 0})
expect("design rules violated", rr.design_rules(case("flow_rules_violated.rpt")),
       {"max slew": 4, "max capacitance": 0, "max fanout": 1})
expect_error("a rule missing", lambda: rr.design_rules(case("flow_rules_missing.rpt")))
expect_error("a garbled violator", lambda: rr.design_rules(case("flow_rules_garbled.rpt")))
expect_error("no design rules", lambda: rr.design_rules(case("flow_timing_slow.rpt")))
violated = case("flow_rules_violated.rpt")
expect_error("a violated worst with no violator listed",
             lambda: rr.design_rules(violated.split("design rules violators")[0]
                                     + "design rules violators\ndesign rules end\n"))

# timed self-check
expect("timed self-check", rr.timed_check(case("flow_timed_known.log")), (0, 128))
expect("timed self-check failed", rr.timed_check(case("flow_timed_failed.log")), (37, 128))
expect_error("timed self-check cut off", lambda: rr.timed_check(case("flow_timed_early.log")))
expect_error("timed self-check ended by its watchdog",
             lambda: rr.timed_check(case("flow_timed_timeout.log")))
expect_error("timed self-check without its SDF",
             lambda: rr.timed_check(case("flow_timed_nosdf.log")))
expect_error("timed self-check at zero delay",
             lambda: rr.timed_check(case("flow_timed_known.log").replace(
                 "clock_to_res_ps = 640", "clock_to_res_ps = 0")))

# SDF for Icarus: conditions folded into the unconditional path, checks dropped
written = case("flow_sdf_written.sdf")
for pick, want in (("max", ["(IOPATH A X (0.2490) (0.1739))", "(IOPATH B X (0.3181) (0.2600))",
                            "(IOPATH CLK Q (0.3828) (0.3710))", "(VOLTAGE 1.3200)",
                            "(INTERCONNECT clk clkbuf_column21.A (0.0002) (0.0002))"]),
                   ("min", ["(IOPATH A X (0.2122) (0.1629))", "(IOPATH B X (0.3000) (0.2541))",
                            "(IOPATH CLK Q (0.3700) (0.3600))", "(VOLTAGE 1.0800)",
                            "(IOPATH RESET_B Q () (0.0000))"])):
    folded = sp.fold_sdf(written, pick)
    lines = [line.strip() for line in folded.splitlines()]
    for line in want:
        expect(f"sdf {pick}: {line}", line in lines, True)
    for gone in ("COND", "TIMINGCHECK", "SETUP", "DATE", "::"):
        expect(f"sdf {pick}: no {gone}", gone in folded, False)
    expect(f"sdf {pick}: one IOPATH A X", lines.count(want[0]), 1)
expect_error("a garbled SDF delay", lambda: sp.fold_sdf(case("flow_sdf_garbled.sdf"), "max"))
expect_error("an SDF with no path", lambda: sp.fold_sdf("(DELAYFILE\n)\n", "max"))

# plain names in the netlist, its SPEF and the SDC
netlist, mapping = sp.rename_netlist(case("flow_rename.v"))
expect("renamed netlist", "\\" in netlist, False)
expect("renamed flop", "sg13g2_dfrbpq_1 g_bit_9__bit_q__DFF_PN0_ " in netlist, True)
spef = sp.rename_spef(case("flow_rename.spef"), mapping)
for line in ("*2 g_bit_9__bit_q", "*4 u_cg_carry_u_icg", "*I g_bit_9__bit_q__DFF_PN0_:D I",
             "res[0] O", "*5 _040_"):
    expect(f"renamed spef: {line}", line in spef.splitlines(), True)
expect("renamed sdc", "[get_pins u_cg_carry_u_icg/GCLK]" in
       sp.rename_sdc(case("flow_rename.sdc"), mapping), True)
expect_error("a plain name already taken", lambda: sp.rename_netlist(
    case("flow_rename.v").replace("_040_", "ctrl_0_")))

for line in failed:
    print("FAIL:", line)
print("flow_tests:", "FAIL" if failed else "pass")
sys.exit(1 if failed else 0)
