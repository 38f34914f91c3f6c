#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

T = 1 / 120e6
LSB = 1 / 1024
REL = [196, 565, 1957, 3349, 3445]   # releases (ramp_rst falls) after the pre-ramp, clocks
RISE3 = 3317                         # ramp_rst rises after the second full ramp
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# the ramp bench's wrdata at each corner (make plots copies them here)
RUNS = Path("build/ramp_waves")
OUT = Path("doc/plots")


def load(corner):
    path = RUNS / f"{corner}.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise SystemExit(f"{path}: expected 4 columns")
    return data[:, 0], data[:, 1], data[:, 3]


def at(t, v, tq):
    return float(np.interp(tq, t, v))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    waves = {c: load(c) for c in CORNERS}

    # deviation from the endpoint line over the span of the second full ramp
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for c, (t, v, _) in waves.items():
        held = at(t, v, REL[2] * T - 0.5e-9)
        lo, hi = held + 32 * LSB, held + 32 * LSB + 1.0
        m = (t > REL[2] * T) & (t < RISE3 * T)
        tm, vm = t[m], v[m]
        t_lo, t_hi = np.interp([lo, hi], vm, tm)
        s = (tm >= t_lo) & (tm <= t_hi)
        line = lo + (tm[s] - t_lo) * (hi - lo) / (t_hi - t_lo)
        ax.plot(vm[s], 1e6 * (vm[s] - line), label=c)
    ax.set_xlabel("ramp level (V)")
    ax.set_ylabel("deviation from endpoint line (uV)")
    ax.set_title("Ramp INL over the 1.0 V span (ramp bench, limit 500 uV)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "ramp_inl.png")
    plt.close(fig)

    # reset settling after a full n_sig ramp
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for c, (t, v, _) in waves.items():
        held = at(t, v, REL[3] * T - 0.5e-9)
        m = (t >= RISE3 * T) & (t <= REL[3] * T)
        err = np.abs(v[m] - held) / LSB
        ax.semilogy(1e9 * (t[m] - RISE3 * T), np.maximum(err, 1e-4), label=c)
    ax.axhline(0.1, color="k", ls="--", lw=0.8)
    ax.axvline(32 * T * 1e9, color="k", ls=":", lw=0.8)
    ax.set_xlabel("time after ramp_rst rises (ns)")
    ax.set_ylabel("|ramp - held level| (LSB)")
    ax.set_title("Reset after a full ramp (ramp bench; 0.1 LSB, 32 clocks)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "ramp_reset.png")
    plt.close(fig)

    # the whole sequence at tt, and start levels against the first at each corner
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100,
                                 gridspec_kw={"width_ratios": [2, 1]})
    t, v, _ = waves["tt"]
    a1.plot(1e6 * t, v, lw=0.8)
    a1.set_xlabel("time (us)")
    a1.set_ylabel("ramp (V)")
    a1.set_title("Ramp sequence, tt: pre-ramp, then 96, 1360, 1360 and 64 counts")
    a1.grid(True, alpha=0.3)
    for i, c in enumerate(CORNERS):
        tc, vc, _ = waves[c]
        st = [at(tc, vc, (r + 1) * T) for r in REL]
        a2.plot(range(1, 6), [1e3 * (x - st[0]) / LSB for x in st], "o-",
                label=c, ms=3)
    a2.set_xlabel("ramp")
    a2.set_ylabel("start - first start (mLSB)")
    a2.set_title("Start levels")
    a2.grid(True, alpha=0.3)
    a2.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "ramp_sequence.png")
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
