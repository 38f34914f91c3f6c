#!/usr/bin/env python3
import math
from pathlib import Path

from gen_row_measure_cases import check_lines

OUT = Path(__file__).resolve().parent / "cases"
TCK = 8.3333333333e-9
LSB = 0.0009765625
S = LSB / TCK                 # one LSB per clock
TAU = 10e-9                   # reset decay
REL = [n * TCK for n in (96, 168, 505, 1881, 3257, 3353)]
RISE = [1849 * TCK, 3225 * TCK]
ENDS = [136 * TCK, 232 * TCK, RISE[0], RISE[1], 3321 * TCK, 28.1e-6]
T_END = 28.1e-6
VHOLD = 1.2
I_HOLD = 65e-6


class Ramp:
    """Six ramps from their hold levels; the full ramps (2 and 3) bow by b."""

    def __init__(self, offsets_lsb, slope_reset, a, b):
        self.hold = [VHOLD + o * LSB for o in offsets_lsb]
        self.slope = [S, slope_reset, a[0], a[1], S, S]
        self.bow = [0, 0, b[0], b[1], 0, 0]

    def rising(self, j, t):
        u = t - REL[j]
        return self.hold[j] + self.slope[j] * u + self.bow[j] * u * u

    def __call__(self, t):
        if t < REL[0]:
            return self.hold[0]
        for j in range(6):
            nxt = REL[j + 1] if j < 5 else T_END + 1
            if t < ENDS[j] or j == 5:
                return self.rising(j, t)
            if t < nxt:
                top = self.rising(j, ENDS[j])
                return self.hold[j + 1] + (top - self.hold[j + 1]) * math.exp(-(t - ENDS[j]) / TAU)
        raise ValueError(t)

    def expression(self):
        def rising(j):
            return "(%.12g + %.12g*(time - %.12g) + %.12g*(time - %.12g)^2)" % (
                self.hold[j], self.slope[j], REL[j], self.bow[j], REL[j])

        def decay(j):
            top = self.rising(j, ENDS[j])
            h = self.hold[j + 1]
            return "(%.12g + %.12g*exp(-(time - %.12g)/%.12g))" % (h, top - h, ENDS[j], TAU)

        expr = rising(5)
        for j in range(4, -1, -1):
            expr = "(time < %.12g ? %s : (time < %.12g ? %s : %s))" % (
                ENDS[j], rising(j), REL[j + 1], decay(j), expr)
        return "(time < %.12g ? %.12g : %s)" % (REL[0], self.hold[0], expr)

    def cross(self, j, level, after, before):
        """Time the rising or falling ramp passes level in (after, before)."""
        lo, hi = after, before
        up = self(hi) > self(lo)
        for _ in range(200):
            mid = (lo + hi) / 2
            if (self(mid) < level) == up:
                lo = mid
            else:
                hi = mid
        return (lo + hi) / 2


def pwl(points):
    return "PWL(%s)" % " ".join("%.12e %.9f" % p for p in points)


def answers(r, trip_counts, trip_v, lead_counts, sag_uv, return_uv):
    """Every figure of the measurement from the closed forms."""
    e = {}
    sv = [r(REL[j] + TCK) for j in range(6)]
    e["reset_residue_lsb"] = max(abs(sv[j] - sv[0]) for j in range(1, 6)) / LSB
    t0 = REL[1] + trip_counts * TCK
    v0 = r(t0)
    d_lsb = (v0 - r(REL[1] - 0.5e-9)) / LSB
    e["d_lsb"] = d_lsb
    e["d_counts"] = trip_counts
    e["span_top_v"] = max(trip_v)
    e["span_rise_v"] = max(trip_v) - v0
    inl, cc = [], []
    for m in range(2):
        j = 2 + m
        vlo = r(REL[j] - 0.5e-9) + d_lsb * LSB
        ct = [r.cross(j, vlo + dv, REL[j], ENDS[j]) for dv in (0, 0.02, 0.98, 1.0)]
        inl.append(1000 * abs(r.bow[j]) * (ct[3] - ct[0]) ** 2 / 4)
        sbot = 0.02 / (ct[1] - ct[0])
        smean = 1.0 / (ct[3] - ct[0])
        cc.append(100 * abs(0.02 / (ct[3] - ct[2]) - sbot) / smean)
    e["inl_mv"] = max(inl)
    e["current_change_pct"] = max(cc)
    e["slope_v_per_ms"] = smean / 1000
    e["vrst_held_v"] = r.hold[3]
    e["ramp_current_ua"] = I_HOLD * 1e6
    e["ramp_cap_pf"] = I_HOLD / smean * 1e12
    top = r.rising(3, ENDS[3])
    e["ramp_top_v"] = top
    # the last moment the decay is 0.1 LSB off the held level
    settle = TAU * math.log((top - r.hold[4]) / (0.1 * LSB))
    e["settle_ns"] = settle * 1e9
    e["settle_margin_ns"] = (32 * TCK - settle) * 1e9
    e["reset_tau_ns"] = TAU * 1e9
    e["reset_path_ohm"] = TAU / (I_HOLD / smean)
    # the cascode node sits at v(ramp)/2 + 1.75 V
    e["source_vsd_v"] = 3.3 - ((r(REL[3] - 0.5e-9) + d_lsb * LSB) / 2 + 1.75)
    e["cascode_vsd_top_v"] = 1.75 - max(trip_v) / 2
    c1 = r.cross(3, top - 0.02, REL[3], ENDS[3])
    c2 = r.cross(3, top - 0.001, REL[3], ENDS[3])
    e["top_current_change_pct"] = 100 * (sbot - 0.019 / (c2 - c1)) / smean
    e["vrst_pad_sag_uv"] = sag_uv
    e["vrst_pad_return_uv"] = return_uv
    tq = [REL[2] + TCK, REL[2] + 1057 * TCK, REL[3] + TCK, REL[3] + 1057 * TCK]
    shift = ((r(tq[3]) - r(tq[2])) - (r(tq[1]) - r(tq[0]))) / LSB
    e["trip_shift_lsb"] = shift
    e["trip_disturbance_lsb"] = abs(shift)
    e["trip_lead_counts"] = lead_counts
    return e


