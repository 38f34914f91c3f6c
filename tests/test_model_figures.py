#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "model"))
import figures  # noqa: E402

SCRIPT = os.path.join(root, "model", "figures.py")
CASES = os.path.join(root, "tests", "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
failures = 0


def report(name, problems):
    global failures
    if problems:
        failures += 1
        print("%s: FAIL (%s)" % (name, "; ".join(problems)))
    else:
        print("%s: pass" % name)


def run(command, cases, options=()):
    paths = [os.path.join(CASES, "model_%s.log" % case) for case in cases]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        return None, "no case file %s" % ", ".join(missing)
    done = subprocess.run([sys.executable, SCRIPT, command] + paths + list(options),
                          capture_output=True, text=True)
    return done, None


def expect(name, command, cases, want, options=(), lines=()):
    """want: figure -> exact string, or (value, tolerance); lines: texts that
    must appear in stdout."""
    done, problem = run(command, cases, options)
    if problem:
        return report(name, [problem])
    if done.returncode != 0:
        return report(name, ["exit %d: %s" % (done.returncode, done.stderr.strip())])
    got = dict(m.groups() for m in map(FIGURE.match, done.stdout.splitlines()) if m)
    problems = []
    for figure, value in want.items():
        if figure not in got:
            problems.append("no %s" % figure)
        elif isinstance(value, tuple):
            if abs(float(got[figure]) - value[0]) > value[1]:
                problems.append("%s = %s, expected %.4f +- %.4f" % (figure, got[figure], *value))
        elif got[figure] != value:
            problems.append("%s = %s, expected %s" % (figure, got[figure], value))
    for text in lines:
        if text not in done.stdout:
            problems.append("no line with '%s'" % text)
    report(name, problems)
    return got


def expect_failure(name, command, cases, reason, options=()):
    done, problem = run(command, cases, options)
    if problem:
        return report(name, [problem])
    problems = []
    errors = done.stderr.strip().splitlines()
    if done.returncode != 1:
        problems.append("exit %d, expected 1" % done.returncode)
    if len(errors) != 1 or reason not in errors[0]:
        problems.append("reason %r, expected one line with %r" % (done.stderr.strip(), reason))
    if any(FIGURE.match(line) for line in done.stdout.splitlines()):
        problems.append("figures printed")
    report(name, problems)


def signed(name, values, want, elsewhere=None):
    problems = ["%s[%d] = %.4f, expected %+.4f" % (name, k, values.get(k, math.nan), v)
                for k, v in want.items() if not abs(values.get(k, math.nan) - v) < 1e-9]
    if elsewhere is not None:
        rest = max(abs(v) for k, v in values.items() if k not in want)
        if rest > elsewhere:
            problems.append("%s elsewhere up to %.4f, expected within %.4f" % (name, rest, elsewhere))
    return problems


def case_path(case):
    return os.path.join(CASES, "model_%s.log" % case)


def linearity(name, case, dnl_want, inl_want, elsewhere):
    try:
        dnl, inl, _, _ = figures.linearity(*figures.transition_levels(case_path(case)))
    except figures.Unusable as reason:
        return report(name, [str(reason)])
    report(name, signed("DNL", dnl, dnl_want, elsewhere) + signed("INL", inl, inl_want, elsewhere))


# transitions
expect("transitions ideal", "transitions", ["transitions_ideal"],
       {"codes": "1023", "first_code": "1", "last_code": "1023", "missing_codes": "0",
        "dnl_lsb": "0.0000", "inl_lsb": "0.0000", "lsb_mv": "0.970000",
        "transition_resolution_lsb": (4.7e-7 / 0.97e-3, 1e-6)})
expect("transitions order a", "transitions", ["transitions_order_a"],
       {"dnl_lsb": "0.4500", "dnl_code": "200", "inl_lsb": "0.4500", "inl_code": "201", "lsb_mv": "0.970000"})
linearity("transitions order a, signs and neighbours", "transitions_order_a",
          {199: 0.0, 200: 0.45, 201: -0.30, 202: -0.15, 700: -0.30, 701: 0.20, 702: 0.10},
          {201: 0.45, 202: 0.15, 701: -0.30, 702: -0.10}, 1e-9)
expect("transitions order b", "transitions", ["transitions_order_b"],
       {"dnl_lsb": "0.4500", "dnl_code": "700", "inl_lsb": "0.4500", "inl_code": "701"})
linearity("transitions order b, signs", "transitions_order_b",
          {200: 0.30, 201: -0.20, 202: -0.10, 700: -0.45, 701: 0.30, 702: 0.15},
          {201: 0.30, 202: 0.10, 701: -0.45, 702: -0.15}, 1e-9)
expect("transitions bow", "transitions", ["transitions_bow"],
       {"inl_lsb": (0.6, 1e-3), "inl_code": (512, 1), "dnl_lsb": (0.0, 3e-3), "missing_codes": "0"})
linearity("transitions bow, sign and endpoints", "transitions_bow",
          {}, {1: 0.0, 1024: 0.0}, None)
try:
    _, bow_inl, _, _ = figures.linearity(*figures.transition_levels(case_path("transitions_bow")))
    report("transitions bow, sign at mid-swing", [] if 0.59 < bow_inl[512] < 0.61
           else ["INL %.4f at 512" % bow_inl[512]])
except (figures.Unusable, KeyError) as reason:
    report("transitions bow, sign at mid-swing", [repr(reason)])
expect("transitions missing code", "transitions", ["transitions_missing_code"],
       {"missing_codes": "1", "dnl_lsb": "1.0000", "dnl_code": "400", "inl_lsb": "0.5000", "inl_code": "400"})
expect("transitions slow ramp, past code 1023", "transitions", ["transitions_slow"],
       {"codes": "1137", "first_code": "-1", "last_code": "1135", "dnl_lsb": "0.0000"})
expect_failure("transitions gap", "transitions", ["transitions_gap"], "transition 500 missing")
expect_failure("transitions twice", "transitions", ["transitions_twice"], "transition 300 printed twice")
expect_failure("transitions outside the span", "transitions", ["transitions_outside"],
               "transition 1030 outside the span")
expect_failure("transitions too coarse", "transitions", ["transitions_coarse"], "bisected to 0.002 LSB")
expect("transitions coarse, limit raised", "transitions", ["transitions_coarse"],
       {"transition_resolution_lsb": "0.002000"}, ["--max-resolution", "0.003"])
expect_failure("transitions no span", "transitions", ["transitions_no_span"], "0 transition_span lines")
expect_failure("transitions count", "transitions", ["transitions_count"], "the transitions line says [1000]")
expect_failure("transitions garbled", "transitions", ["transitions_garbled"], "garbled line")
expect_failure("transitions none", "transitions", ["transitions_none"], "no transition lines")
done = subprocess.run([sys.executable, SCRIPT, "transitions", case_path("transitions_absent")],
                      capture_output=True, text=True)
report("transitions missing file", [] if done.returncode == 1 and "No such file" in done.stderr
       else ["exit %d: %s" % (done.returncode, done.stderr.strip())])


# noise, against the code's exact variance at each dark level
def exact(m, sigma, fractions):
    stds = []
    for f in range(fractions):
        u = f / fractions
        mean = square = 0.0
        for j in range(math.floor(m * (u - 10 * sigma)), math.ceil(m * (u + 10 * sigma)) + 1):
            p = 0.5 * (math.erf(((j + 1) / m - u) / sigma / math.sqrt(2))
                       - math.erf((j / m - u) / sigma / math.sqrt(2)))
            mean += p * j / m
            square += p * (j / m) ** 2
        stds.append(math.sqrt(square - mean ** 2))
    return math.sqrt(sum(s * s for s in stds) / fractions), min(stds), max(stds)


COUNT_V = 0.98e-3
m1, _, _ = exact(1, 1.0, 16)
m4, _, _ = exact(4, 0.5, 16)
ratio = m4 / m1
dof = 16 * 256 - 16
two_se = 2 * ratio * math.sqrt(1 / (2 * dof) + 1 / (2 * dof))
got = expect("noise known", "noise", ["noise_known"],
             {"noise_m1_lsb": (m1, 0.04 * m1), "noise_m4_lsb": (m4, 0.04 * m4),
              "noise_ratio_m4": (ratio, 0.03), "noise_ratio_error": (two_se, 0.3 * two_se),
              "rows_m1": "4096", "rows_m4": "4096", "fractions": "16",
              "dr_m4_db": (20 * math.log10(1.0 / (m4 * COUNT_V)), 0.4)},
             ["--count-v", str(COUNT_V)])
problems = []
try:
    for m in ("m1", "m4"):
        low, rms, high = (float(got["noise_%s%s_lsb" % (m, part)]) for part in ("_min", "", "_max"))
        if not low <= rms <= high <= 1.3 * low:
            problems.append("%s spread %.4f, %.4f, %.4f" % (m, low, rms, high))
    dr = 20 * math.log10(1.0 / (float(got["noise_m4_lsb"]) * COUNT_V))
    if abs(float(got["dr_m4_db"]) - dr) > 0.01:
        problems.append("dr_m4_db %s, %.2f from noise_m4_lsb" % (got["dr_m4_db"], dr))
except (TypeError, KeyError, ValueError) as reason:
    problems.append("figures unread: %r" % reason)
report("noise known, spread and range", problems)
expect("noise known, full scale 2 V", "noise", ["noise_known"],
       {"dr_m4_db": (float(got["dr_m4_db"]) + 20 * math.log10(2) if got else math.nan, 0.01)},
       ["--count-v", str(COUNT_V), "--full-scale-v", "2"])

m1, m1_low, m1_high = exact(1, 0.3, 8)
m4, m4_low, m4_high = exact(4, 0.1, 8)
expect("noise dark, quantization at each dark level", "noise", ["noise_dark"],
       {"noise_m1_lsb": (m1, 0.06 * m1), "noise_m4_lsb": (m4, 0.06 * m4),
        "noise_ratio_m4": (m4 / m1, 0.04), "fractions": "8", "rows_m1": "3200",
        "noise_m1_min_lsb": (m1_low, 0.2 * m1_low), "noise_m1_max_lsb": (m1_high, 0.08 * m1_high),
        "noise_m4_min_lsb": (m4_low, 0.2 * m4_low), "noise_m4_max_lsb": (m4_high, 0.08 * m4_high)},
       ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect("noise at every M", "noise", ["noise_every_m"],
       dict([("noise_m%d_lsb" % m, (exact(m, sigma, 16)[0], 0.06 * exact(m, sigma, 16)[0]))
             for m, sigma in ((1, 1.0), (2, 0.7), (4, 0.5), (8, 0.35), (16, 0.25))]
            + [("rows_m16", "2048"), ("rows_m2", "2048")]),
       ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise at M = 3", "noise", ["noise_m3"], "garbled line",
               ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise 7 fractions", "noise", ["noise_seven"], "7 fractions",
               ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise M = 4 missing", "noise", ["noise_no_m4"], "no noise lines at M = 4",
               ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise fraction missing at one M", "noise", ["noise_fraction_missing"],
               "fraction 3 missing at M = 4", ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise one row", "noise", ["noise_one_row"], "1 row at fraction 5 at M = 1",
               ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise ratio error too large", "noise", ["noise_few_rows"], "noise_ratio_error",
               ["--count-v", str(COUNT_V)])
expect("noise few rows, limit raised", "noise", ["noise_few_rows"], {"rows_m1": "32"},
       ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise garbled", "noise", ["noise_garbled"], "garbled line",
               ["--count-v", str(COUNT_V), "--max-ratio-error", "1"])
expect_failure("noise without --count-v", "noise", ["noise_known"], "--count-v")

# agreement, worst picks in both orders
expect("agreement order a", "agreement", ["agree_transistor", "agree_model_a"],
       {"code_diff_lsb": "2", "code_diff_column": "3", "fraction_diff_lsb": "0.4100",
        "fraction_diff_column": "4"},
       lines=["column 1 / model column 0: code 12 / 12 (+0), reset crossing 33.2100 / 33.2400 (+0.0300), "
              "signal crossing 45.5000 / 45.6500 (+0.1500), signal less reset 12.2900 / 12.4100 (+0.1200)",
              "column 3 / model column 2: code 607 / 605 (-2)"])
expect("agreement order b", "agreement", ["agree_transistor", "agree_model_b"],
       {"code_diff_lsb": "2", "code_diff_column": "2", "fraction_diff_lsb": "0.4100",
        "fraction_diff_column": "1"},
       lines=["column 1 / model column 0: code 12 / 12 (+0), reset crossing 33.2100 / 33.2200 (+0.0100), "
              "signal crossing 45.5000 / 45.1000 (-0.4000), signal less reset 12.2900 / 11.8800 (-0.4100)"])
expect_failure("agreement live column missing", "agreement",
               ["agree_transistor_no_column", "agree_model_a"], "live column 3 missing")
expect_failure("agreement transistor code missing", "agreement",
               ["agree_transistor_no_code", "agree_model_a"], "column 2 has no code")
expect_failure("agreement run failed (9999)", "agreement",
               ["agree_transistor_failed", "agree_model_a"], "row measurement failed")
expect_failure("agreement no code_error_lsb", "agreement",
               ["agree_transistor_truncated", "agree_model_a"], "no code_error_lsb")
expect_failure("agreement transistor clipped", "agreement",
               ["agree_transistor_clipped", "agree_model_a"], "transistor column 4: signal crossing")
expect_failure("agreement model clipped", "agreement",
               ["agree_transistor", "agree_model_clipped"], "model column 0: reset crossing")
expect_failure("agreement narrower signal window", "agreement", ["agree_transistor", "agree_model_a"],
               "column 4: signal crossing at 1020.4", ["--signal-window", "1000"])
expect_failure("agreement transistor not at M = 1", "agreement",
               ["agree_transistor_m2", "agree_model_a"], "not a run at M = 1")
expect_failure("agreement model column missing", "agreement",
               ["agree_transistor", "agree_model_no_column"], "model column 1 (live column 2) missing")
expect_failure("agreement columns from 0", "agreement",
               ["agree_transistor_column0", "agree_model_a"], "column 0 is not a live column")
expect_failure("agreement model field missing", "agreement",
               ["agree_transistor", "agree_model_no_field"], "column 3 has no cross_s")
expect_failure("agreement model garbled", "agreement", ["agree_transistor", "agree_model_garbled"],
               "garbled line")

# agreement at M = 16
expect("agreement at M = 16", "agreement", ["agree_transistor_m16", "agree_model_m16"],
       {"code_diff_lsb": "0.5", "code_diff_column": "2", "fraction_diff_lsb": "0.4100"},
       options=["--samples", "16"],
       lines=["column 1 / model column 0: code 12.3125 / 12.375 (+0.0625)",
              "column 2 / model column 1: code 197.3125 / 196.8125 (-0.5)"])
expect_failure("agreement M = 1 run read at M = 16", "agreement", ["agree_transistor", "agree_model_m16"],
               "not a run at M = 16", ["--samples", "16"])
expect_failure("agreement M = 16 run read at M = 1", "agreement", ["agree_transistor_m16", "agree_model_m16"],
               "not a run at M = 1")
expect_failure("agreement M = 3", "agreement", ["agree_transistor", "agree_model_a"],
               "M = 3 is not one of", ["--samples", "3"])

# windows: drifts over one row, worst picks in both orders
expect("windows order a", "windows", ["windows_a"],
       {"cross_r_drift_counts": "0.7500", "cross_r_drift_column": "2",
        "cross_s_drift_counts": "1.2500", "cross_s_drift_column": "1",
        "ab_r_drift_mv": "0.2500", "ab_r_drift_column": "2",
        "ab_s_drift_mv": "2.5000", "ab_s_drift_column": "1"},
       options=["--samples", "2"],
       lines=["column 1: reset crossing 32.5000 to 33.0000 (+0.5000) counts, signal crossing "
              "100.2500 to 99.0000 (-1.2500) counts, A - B +0.1250 mV over the reset windows and "
              "-2.5000 mV over the signal windows, column +0.0000 mV"])
expect("windows order b", "windows", ["windows_b"],
       {"cross_r_drift_counts": "0.7500", "cross_r_drift_column": "1",
        "cross_s_drift_counts": "1.2500", "cross_s_drift_column": "2",
        "ab_r_drift_mv": "0.2500", "ab_r_drift_column": "1",
        "ab_s_drift_mv": "2.5000", "ab_s_drift_column": "2"},
       options=["--samples", "2"])
expect_failure("windows at the wrong M", "windows", ["windows_a"], "window 5 column 1 missing",
               ["--samples", "4"])
expect_failure("windows missing", "windows", ["windows_missing"], "window 3 column 2 missing",
               ["--samples", "2"])
expect_failure("windows no trip", "windows", ["windows_no_trip"], "column 1 did not trip in window 4",
               ["--samples", "2"])
expect_failure("windows unread level", "windows", ["windows_unread"], "window 2 column 2: a level could not be read",
               ["--samples", "2"])
expect_failure("windows garbled", "windows", ["windows_garbled"], "has no col_v", ["--samples", "2"])
expect_failure("windows no lines", "windows", ["agree_transistor"], "no window lines", ["--samples", "2"])


# the model's delay levels (build/model/tb_model, make model): K levels out of
# order, sorted by step and interpolated; a wrong set must stop the model
MODEL = os.path.join(root, "build", "model", "tb_model")


def run_model(case):
    path = os.path.join(CASES, "model_params_%s.txt" % case)
    if not os.path.isfile(path):
        return None, "no case file %s" % path
    if not os.access(MODEL, os.X_OK):
        return None, "%s missing (make model)" % MODEL
    return subprocess.run([MODEL, "+params=%s" % path, "+mode=delays"], capture_output=True, text=True), None


def expected_delays(case):
    figures_of = {}
    for line in open(os.path.join(CASES, "model_params_%s.txt" % case)):
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            figures_of[name] = float(value)
    shift = figures_of["cmp_delay.delay_raw_ns"] - figures_of["cmp_delay.delay_ns"]
    levels = sorted((figures_of["cmp_delay.step_v_k%d" % n], (figures_of["cmp_delay.delay_ns_k%d" % n] - shift) * 1e-9)
                    for n in range(1, 13) if "cmp_delay.step_v_k%d" % n in figures_of)

    def at(step):
        if step <= levels[0][0]:
            return levels[0][1]
        for (s0, d0), (s1, d1) in zip(levels, levels[1:]):
            if step <= s1:
                return d0 + (d1 - d0) * (step - s0) / (s1 - s0)
        return levels[-1][1]
    return levels, at


def delays(name, case, count):
    done, problem = run_model(case)
    if problem:
        return report(name, [problem])
    if done.returncode != 0 or "tb_model done" not in done.stdout:
        return report(name, ["exit %d: %s" % (done.returncode, (done.stdout + done.stderr).strip()[-300:])])
    levels, at = expected_delays(case)
    problems = []
    given = [line.split() for line in done.stdout.splitlines() if line.startswith("delay_level ")]
    if len(given) != count or len(levels) != count:
        problems.append("%d levels read, %d expected" % (len(given), count))
    for (_, _, step, delay), (want_step, want_delay) in zip(given, levels):
        if abs(float(step) - want_step) > 1e-9 or abs(float(delay) - want_delay) > 1e-15:
            problems.append("level at %s V, %s s; expected %g V, %g s" % (step, delay, want_step, want_delay))
    points = [line.split() for line in done.stdout.splitlines() if line.startswith("delay_at ")]
    if len(points) != 2 * count + 1:
        problems.append("%d delays printed, %d expected" % (len(points), 2 * count + 1))
    for _, step, delay in points:
        if abs(float(delay) - at(float(step))) > 1e-15:
            problems.append("delay %s s at %s V, expected %g" % (delay, step, at(float(step))))
    report(name, problems)


def delays_refused(name, case, reason):
    done, problem = run_model(case)
    if problem:
        return report(name, [problem])
    text = done.stdout + done.stderr
    report(name, [] if done.returncode != 0 and reason in text and "tb_model done" not in text
           else ["exit %d: %s" % (done.returncode, text.strip()[-300:])])


delays("delay levels, five out of order", "five", 5)
delays("delay levels, twelve", "twelve", 12)
delays("delay levels, two", "two", 2)
delays_refused("delay levels, one", "one", "levels 1 to K")
delays_refused("delay levels, a thirteenth", "thirteen", "unknown figure cmp_delay.delay_ns_k13")
delays_refused("delay levels, a gap", "gap", "levels 1 to K")
delays_refused("delay levels, a step missing", "no_step", "levels 1 to K")
delays_refused("delay levels, two at one step", "same_step", "two delay levels at the step")

print("model_tests: %s" % ("FAIL (%d cases)" % failures if failures else "pass"))
sys.exit(1 if failures else 0)
