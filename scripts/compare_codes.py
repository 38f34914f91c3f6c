#!/usr/bin/env python3
import math
import re
import sys

CLOCK_HZ = 120e6
USAGE = "usage: compare_codes.py REFERENCE_LOG OTHER_LOG [LIMIT_COUNTS]"
FIELDS = ("res", "code", "expected", "error", "d", "step_mv", "cross_s", "colr_v", "cols_v")
COLUMN = re.compile(r"^column (\d+):(.*)$")
FIGURE = re.compile(r"^(slope_v_per_ms|code_error_lsb) = (.*)$")
PAIR = re.compile(r"(\w+) = (\S+)")


def fail(message):
    print("compare_codes: %s" % message, file=sys.stderr)
    print("tolerance_check = fail")
    sys.exit(1)


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        fail("%s: unread line: %s" % (path, line))
    return value


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail("%s: %s" % (path, error.strerror))
    columns = {}
    figures = {}
    problems = []
    for line in text.splitlines():
        line = line.strip()
        column = COLUMN.match(line)
        figure = FIGURE.match(line)
        if column:
            pairs = PAIR.findall(column.group(2))
            names = tuple(name for name, _ in pairs)
            if names != FIELDS:
                missing = [name for name in FIELDS if name not in names]
                fail("%s: column %s: %s" % (path, column.group(1),
                     "no field " + ", ".join(missing) if missing else "unread line: " + line))
            index = int(column.group(1))
            if index in columns:
                fail("%s: column %d printed twice" % (path, index))
            columns[index] = {name: number(path, line, value) for name, value in pairs}
        elif figure:
            figures[figure.group(1)] = number(path, line, figure.group(2))
        elif line.startswith("row measurement:"):
            problems.append(line)
    if not columns:
        fail("%s: no column lines" % path)
    for name in ("slope_v_per_ms", "code_error_lsb"):
        if name not in figures:
            fail("%s: no %s" % (path, name))
    if figures["code_error_lsb"] >= 9999:
        fail("%s: the row measurement failed%s" % (path, "".join("\n  " + p for p in problems)))
    if figures["slope_v_per_ms"] <= 0:
        fail("%s: slope_v_per_ms = %g" % (path, figures["slope_v_per_ms"]))
    return columns, figures["slope_v_per_ms"] * 1e3 / CLOCK_HZ


if len(sys.argv) not in (3, 4):
    sys.exit(USAGE)
limit = float(sys.argv[3]) if len(sys.argv) == 4 else 0.02
reference, vpc_a = read(sys.argv[1])
other, vpc_b = read(sys.argv[2])
for index in sorted(set(reference) ^ set(other)):
    fail("column %d is in one run only" % index)

# shifts in counts, other run less reference
shifts = {name: {} for name in ("d", "cross_s", "difference", "colr_v", "cols_v")}
for index in sorted(reference):
    a, b = reference[index], other[index]
    shifts["d"][index] = b["d"] - a["d"]
    shifts["cross_s"][index] = b["cross_s"] - a["cross_s"]
    shifts["difference"][index] = (b["cross_s"] - b["d"]) - (a["cross_s"] - a["d"])
    shifts["colr_v"][index] = (b["colr_v"] - a["colr_v"]) / vpc_a
    shifts["cols_v"][index] = (b["cols_v"] - a["cols_v"]) / vpc_a
    print("column %d: d %.4f / %.4f (%+.4f), cross_s %.4f / %.4f (%+.4f), "
          "cross_s - d %.4f / %.4f (%+.4f) count; colr_v %.3f / %.3f mV (%+.4f count), "
          "cols_v %.3f / %.3f mV (%+.4f count); code %g / %g (%+g, not judged)"
          % (index, a["d"], b["d"], shifts["d"][index], a["cross_s"], b["cross_s"],
             shifts["cross_s"][index], a["cross_s"] - a["d"], b["cross_s"] - b["d"],
             shifts["difference"][index], a["colr_v"] * 1e3, b["colr_v"] * 1e3,
             shifts["colr_v"][index], a["cols_v"] * 1e3, b["cols_v"] * 1e3,
             shifts["cols_v"][index], a["code"], b["code"], b["code"] - a["code"]))

worst = []
for name, by_column in shifts.items():
    index = max(sorted(by_column), key=lambda c: abs(by_column[c]))
    print("%s_shift_count = %+.4f (column %d)" % (name, by_column[index], index))
    worst.append((abs(by_column[index]), name, "column %d" % index))

widest = max(max(run[c][f] for c in run for f in ("d", "cross_s")) for run in (reference, other))
vpc_shift = widest * (vpc_b - vpc_a) / vpc_a
print("volts_per_count_shift_count = %+.4f (%.6f / %.6f mV over %.2f counts)"
      % (vpc_shift, vpc_a * 1e3, vpc_b * 1e3, widest))
worst.append((abs(vpc_shift), "volts_per_count", "the widest crossing"))

size, name, where = max(worst)
print("max_shift_count = %.4f (%s, %s), limit %g" % (size, name, where, limit))
print("tolerance_check = %s" % ("pass" if size <= limit else "fail"))
sys.exit(0 if size <= limit else 1)
