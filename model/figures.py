#!/usr/bin/env python3
import argparse
import math
import sys

CODES = 1024
TRANSISTOR_FIELDS = ("res", "code", "expected", "error", "d", "step_mv", "cross_s", "colr_v", "cols_v")
MODEL_FIELDS = ("res", "cross_r", "cross_s")


class Unusable(Exception):
    pass


def fail(reason):
    raise Unusable(reason)


def lines_of(path, words):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        fail("%s: %s" % (path, error.strerror))
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if tokens and tokens[0] in words:
            yield "%s:%d" % (path, number), line.strip(), tokens


def garbled(where, line):
    fail("%s: garbled line: %s" % (where, line))


def real(text, where, line):
    try:
        value = float(text)
    except ValueError:
        garbled(where, line)
    if not math.isfinite(value):
        garbled(where, line)
    return value


def integer(text, where, line):
    try:
        return int(text)
    except ValueError:
        garbled(where, line)


def pairs(tokens, fields, what, where, line):
    if len(tokens) % 3 or any(tokens[i + 1] != "=" for i in range(0, len(tokens), 3)):
        garbled(where, line)
    names = tokens[0::3]
    missing = [name for name in fields if name not in names]
    if missing:
        fail("%s: %s has no %s" % (where, what, ", ".join(missing)))
    if tuple(names) != fields:
        garbled(where, line)
    return {name: real(value, where, line) for name, value in zip(names, tokens[2::3])}


def column_index(token, where, line):
    if not token.endswith(":"):
        garbled(where, line)
    index = integer(token[:-1], where, line)
    if index < 0:
        garbled(where, line)
    return index


def worst(values):
    key = min(values, key=lambda k: (-abs(values[k]), k))
    return abs(values[key]), key


def transition_levels(path):
    """Code transition levels (V) and their bisection brackets (V), by code:
    every transition from the code at the swing's bottom to the code at its top."""
    spans, counts, levels, widths = [], [], {}, {}
    for where, line, tokens in lines_of(path, ("transition", "transition_span", "transitions")):
        if tokens[0] == "transition_span":
            if len(tokens) != 3:
                garbled(where, line)
            spans.append((integer(tokens[1], where, line), integer(tokens[2], where, line)))
        elif tokens[0] == "transitions":
            if len(tokens) != 2:
                garbled(where, line)
            counts.append(integer(tokens[1], where, line))
        else:
            if len(tokens) != 4:
                garbled(where, line)
            code = integer(tokens[1], where, line)
            if code in levels:
                fail("%s: transition %d printed twice" % (where, code))
            levels[code] = real(tokens[2], where, line)
            widths[code] = real(tokens[3], where, line)
            if widths[code] <= 0:
                garbled(where, line)
    if not levels:
        fail("%s: no transition lines" % path)
    if len(spans) != 1:
        fail("%s: %d transition_span lines, 1 expected" % (path, len(spans)))
    low, high = spans[0]
    if high - low < 3:
        fail("%s: the swing spans codes %d to %d only" % (path, low, high))
    if len(counts) != 1 or counts[0] != high - low:
        fail("%s: the transitions line says %s, the span %d" % (path, counts or "nothing", high - low))
    for code in range(low + 1, high + 1):
        if code not in levels:
            fail("%s: transition %d missing" % (path, code))
    if len(levels) != high - low:
        fail("%s: transition %d outside the span %d to %d"
             % (path, min(set(levels) - set(range(low + 1, high + 1))), low, high))
    return levels, widths


def linearity(levels, widths):
    """DNL of each code between the first and the last transition, and INL at
    each transition, in LSB of the mean code width, against the line through
    the first and last transition (endpoint line)."""
    first, last = min(levels), max(levels)
    lsb = (levels[last] - levels[first]) / (last - first)
    if lsb <= 0:
        fail("the last transition lies at or below the first")
    dnl = {k: (levels[k + 1] - levels[k]) / lsb - 1 for k in range(first, last)}
    inl = {k: (levels[k] - levels[first]) / lsb - (k - first) for k in range(first, last + 1)}
    return dnl, inl, lsb, max(widths.values()) / lsb


