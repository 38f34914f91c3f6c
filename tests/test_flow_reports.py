#!/usr/bin/env python3
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "flow"))
import read_reports as rr  # noqa: E402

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
    except rr.ReportError:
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
expect("routed self-check", rr.routed_logic(case("flow_logic_known.log")), 0)
expect("routed self-check failed", rr.routed_logic(case("flow_logic_failed.log")), 1)
expect_error("routed self-check missing", lambda: rr.routed_logic(""))
expect_error("a missing file", lambda: rr.read(os.path.join(cases, "flow_none.rpt")))

for line in failed:
    print("FAIL:", line)
print("flow_tests:", "FAIL" if failed else "pass")
sys.exit(1 if failed else 0)
