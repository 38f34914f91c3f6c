#!/usr/bin/env python3
import argparse
import re
import sys

SEQUENTIAL = re.compile(r"^\s*(sg13g2_(?:s?dfr\w*|sdfbb\w*|dl[hl]\w*|s?lgcp\w*))\s+(\S+)\s*\(")
ENDPOINT = re.compile(r"^(\S+)\s+\((sg13g2_\w+)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
DATA_PINS = ("D", "GATE")
MIN_ANNOTATED = 0.95
DESIGN_RULES = ("max slew", "max capacitance", "max fanout")
RULE_ROW = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\((MET|VIOLATED)\)\s*$")
# rows x columns x two routed counters in flow/tb_sdf.sv
SDF_RESULTS = 128
# shortest clock-to-res of an annotated routed counter; zero means no delays
MIN_CLOCK_TO_RES_PS = 50


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"{path}: {e.strerror}")


def registers(netlist_text):
    """Instance names of the netlist's flip-flops, latches and clock gates."""
    names = [m.group(2).lstrip("\\") for line in netlist_text.splitlines()
             if (m := SEQUENTIAL.match(line))]
    if not names:
        raise ReportError("netlist: no sequential cell")
    return names


def route_violations(log_text):
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    if not drc:
        raise ReportError("route log: no detailed-route violation count")
    if not antenna:
        raise ReportError("route log: no antenna check")
    return int(drc[-1]) + int(antenna[-1])


def timing(report_text, register_names, asynchronous):
    """Worst setup and hold slack of one corner's report, after checking that the
    data pin of every register but the asynchronous ones has both checks."""
    if "No paths found" in report_text:
        raise ReportError("timing: 'No paths found'")
    for bad in ("Error", "unconstrained"):
        if bad in report_text:
            raise ReportError(f"timing: '{bad}' in the report")
    slack = {"max_delay/setup": [], "min_delay/hold": []}
    timed = {"max_delay/setup": set(), "min_delay/hold": set()}
    section = None
    for line in report_text.splitlines():
        if m := SECTION.match(line):
            section = m.group(1)
            continue
        if line.startswith("Startpoint:"):
            section = None
            continue
        if section and (m := ENDPOINT.match(line)):
            pin = m.group(1).replace("\\", "")
            slack[section].append(float(m.group(5)))
            instance, _, port = pin.rpartition("/")
            if port in DATA_PINS:
                timed[section].add(instance)
    expected = {name.replace("\\", "") for name in register_names
                if not any(a in name for a in asynchronous)}
    for kind in slack:
        if not slack[kind]:
            raise ReportError(f"timing: no {kind} endpoint")
        missing = expected - timed[kind]
        if missing:
            raise ReportError(f"timing: {len(timed[kind] & expected)} of {len(expected)} "
                              f"registers timed ({kind}); untimed: {' '.join(sorted(missing))}")
    area = re.findall(r"^Design area ([\d.]+) u\^2", report_text, re.M)
    return min(slack["max_delay/setup"]), min(slack["min_delay/hold"]), \
        (float(area[-1]) if area else None), len(expected)


def design_rules(report_text):
    """Violations of the Liberty's maximum transition, capacitance and fanout,
    counted from report_check_types -violators and checked against the worst
    of each rule, which must be present."""
    try:
        worst = report_text.split("design rules worst\n", 1)[1]
        worst, violators = worst.split("design rules violators\n", 1)
        violators = violators.split("design rules end", 1)[0]
    except IndexError:
        raise ReportError("design rules: section missing")

    def rows(text, where):
        found = {}
        rule = None
        for line in text.splitlines():
            stripped = line.strip()
            if stripped in DESIGN_RULES:
                rule = stripped
                found[rule] = []
            elif not stripped or stripped.startswith(("Pin ", "---")):
                continue
            elif rule and (m := RULE_ROW.match(stripped)):
                found[rule].append(m.group(5))
            else:
                raise ReportError(f"design rules ({where}): unparsed line '{stripped}'")
        return found

    worst_rows = rows(worst, "worst")
    counts = {}
    for rule in DESIGN_RULES:
        if len(worst_rows.get(rule, [])) != 1:
            raise ReportError(f"design rules: no worst {rule}")
        listed = rows(violators, "violators").get(rule, [])
        if "MET" in listed:
            raise ReportError(f"design rules: a met {rule} among the violators")
        counts[rule] = len(listed)
        if (worst_rows[rule][0] == "VIOLATED") != (counts[rule] > 0):
            raise ReportError(f"design rules: worst {rule} and its violators disagree")
    return counts