def transitions(args):
    levels, widths = transition_levels(args.log)
    dnl, inl, lsb, resolution = linearity(levels, widths)
    if resolution > args.max_resolution:
        fail("%s: transitions bisected to %.2g LSB, %g needed" % (args.log, resolution, args.max_resolution))
    dnl_lsb, dnl_code = worst(dnl)
    inl_lsb, inl_code = worst(inl)
    print("dnl_lsb = %.4f" % dnl_lsb)
    print("dnl_code = %d" % dnl_code)
    print("inl_lsb = %.4f" % inl_lsb)
    print("inl_code = %d" % inl_code)
    print("transition_resolution_lsb = %.6f" % resolution)
    print("lsb_mv = %.6f" % (lsb * 1e3))
    print("codes = %d" % len(dnl))
    print("first_code = %d" % min(dnl))
    print("last_code = %d" % max(dnl))
    print("missing_codes = %d" % sum(1 for k in dnl if dnl[k] <= resolution - 1))


def variance(values):
    mean = sum(values) / len(values)
    return sum((x - mean) ** 2 for x in values) / (len(values) - 1)


def noise(args):
    if args.count_v <= 0 or args.full_scale_v <= 0:
        fail("--count-v and --full-scale-v must be positive")
    codes = {1: {}, 2: {}, 4: {}, 8: {}, 16: {}}
    for where, line, tokens in lines_of(args.log, ("noise",)):
        if len(tokens) != 4:
            garbled(where, line)
        m, fraction, res = (integer(token, where, line) for token in tokens[1:])
        if m not in codes or fraction < 0:
            garbled(where, line)
        codes[m].setdefault(fraction, []).append(res / m)
    for m in (1, 4):
        if not codes[m]:
            fail("%s: no noise lines at M = %d" % (args.log, m))
    codes = {m: codes[m] for m in codes if codes[m]}

    fractions = sorted(set().union(*codes.values()))
    for m in codes:
        for fraction in fractions:
            if fraction not in codes[m]:
                fail("%s: fraction %d missing at M = %d" % (args.log, fraction, m))
    if fractions != list(range(len(fractions))):
        missing = min(set(range(fractions[-1] + 1)) - set(fractions))
        fail("%s: fraction %d missing at every M" % (args.log, missing))
    if len(fractions) < 8:
        fail("%s: %d fractions, at least 8 needed" % (args.log, len(fractions)))
    for m in codes:
        for fraction in fractions:
            if len(codes[m][fraction]) < 2:
                fail("%s: %d row at fraction %d at M = %d, at least 2 needed"
                     % (args.log, len(codes[m][fraction]), fraction, m))

    spread = {m: [variance(codes[m][f]) for f in fractions] for m in codes}
    pooled = {m: sum(spread[m]) / len(fractions) for m in codes}
    for m in codes:
        if pooled[m] <= 0:
            fail("%s: no noise at M = %d" % (args.log, m))
    ratio = math.sqrt(pooled[4] / pooled[1])

    # Two standard errors from a jackknife over rows, stratified by M and
    # fraction, because the codes are far from Gaussian where the count's
    # quantization dominates.
    jackknife = 0.0
    for m in (1, 4):
        other = 1 if m == 4 else 4
        for f in fractions:
            values = codes[m][f]
            n = len(values)
            if n < 3:
                fail("%s: %d rows at fraction %d at M = %d leave the ratio's error unknown, "
                     "at least 3 needed" % (args.log, n, f, m))
            centre = sum(values) / n
            centred = [x - centre for x in values]
            total = sum(centred)
            squares = sum(x * x for x in centred)
            replicas = []
            for x in centred:
                left = (squares - x * x - (total - x) ** 2 / (n - 1)) / (n - 2)
                shifted = {m: pooled[m] + (left - spread[m][f]) / len(fractions), other: pooled[other]}
                if shifted[1] <= 0:
                    fail("%s: one row at fraction %d holds all the noise at M = 1, "
                         "so the ratio's error is unbounded" % (args.log, f))
                replicas.append(math.sqrt(max(shifted[4], 0.0) / shifted[1]))
            average = sum(replicas) / n
            jackknife += (n - 1) / n * sum((r - average) ** 2 for r in replicas)
    ratio_error = 2 * math.sqrt(jackknife)
    if ratio_error > args.max_ratio_error:
        fail("%s: noise_ratio_error %.4f above %g, more rows are needed"
             % (args.log, ratio_error, args.max_ratio_error))

    noise_lsb = {m: math.sqrt(pooled[m]) for m in codes}
    for m in codes:
        print("noise_m%d_lsb = %.4f" % (m, noise_lsb[m]))
    print("noise_ratio_m4 = %.4f" % ratio)
    print("noise_ratio_error = %.4f" % ratio_error)
    for m in codes:
        print("rows_m%d = %d" % (m, sum(len(codes[m][f]) for f in fractions)))
    print("fractions = %d" % len(fractions))
    for m in codes:
        print("noise_m%d_min_lsb = %.4f" % (m, math.sqrt(min(spread[m]))))
        print("noise_m%d_max_lsb = %.4f" % (m, math.sqrt(max(spread[m]))))
    print("dr_m4_db = %.2f" % (20 * math.log10(args.full_scale_v / (noise_lsb[4] * args.count_v))))