TOLERANCE = {
    "reset_residue_lsb": 0.005, "d_lsb": 0.01, "d_counts": 0.01, "span_top_v": 20e-6,
    "span_rise_v": 20e-6, "inl_mv": 0.002, "current_change_pct": 0.002,
    "slope_v_per_ms": 0.01, "vrst_held_v": 1e-6, "ramp_current_ua": 0.01,
    "ramp_cap_pf": 0.1, "ramp_top_v": 50e-6, "settle_ns": 0.6, "settle_margin_ns": 0.6,
    "reset_tau_ns": 0.05, "reset_path_ohm": 0.1, "source_vsd_v": 0.1e-3,
    "cascode_vsd_top_v": 0.1e-3, "top_current_change_pct": 0.01, "vrst_pad_sag_uv": 0.05,
    "vrst_pad_return_uv": 0.05, "trip_shift_lsb": 0.005, "trip_disturbance_lsb": 0.005,
    "trip_lead_counts": 0.01,
}


def case(name, about, r, trip_counts, trip_v_target, lead_counts, sag_uv=80.0, return_uv=1.5,
         live=(True, True, True), replicas="ramp2", expect=None):
    lines = []
    w = lines.append
    w("* ramp measurement case: %s" % about)
    w("* GENERATED by tests/gen_ramp_measure_cases.py; edit the generator.")
    w("Vdd vdd 0 3.3")
    w("Vddl vddl 0 1.2")
    w("Br ramp 0 V = %s" % r.expression())
    w(".subckt cascode ramp")
    w("Bnc nc 0 V = v(ramp)/2 + 1.75")
    w(".ends")
    w("Xramp ramp cascode")
    w("Vm vm 0 0")
    # a different current before ramp 1, so that the sample must be ramp 2's
    w("Im 0 vm %s" % pwl([(0, 0.8 * I_HOLD), (REL[2] + 100e-9, 0.8 * I_HOLD), (REL[2] + 101e-9, I_HOLD)]))
    pad = [(0, VHOLD), (REL[2], VHOLD), (RISE[0], VHOLD - sag_uv * 1e-6 * (RISE[0] - REL[2]) / (RISE[0] - 2e-9 - REL[2])),
           (RISE[0] + 100e-9, VHOLD + return_uv * 1e-6), (T_END, VHOLD + return_uv * 1e-6)]
    w("Vp vrst_ext 0 %s" % pwl(pad))

    # the live trip: the reset window at trip_counts, each full ramp at its level
    trips = [REL[1] + trip_counts * TCK] + [r.cross(2 + m, trip_v_target[m], REL[2 + m], ENDS[2 + m])
                                            for m in range(2)]
    trip_v = [r(trips[0])] + list(trip_v_target)
    lsl = [(0, 0)]
    falls = [ENDS[1] + 20e-9, RISE[0] + 20e-9, RISE[1] + 20e-9]
    for j in range(3):
        if live[j]:
            lsl += [(trips[j] - 0.05e-9, 0), (trips[j] + 0.05e-9, 1.2), (falls[j], 1.2), (falls[j] + 0.1e-9, 0)]
    w("Vl lsl 0 %s" % pwl(lsl))

    tq3 = REL[3] + 1057 * TCK
    tb = tq3 - lead_counts * TCK
    if replicas == "ramp2":
        outb = [(0, 0), (tb - 0.5e-9, 0), (tb + 0.5e-9, 3.3), (RISE[1] + 20e-9, 3.3), (RISE[1] + 21e-9, 0)]
    elif replicas == "ramp1":
        t1 = REL[2] + 600 * TCK
        outb = [(0, 0), (t1 - 0.5e-9, 0), (t1 + 0.5e-9, 3.3), (RISE[0] + 20e-9, 3.3), (RISE[0] + 21e-9, 0),
                (tb - 0.5e-9, 0), (tb + 0.5e-9, 3.3), (RISE[1] + 20e-9, 3.3), (RISE[1] + 21e-9, 0)]
    else:
        outb = [(0, 0), (T_END, 0)]
    w("Vb outb 0 %s" % pwl(outb))

    # a timepoint on every release, ramp end and sampling time
    marks = sorted(set(REL + RISE + ENDS[:5] + [RISE[1] - 0.1e-9] + [t + TCK for t in REL]
                       + [REL[2] + 1057 * TCK, tq3] + [t - 0.5e-9 for t in REL]))
    w("Vmark mark 0 %s" % pwl([(t, i % 2) for i, t in enumerate([0] + marks)]))
    w("Rmark mark 0 1k")
    w(".control")
    w("tran 0.5n %.4g 0 0.5n" % T_END)
    w("let tck = %r" % TCK)
    w("let lsb = %r" % LSB)
    w("let rel = vector(6)")
    for j, t in enumerate(REL):
        w("let rel[%d] = %r" % (j, t))
    w("let rise = vector(2)")
    for j, t in enumerate(RISE):
        w("let rise[%d] = %r" % (j, t))
    w("let t_reset_end = %r" % ENDS[1])
    w("let top_counts = 1057")
    w(".endc")
    w(".include benches/lib/ramp_measure.sp")
    if expect is None:
        e = answers(r, trip_counts, trip_v, lead_counts, sag_uv, return_uv)
        expect = {k: (v, TOLERANCE[k]) for k, v in e.items()}
    lines += check_lines(expect)
    (OUT / ("ramp_measure_%s.sp" % name)).write_text("\n".join(lines) + "\n")


