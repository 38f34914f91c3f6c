#!/usr/bin/env python3
from pathlib import Path

from gen_row_measure_cases import check_lines

OUT = Path(__file__).resolve().parent / "cases"
TCK = 8.3333333333e-9
LSB = 0.0009765625
VDDL = 1.2
M = 16
SLOPE_A, SLOPE_B = 64, 1088
VHOLD = 1.2075
S = 1.0e-3 / TCK                # volts per second, 1 mV a count
FALL = 100e-9                   # ramp back to its held level

# windows in clocks: the pre-ramp, M reset windows, M full ramps
LEAD, PRE, GAP, RWIN, TURN, NSIG = 181, 40, 32, 64, 273, 1344


def windows(full=M, cut=None):
    """(release, end) of each window; cut = (index, clocks) shortens one."""
    out = [(LEAD, LEAD + PRE)]
    t = LEAD + PRE + GAP
    for _ in range(M):
        out.append((t, t + RWIN))
        t += RWIN + GAP
    t += TURN - GAP
    for _ in range(full):
        out.append((t, t + NSIG))
        t += NSIG + GAP
    if cut is not None:
        j, n = cut
        out[j] = (out[j][0], out[j][0] + n)
    return [(a * TCK, b * TCK) for a, b in out]


def pwl(points):
    return "PWL(%s)" % " ".join("%.12e %.9f" % p for p in points)


class Row:
    """A ramp of given slopes and held levels, one per window, and live
    columns that trip at given ramp levels."""

    def __init__(self, slope_lsb, start_lsb, trips_v, trip_drift_v, full=M, cut=None, glitch=None):
        self.win = windows(full, cut)
        n = len(self.win)
        self.slope = [S] * n
        self.hold = [VHOLD] * n
        for k in range(min(M, n - M - 1)):
            self.slope[M + 1 + k] = S * (1 + slope_lsb[k] / 1024)
            self.hold[M + 1 + k] = VHOLD + start_lsb[k] * LSB - self.slope[M + 1 + k] * TCK + S * TCK
        self.trips_v = trips_v
        self.trip_drift_v = trip_drift_v
        self.glitch = glitch
        self.end = self.win[-1][1] + 300e-9

    def level(self, j, t):
        return self.hold[j] + self.slope[j] * (t - self.win[j][0])

    def ramp(self):
        pts = [(0, self.hold[0])]
        for j, (a, b) in enumerate(self.win):
            nxt = self.hold[j + 1] if j + 1 < len(self.win) else self.hold[j]
            pts += [(a, self.hold[j]), (b, self.level(j, b)), (b + FALL, nxt)]
        pts.append((self.end, pts[-1][1]))
        return pwl(pts)

    def rr(self):
        pts = [(0, VDDL)]
        for a, b in self.win:
            pts += [(a - 0.05e-9, VDDL), (a + 0.05e-9, 0), (b - 0.05e-9, 0), (b + 0.05e-9, VDDL)]
        if self.glitch is not None:
            t = self.win[self.glitch][0] + 700 * TCK
            pts += [(t, 0), (t + 0.1e-9, VDDL), (t + 5e-9, VDDL), (t + 5.1e-9, 0)]
            pts.sort()
        pts.append((self.end, VDDL))
        return pwl(pts)

    def trip_level(self, col, j):
        """The live column's trip on the ramp: reset windows at d, full ramps
        at its level, moving by its drift from the first full ramp to the last."""
        if j <= M:
            return self.hold[j] + 33.0 * S * TCK
        k = j - M - 1
        return self.trips_v[col] + self.trip_drift_v[col] * k / (M - 1)

    def crossing(self, col, j):
        a, b = self.win[j]
        t = a + (self.trip_level(col, j) - self.hold[j]) / self.slope[j]
        return t if a < t < b else None

    def output(self, col, stuck=None, skip=None):
        pts = [(0, 0)]
        for j in range(1, len(self.win)):
            a, b = self.win[j]
            t = self.crossing(col, j)
            if j == stuck:
                pts += [(a - 20e-9, 0), (a - 19.9e-9, VDDL)]
            elif t is None or j == skip:
                continue
            else:
                pts += [(t - 0.05e-9, 0), (t + 0.05e-9, VDDL)]
            pts += [(b + 20e-9, VDDL), (b + 20.1e-9, 0)]
        pts.append((self.end, 0))
        return pwl(pts)


# slow lines, linear in time from t = 0 to the end: (start, end)
PAD = (1.2064, 1.20652)
CURRENT = (65e-6, 65.013e-6)
VBP = (0.8293, 0.82941)
VBPC = (1.1961, 1.1958)
AB_V = ((-0.0103, -0.0101), (-0.0103, -0.0105), (-0.0103, -0.0108))