def agreement(args):
    if args.reset_window <= 0 or args.signal_window <= 0:
        fail("the windows must be positive")

    transistor = {}
    code_error = None
    for where, line, tokens in lines_of(args.transistor_log, ("column", "code_error_lsb")):
        if tokens[0] == "code_error_lsb":
            if len(tokens) != 3 or tokens[1] != "=":
                garbled(where, line)
            if code_error is not None:
                fail("%s: code_error_lsb printed twice" % where)
            code_error = real(tokens[2], where, line)
            continue
        if len(tokens) < 2:
            garbled(where, line)
        index = column_index(tokens[1], where, line)
        if index in transistor:
            fail("%s: column %d printed twice" % (where, index))
        transistor[index] = pairs(tokens[2:], TRANSISTOR_FIELDS, "column %d" % index, where, line)
    if not transistor:
        fail("%s: no column lines" % args.transistor_log)
    if code_error is None:
        fail("%s: no code_error_lsb" % args.transistor_log)
    if code_error >= 9999:
        fail("%s: the run's row measurement failed (code_error_lsb = %g)" % (args.transistor_log, code_error))

    model = {}
    for where, line, tokens in lines_of(args.model_log, ("agree",)):
        if len(tokens) < 3 or tokens[1] != "column":
            garbled(where, line)
        index = column_index(tokens[2], where, line)
        if index in model:
            fail("%s: column %d printed twice" % (where, index))
        model[index] = pairs(tokens[3:], MODEL_FIELDS, "column %d" % index, where, line)
        if model[index]["res"] != int(model[index]["res"]):
            garbled(where, line)

    if 0 in transistor:
        fail("%s: column 0 is not a live column" % args.transistor_log)
    live = range(1, max(transistor) + 1)
    for n in live:
        if n not in transistor:
            fail("%s: live column %d missing" % (args.transistor_log, n))
        if n - 1 not in model:
            fail("%s: model column %d (live column %d) missing" % (args.model_log, n - 1, n))

    if args.samples not in (1, 2, 4, 8, 16):
        fail("M = %d is not one of 1, 2, 4, 8 and 16" % args.samples)
    windows = (("reset", args.reset_window), ("signal", args.signal_window))
    for n in live:
        t, m = transistor[n], model[n - 1]
        if abs(t["code"] * args.samples - t["res"]) >= 0.5:
            fail("%s: column %d has code %g and res %g, not a run at M = %d"
                 % (args.transistor_log, n, t["code"], t["res"], args.samples))
        sides = (("transistor column %d" % n, (t["d"], t["cross_s"])),
                 ("model column %d" % (n - 1), (m["cross_r"], m["cross_s"])))
        for side, crossings in sides:
            for (window, width), crossing in zip(windows, crossings):
                if not 0 < crossing < width:
                    fail("%s: %s crossing at %g counts, outside its %g-count window (a clipped level)"
                         % (side, window, crossing, width))

    code_diff = {}
    fraction_diff = {}
    for n in live:
        t, m = transistor[n], model[n - 1]
        t_result = t["cross_s"] - t["d"]
        m_result = m["cross_s"] - m["cross_r"]
        code_diff[n] = (m["res"] - t["res"]) / args.samples
        fraction_diff[n] = m_result - t_result
        print("column %d / model column %d: code %.10g / %.10g (%+.10g), reset crossing %.4f / %.4f (%+.4f), "
              "signal crossing %.4f / %.4f (%+.4f), signal less reset %.4f / %.4f (%+.4f) counts"
              % (n, n - 1, t["res"] / args.samples, m["res"] / args.samples, code_diff[n],
                 t["d"], m["cross_r"], m["cross_r"] - t["d"],
                 t["cross_s"], m["cross_s"], m["cross_s"] - t["cross_s"],
                 t_result, m_result, fraction_diff[n]))

    size, column = worst(code_diff)
    print("code_diff_lsb = %g" % size)
    print("code_diff_column = %d" % column)
    size, column = worst(fraction_diff)
    print("fraction_diff_lsb = %.4f" % size)
    print("fraction_diff_column = %d" % column)