NINES = lambda *names: {n: (9999, 0) for n in names}
A = (S * 1.0003, S * 0.9999)

# ramp 1 bows down by 0.3 mV, ramp 2 up by 0.1 mV; ramp 1 trips higher; the
# 64-clock ramp restarts 0.25 LSB high
case("known", "ramp 1 the worse in bow, current change and trip level",
     Ramp((0, 0, 0, 0, 0.25, 0.1), S * 1.05, A, (-1.66e7, 5.5e6)), 32.5, (2.2405, 2.2365), 456)
case("swapped", "ramp 2 the worse in bow, current change and trip level, the 32-clock ramp restarting worst",
     Ramp((0, 0, 0, 0, -0.1, 0.3), S * 0.95, (A[1], A[0]), (5.5e6, -1.66e7)), 33.25, (2.2365, 2.2405), 514,
     sag_uv=40.0, return_uv=-2.0)
case("live_missing", "the live comparator never trips in ramp 2: every figure from d or the span top must read 9999",
     Ramp((0, 0, 0, 0, 0.25, 0.1), S * 1.05, A, (-1.66e7, 5.5e6)), 32.5, (2.2405, 2.2365), 456,
     live=(True, True, False),
     expect=NINES("span_top_v", "d_lsb", "d_counts", "span_rise_v", "inl_mv", "current_change_pct",
                  "slope_v_per_ms", "ramp_cap_pf", "reset_tau_ns", "source_vsd_v", "cascode_vsd_top_v"))
case("replicas_early", "the replicas trip in ramp 1's span as well: the disturbance must read 9999",
     Ramp((0, 0, 0, 0, 0.25, 0.1), S * 1.05, A, (-1.66e7, 5.5e6)), 32.5, (2.2405, 2.2365), 456,
     replicas="ramp1", expect=NINES("trip_shift_lsb", "trip_disturbance_lsb", "trip_lead_counts"))
case("replicas_missing", "the replicas never trip: the disturbance must read 9999",
     Ramp((0, 0, 0, 0, 0.25, 0.1), S * 1.05, A, (-1.66e7, 5.5e6)), 32.5, (2.2405, 2.2365), 456,
     replicas="none", expect=NINES("trip_shift_lsb", "trip_disturbance_lsb", "trip_lead_counts"))
case("half_slope", "ramp 2 at half the slope spans 0.66 V only: the linearity figures must read 9999",
     Ramp((0, 0, 0, 0, 0.25, 0.1), S * 1.05, (A[0], A[1] / 2), (-1.66e7, 0.0)), 32.5, (2.2405, 1.6), 456,
     expect=NINES("inl_mv", "current_change_pct", "slope_v_per_ms", "ramp_cap_pf", "reset_path_ohm",
                  "top_current_change_pct"))