def at(line, t, end):
    return line[0] + (line[1] - line[0]) * t / end


def answers(r):
    e = {}
    full = r.win[M + 1:]
    sl = [r.slope[M + 1 + k] * TCK for k in range(M)]
    st = [r.level(M + 1 + k, full[k][0] + TCK) for k in range(M)]
    rel = [1024 * (s / sl[0] - 1) for s in sl]
    e["slope_change_lsb"] = rel[-1]
    e["slope_drift_lsb"] = max(abs(x) for x in rel)
    srel = [(x - st[0]) / LSB for x in st]
    e["start_change_lsb"] = srel[-1]
    e["start_drift_lsb"] = max(abs(x) for x in srel)
    e["slope_v_per_ms"] = sl[0] / TCK / 1000
    t1, t2 = full[0][0] - 2e-9, full[-1][0] - 2e-9
    e["pad_change_uv"] = 1e6 * (at(PAD, t2, r.end) - at(PAD, t1, r.end))
    e["current_change_ppm"] = 1e6 * (at(CURRENT, t2, r.end) / at(CURRENT, t1, r.end) - 1)
    e["vbp_change_uv"] = 1e6 * (at(VBP, t2, r.end) - at(VBP, t1, r.end))
    e["vbpc_change_uv"] = 1e6 * (at(VBPC, t2, r.end) - at(VBPC, t1, r.end))
    for col in range(3):
        cnt = [(r.crossing(col, j) - r.win[j][0]) / TCK for j in range(1, 2 * M + 1)]
        e["reset_change_counts[%d]" % col] = cnt[M - 1] - cnt[0]
        e["cross_change_counts[%d]" % col] = cnt[-1] - cnt[M]
        pred = 1 + ((cnt[M] - 1) * sl[0] - (st[-1] - st[0])) / sl[-1]
        e["ramp_part_counts[%d]" % col] = pred - cnt[M]
        e["cmp_part_counts[%d]" % col] = cnt[-1] - pred
        e["trip_change_lsb[%d]" % col] = r.trip_drift_v[col] / LSB
        e["ab_change_mv[%d]" % col] = 1000 * (at(AB_V[col], full[-1][0], r.end) - at(AB_V[col], full[0][0], r.end))
    e["cross_ok"] = 1
    return e


TOLERANCE = {
    "slope_change_lsb": 1e-4, "slope_drift_lsb": 1e-4, "start_change_lsb": 1e-4,
    "start_drift_lsb": 1e-4, "slope_v_per_ms": 1e-4, "pad_change_uv": 1e-3,
    "current_change_ppm": 1e-2, "vbp_change_uv": 1e-3, "vbpc_change_uv": 1e-3, "cross_ok": 0,
}
for c in (0, 1, 2):
    TOLERANCE.update({"reset_change_counts[%d]" % c: 1e-4, "cross_change_counts[%d]" % c: 1e-4,
                      "ramp_part_counts[%d]" % c: 1e-4, "cmp_part_counts[%d]" % c: 1e-4,
                      "trip_change_lsb[%d]" % c: 1e-3, "ab_change_mv[%d]" % c: 1e-4})


def case(name, about, r, stuck=None, skip=None, expect=None):
    lines = []
    w = lines.append
    w("* ramp drift measurement case: %s" % about)
    w("* GENERATED by tests/gen_ramp_drift_cases.py; edit the generator.")
    w("Vdd vdd 0 3.3")
    w("Vddl vddl 0 %g" % VDDL)
    w("Vr ramp 0 %s" % r.ramp())
    w("Vrr rr_l 0 %s" % r.rr())
    w("Vp vrst_ext 0 %s" % pwl([(0, PAD[0]), (r.end, PAD[1])]))
    w("Vm vm 0 0")
    w("Im 0 vm %s" % pwl([(0, CURRENT[0]), (r.end, CURRENT[1])]))
    w("Vbp vbp 0 %s" % pwl([(0, 3.3 - VBP[0]), (r.end, 3.3 - VBP[1])]))
    w("Vbpc vbpc 0 %s" % pwl([(0, 3.3 - VBPC[0]), (r.end, 3.3 - VBPC[1])]))
    for col in range(3):
        c = col + 1
        w("Vl%d lsl%d 0 %s" % (c, c, r.output(col, stuck.get(col) if stuck else None,
                                                 skip.get(col) if skip else None)))
        w("Va%d a%d 0 %s" % (c, c, pwl([(0, 1.0 + AB_V[col][0]), (r.end, 1.0 + AB_V[col][1])])))
        w("Vb%d b%d 0 1.0" % (c, c))
    w(".control")
    w("tran 1n %.6e 0 1u" % r.end)
    w("let tck = %r" % TCK)
    w("let lsb = %r" % LSB)
    w("let m_cms = %d" % M)
    w("let slope_a = %d" % SLOPE_A)
    w("let slope_b = %d" % SLOPE_B)
    w("let nlive = 3")
    w("set live = ( lsl1 lsl2 lsl3 )")
    w("set side_a = ( a1 a2 a3 )")
    w("set side_b = ( b1 b2 b3 )")
    w(".endc")
    w(".include benches/lib/ramp_drift_measure.sp")
    if expect is None:
        e = answers(r)
        expect = {k: (v, TOLERANCE[k]) for k, v in e.items()}
    checks = check_lines(expect)
    # A vector the measurement never made would pass its check unseen: each must exist.
    probes = []
    for vec in sorted({k.split("[")[0] for k in expect}):
        probes += ["let seen = 0", "let seen = length(%s)" % vec, "if seen lt 1",
                   "  echo \"case check: no vector %s\"" % vec, "  let ok = 0", "end"]
    at_ok = checks.index("let ok = 1") + 1
    lines += checks[:at_ok] + probes + checks[at_ok:]
    (OUT / ("ramp_drift_measure_%s.sp" % name)).write_text("\n".join(lines) + "\n")


