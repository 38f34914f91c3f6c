#!/usr/bin/env python3
"""Compares the live columns' codes of two channel runs (their run.log files).

Usage: compare_codes.py REFERENCE_LOG OTHER_LOG [LIMIT_LSB]
Prints each column's codes and their difference, then max_code_difference_lsb
and tolerance_check = pass or fail. Exits 1 on a difference above the limit
(0.25 LSB unless given), and on a missing run, a run whose row measurement
failed (code_error_lsb 9999) or runs whose columns differ.
"""
import re
import sys

COLUMN = re.compile(r"^column (\d+): res = (\S+) code = (\S+) expected = (\S+) error = (\S+)")
FIGURE = re.compile(r"^code_error_lsb = (\S+)")


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit("compare_codes: %s: %s" % (path, error.strerror))
    codes = {}
    verdict = None
    for line in text.splitlines():
        column = COLUMN.match(line)
        figure = FIGURE.match(line)
        try:
            if column:
                codes[int(column.group(1))] = (float(column.group(3)), float(column.group(4)))
            if figure:
                verdict = float(figure.group(1))
        except ValueError:
            sys.exit("compare_codes: %s: unread line: %s" % (path, line))
    if not codes or verdict is None:
        sys.exit("compare_codes: %s: no column codes or no code_error_lsb" % path)
    if verdict >= 9999:
        sys.exit("compare_codes: %s: the row measurement failed" % path)
    return codes


if len(sys.argv) not in (3, 4):
    sys.exit(__doc__.split("\n\n")[1].splitlines()[0])
limit = float(sys.argv[3]) if len(sys.argv) == 4 else 0.25
reference = read(sys.argv[1])
other = read(sys.argv[2])
if sorted(reference) != sorted(other):
    sys.exit("compare_codes: the runs hold different columns")

worst = 0.0
for column in sorted(reference):
    (code_a, expect_a), (code_b, expect_b) = reference[column], other[column]
    difference = code_b - code_a
    worst = max(worst, abs(difference))
    print("column %d: code %g / %g, difference %+g LSB (expected %.3f / %.3f)"
          % (column, code_a, code_b, difference, expect_a, expect_b))
print("max_code_difference_lsb = %g" % worst)
print("tolerance_check = %s" % ("pass" if worst <= limit else "fail"))
sys.exit(0 if worst <= limit else 1)