WINDOW_FIELDS = ("cross", "ab_mv", "col_v")


def windows(args):
    if args.samples not in (1, 2, 4, 8, 16):
        fail("M = %d is not one of 1, 2, 4, 8 and 16" % args.samples)
    seen = {}
    for where, line, tokens in lines_of(args.log, ("window",)):
        if len(tokens) < 4 or tokens[2] != "column":
            garbled(where, line)
        window = integer(tokens[1], where, line)
        column = column_index(tokens[3], where, line)
        if (window, column) in seen:
            fail("%s: window %d column %d printed twice" % (where, window, column))
        values = pairs(tokens[4:], WINDOW_FIELDS, "window %d column %d" % (window, column), where, line)
        if values["cross"] <= 0:
            fail("%s: column %d did not trip in window %d" % (where, column, window))
        if values["ab_mv"] >= 9999 or values["col_v"] <= 0:
            fail("%s: window %d column %d: a level could not be read" % (where, window, column))
        seen[(window, column)] = values
    if not seen:
        fail("%s: no window lines" % args.log)
    columns = sorted({column for _, column in seen})
    count = 2 * args.samples
    for window in range(1, count + 1):
        for column in columns:
            if (window, column) not in seen:
                fail("%s: window %d column %d missing" % (args.log, window, column))
    if max(window for window, _ in seen) > count:
        fail("%s: more than %d windows" % (args.log, count))

    drifts = {"cross_r": {}, "cross_s": {}, "ab_r": {}, "ab_s": {}}
    for column in columns:
        first = {"r": seen[(1, column)], "s": seen[(args.samples + 1, column)]}
        last = {"r": seen[(args.samples, column)], "s": seen[(count, column)]}
        for level in "rs":
            drifts["cross_" + level][column] = last[level]["cross"] - first[level]["cross"]
            drifts["ab_" + level][column] = last[level]["ab_mv"] - first[level]["ab_mv"]
        print("column %d: reset crossing %.4f to %.4f (%+.4f) counts, signal crossing %.4f to %.4f "
              "(%+.4f) counts, A - B %+.4f mV over the reset windows and %+.4f mV over the signal "
              "windows, column %+.4f mV over the signal windows"
              % (column, first["r"]["cross"], last["r"]["cross"], drifts["cross_r"][column],
                 first["s"]["cross"], last["s"]["cross"], drifts["cross_s"][column],
                 drifts["ab_r"][column], drifts["ab_s"][column],
                 (last["s"]["col_v"] - first["s"]["col_v"]) * 1e3))
    for name, unit in (("cross_r", "counts"), ("cross_s", "counts"), ("ab_r", "mv"), ("ab_s", "mv")):
        size, column = worst(drifts[name])
        print("%s_drift_%s = %.4f" % (name, unit, size))
        print("%s_drift_column = %d" % (name, column))


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print("%s: %s" % (self.prog, message), file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(prog="figures.py", description="Figures of the channel model's runs.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("transitions", help="DNL and INL from the code transition levels")
    command.add_argument("log")
    command.add_argument("--max-resolution", type=float, default=1e-3,
                         help="widest bisection bracket allowed, LSB")
    command.set_defaults(run=transitions)

    command = commands.add_parser("noise", help="read noise at M = 1 and 4, their ratio and the range")
    command.add_argument("log")
    command.add_argument("--count-v", type=float, required=True, help="volts per count")
    command.add_argument("--full-scale-v", type=float, default=1.0)
    command.add_argument("--max-ratio-error", type=float, default=0.02)
    command.set_defaults(run=noise)

    command = commands.add_parser(
        "agreement", help="codes and crossings of the transistors and the model, column by column "
                          "(transistor / model, differences model less transistor)")
    command.add_argument("transistor_log")
    command.add_argument("model_log")
    command.add_argument("--reset-window", type=float, default=64, help="counts")
    command.add_argument("--signal-window", type=float, default=1344, help="counts")
    command.add_argument("--samples", type=int, default=1, help="M, samples of each level")
    command.set_defaults(run=agreement)

    command = commands.add_parser(
        "windows", help="each live column's crossings and A - B over the windows of one row, "
                        "their drifts from the first to the last window of each level")
    command.add_argument("log")
    command.add_argument("--samples", type=int, required=True, help="M, samples of each level")
    command.set_defaults(run=windows)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except Unusable as reason:
        print("figures.py %s: %s" % (args.command, reason), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
