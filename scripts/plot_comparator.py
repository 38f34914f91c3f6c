#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

T = 1 / 120e6
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# column steps of k1..k8 (V) and the signal ramps' starts (s), as in cmp_delay
STEPS = [0.031, 0.020, 7.8125e-3, -0.2, -0.4, -0.6, -0.8, -1.0]
T2 = (120 + 68 + 32 + 96 + 32 + 240) * T
T2E = T2 + 1360 * T
T3 = T2E + 32 * T
# cmp_delay's and az_loops' wrdata and cmp_delay's log at each corner (make plots
# copies them here)
WAVES = Path("build/cmp_waves")
OUT = Path("doc/plots")


def load(path, ncols):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < ncols:
        raise SystemExit(f"{path}: expected {ncols} columns")
    return data


def delays(corner):
    text = (WAVES / f"cmp_delay_run_{corner}.log").read_text()
    out, counts = [], []
    for k in range(1, len(STEPS) + 1):
        for name, into in (("delay_ns", out), ("cross_count", counts)):
            m = re.search(rf"^{name}_k{k} = (\S+)", text, re.M)
            if not m:
                raise SystemExit(f"{corner}: no {name}_k{k} in the log")
            into.append(float(m.group(1)))
    m = re.search(r"^off_mv = (\S+)", text, re.M)
    if not m:
        raise SystemExit(f"{corner}: no off_mv in the log")
    return np.array(counts), np.array(out) - float(m.group(1)) / 0.1171875


def sequence():
    d = load(WAVES / "cmp_wave_tt.txt", 18)
    t, ramp = d[:, 0], d[:, 1]
    outs = [d[:, 2 * i + 3] for i in range(len(STEPS))]
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    for a, (lo, hi) in zip(ax, [(T2 - 50 * T, T3 + 1130 * T), (T2E - 8 * T, T3 + 40 * T)]):
        m = (t > lo) & (t < hi)
        a.plot(t[m] * 1e6, ramp[m], "k", lw=1.2, label="ramp")
        for i, o in enumerate(outs):
            a.plot(t[m] * 1e6, o[m], lw=0.9, label=f"out, column {STEPS[i]:+.3f} V")
        a.set_xlabel("time (us)")
        a.set_ylabel("V")
        a.grid(alpha=0.3)
    ax[0].set_title("two signal ramps, eight column levels (tt)")
    ax[1].set_title("full-height ramp's reset, then the dark crossing")
    ax[0].legend(fontsize=6, loc="upper left")
    fig.tight_layout()
    fig.savefig(OUT / "cmp_sequence.png", dpi=90)


def delay_plot():
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for c in CORNERS:
        counts, delay = delays(c)
        ax.semilogx(counts, delay, "o-", label=c)
    ax.set_xlabel("ramp crossing, counts into the window")
    ax.set_ylabel("decision delay (ns)")
    ax.set_title("cmp_delay: delay after a full-height ramp")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "cmp_delay.png", dpi=90)


def loops():
    fig, ax = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, ls in [("preamp", "-"), ("stage2", "--")]:
        for c in CORNERS:
            d = load(WAVES / f"loop_{name}_{c}.txt", 4)
            ax[0].semilogx(d[:, 0], d[:, 1], ls, lw=1, label=f"{name} {c}")
            ax[1].semilogx(d[:, 0], d[:, 3], ls, lw=1)
    ax[0].axhline(0, color="k", lw=0.6)
    ax[1].axhline(-180, color="k", lw=0.6)
    ax[0].set_ylabel("loop gain (dB)")
    ax[1].set_ylabel("phase (deg)")
    ax[1].set_xlabel("frequency (Hz)")
    ax[0].set_ylim(-40, 50)
    ax[0].set_title("az_loops: auto-zero loop gains")
    ax[0].legend(fontsize=6, ncol=2)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "cmp_loops.png", dpi=90)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    sequence()
    delay_plot()
    loops()
    return 0


if __name__ == "__main__":
    sys.exit(main())