def timed_check(log_text):
    """Failures and results compared of the self-check with the routed delays."""
    for bad in ("SDF ERROR", "SDF WARNING", "Unable to open"):
        if bad in log_text:
            raise ReportError(f"timed self-check: '{bad}' in the log")
    fields = {}
    for name in ("clock_to_res_ps", "results", "failures"):
        m = re.findall(rf"^{name} = (\d+)$", log_text, re.M)
        if len(m) != 1:
            raise ReportError(f"timed self-check: no {name}")
        fields[name] = int(m[0])
    if fields["clock_to_res_ps"] < MIN_CLOCK_TO_RES_PS:
        raise ReportError(f"timed self-check: clock to res {fields['clock_to_res_ps']} ps, "
                          "the delays are not in force")
    if fields["results"] < SDF_RESULTS:
        raise ReportError(f"timed self-check: {fields['results']} results, "
                          f"expected {SDF_RESULTS}")
    return fields["failures"], fields["results"]


def power(report_text):
    """Total power in uW and the fraction of pins that the activity reached."""
    sources = dict((k, int(v)) for k, v in
                   re.findall(r"^(vcd|saif|unannotated|input|user|default|constant|clock)\s+(\d+)\s*$",
                              report_text, re.M))
    if "unannotated" not in sources:
        raise ReportError("power: no activity annotation report")
    pins = sum(sources.values())
    fraction = sources.get("vcd", 0) / pins if pins else 0.0
    total = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+([\d.eE+-]+)\s+100\.0%", report_text, re.M)
    if len(total) != 1:
        raise ReportError("power: no total line")
    if fraction < MIN_ANNOTATED:
        raise ReportError(f"power: activity reached {fraction:.3f} of the pins")
    return float(total[0]) * 1e6, fraction


def simulation(log_text):
    """The routed netlist's result must be every window counted in full."""
    fields = {}
    for name in ("m", "n_sig", "reset_window", "res"):
        found = re.findall(rf"^{name} = (-?\d+)$", log_text, re.M)
        if len(found) != 1:
            raise ReportError(f"simulation log: no {name}")
        fields[name] = int(found[0])
    if fields["reset_window"] <= 0:
        raise ReportError("simulation log: no reset window seen")
    expected = fields["m"] * (fields["n_sig"] - fields["reset_window"])
    if fields["res"] != expected:
        raise ReportError(f"simulation: res {fields['res']}, expected {expected}")


def routed_logic(log_text):
    """Failures of the logic's self-check on the routed counter."""
    m = re.findall(r"^failures = (\d+)$", log_text, re.M)
    if len(m) != 1:
        raise ReportError("routed self-check: no failure count")
    return int(m[0])


def main():
    # every figure or none: a missing, unparsed or out-of-place report exits 1
    p = argparse.ArgumentParser()
    p.add_argument("--netlist", required=True)
    p.add_argument("--route-log", required=True)
    p.add_argument("--slow", required=True)
    p.add_argument("--fast", required=True)
    p.add_argument("--power", required=True)
    p.add_argument("--row-m1", required=True)
    p.add_argument("--row-m16", required=True)
    p.add_argument("--sim-logs", nargs="+", required=True)
    p.add_argument("--routed-logic", required=True)
    p.add_argument("--sdf-slow", required=True)
    p.add_argument("--sdf-fast", required=True)
    # registers whose data pin is untimed by design: the synchroniser samples cmp,
    # which is asynchronous, and the carry gate's enable is hold_carry alone
    p.add_argument("--asynchronous", nargs="*", default=["cmp_sync", "u_cg_carry"])
    a = p.parse_args()
    try:
        regs = registers(read(a.netlist))
        for log in a.sim_logs:
            simulation(read(log))
        figures = {"route_violations": route_violations(read(a.route_log)),
                   "routed_logic_failures": routed_logic(read(a.routed_logic))}
        for corner, path in (("slow", a.slow), ("fast", a.fast)):
            setup, hold, area, timed = timing(read(path), regs, a.asynchronous)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        for corner, path in (("slow", a.slow), ("fast", a.fast)):
            for rule, count in design_rules(read(path)).items():
                figures[f"{rule.replace(' ', '_')}_violations_{corner}"] = count
        for corner, path in (("slow", a.sdf_slow), ("fast", a.sdf_fast)):
            failures, results = timed_check(read(path))
            figures[f"timed_failures_{corner}"] = failures
            figures[f"timed_results_{corner}"] = results
        figures["power_uw"], figures["annotated_fraction"] = power(read(a.power))
        figures["row_power_m1_uw"], _ = power(read(a.row_m1))
        figures["row_power_m16_uw"], _ = power(read(a.row_m16))
    except ReportError as e:
        print(f"counter_flow: {e}", file=sys.stderr)
        return 1
    figures["registers"] = len(regs)
    figures["timed_registers"] = timed
    if area is not None:
        figures["area_um2"] = area
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