def linear(end):
    return [end * k / (M - 1) for k in range(M)]


def peaked(at_k, peak, end):
    """0 at the first ramp, peak at ramp at_k, end at the last, straight between."""
    out = []
    for k in range(M):
        if k <= at_k:
            out.append(peak * k / at_k)
        else:
            out.append(peak + (end - peak) * (k - at_k) / (M - 1 - at_k))
    return out


TRIPS = (1.2075 + 0.052, 1.2075 + 0.545, 1.2075 + 1.006)
NINES = lambda *names: {n: (9999, 0) for n in names}
RAMP_FIGURES = ("slope_change_lsb", "slope_drift_lsb", "start_change_lsb", "start_drift_lsb", "slope_v_per_ms")
SURROUNDINGS = ("pad_change_uv", "current_change_ppm", "vbp_change_uv", "vbpc_change_uv")


def column_figures(c):
    return tuple(n % c for n in ("reset_change_counts[%d]", "cross_change_counts[%d]", "ramp_part_counts[%d]",
                                 "cmp_part_counts[%d]", "trip_change_lsb[%d]", "ab_change_mv[%d]"))


case("known", "the slope rises steadily to 0.4 LSB at full scale, the start by 0.3 LSB; column 3's trip rises 0.5 mV",
     Row(linear(0.4), linear(0.3), TRIPS, (0.0, -0.0002, 0.0005)))
case("worst_middle", "the slope peaks at -0.35 LSB in ramp 6 and ends at +0.2",
     Row(peaked(5, -0.35, 0.2), peaked(5, 0.1, -0.05), TRIPS, (0.0, 0.0, 0.0)))
case("worst_last", "the slope reaches +0.2 LSB in ramp 6 and ends at -0.35, the worst",
     Row(peaked(5, 0.2, -0.35), peaked(5, -0.05, 0.1), TRIPS, (0.0, 0.0, 0.0)))

all_nines = RAMP_FIGURES + SURROUNDINGS + column_figures(0) + column_figures(1) + column_figures(2)
nines = NINES(*all_nines)
nines["cross_ok"] = (0, 0)
case("missing_ramp", "the row ends after 15 full ramps: every figure must read 9999",
     Row(linear(0.4), linear(0.3), TRIPS, (0.0, 0.0, 0.0), full=M - 1), expect=nines)
case("short_ramp", "full ramp 9 ends at 600 counts, short of the slope span: every figure must read 9999",
     Row(linear(0.4), linear(0.3), TRIPS, (0.0, 0.0, 0.0), cut=(M + 9, 600)), expect=nines)
case("glitch", "ramp_rst pulses high for 5 ns inside full ramp 4 (a garbled line): every figure must read 9999",
     Row(linear(0.4), linear(0.3), TRIPS, (0.0, 0.0, 0.0), glitch=M + 4), expect=nines)

r = Row(linear(0.4), linear(0.3), TRIPS, (0.0, -0.0002, 0.0005))
e = answers(r)
expect = {k: (v, TOLERANCE[k]) for k, v in e.items()}
expect.update(NINES(*column_figures(1)))
expect["cross_ok"] = (0, 0)
case("stuck_high", "column 2's output is already high when reset window 5 opens: its figures must read 9999",
     r, stuck={1: 5}, expect=expect)
expect = {k: (v, TOLERANCE[k]) for k, v in e.items()}
expect.update(NINES(*column_figures(2)))
expect["cross_ok"] = (0, 0)
case("no_crossing", "column 3 never crosses in full ramp 12: its figures must read 9999",
     r, skip={2: M + 12}, expect=expect)
