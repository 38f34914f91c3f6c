#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import figures  # noqa: E402

OUT = ROOT / "doc" / "plots"
FIGURE = re.compile(r"^noise_m(\d+)_lsb = (\S+)$")
# the reference paper's 10-bit mode, section 3: 1.5 LSB at M = 1, 0.53 LSB at M = 16
PAPER = {1: 1.5, 16: 0.53}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py TRANSITIONS_LOG NOISE_LOG COUNT_V")
    levels, noise, count_v = sys.argv[1], sys.argv[2], sys.argv[3]
    try:
        dnl, inl, _, resolution = figures.linearity(*figures.transition_levels(levels))
    except figures.Unusable as reason:
        sys.exit("plot_model.py: %s" % reason)
    done = subprocess.run([sys.executable, str(ROOT / "model" / "figures.py"), "noise", noise,
                           "--count-v", count_v, "--max-ratio-error", "1"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("plot_model.py: %s" % done.stderr.strip())
    read = {int(m.group(1)): float(m.group(2))
            for m in map(FIGURE.match, done.stdout.splitlines()) if m}
    if sorted(read) != [1, 2, 4, 8, 16]:
        sys.exit("plot_model.py: %s gives read noise at M = %s, not 1 to 16" % (noise, sorted(read)))

    OUT.mkdir(parents=True, exist_ok=True)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    codes = sorted(dnl)
    top.plot(codes, [dnl[k] for k in codes], lw=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_ylim(-0.5, 0.5)
    codes = sorted(inl)
    bottom.plot(codes, [inl[k] for k in codes], lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_ylim(-1, 1)
    bottom.set_xlabel("code (INL at its lower transition)")
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
    top.set_title("Model, tt, M = 1: code transition levels over the 1.0 V swing, each to %.4f LSB\n"
                  "(endpoint line; limits 0.5 and 1 LSB)" % resolution, fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "model_linearity.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ms = sorted(read)
    ax.loglog(ms, [read[m] for m in ms], "o-", label="this channel, model at tt")
    ax.loglog(ms, [read[1] / m ** 0.5 for m in ms], ":", color="grey", label="1/sqrt(M) from M = 1")
    ax.loglog(sorted(PAPER), [PAPER[m] for m in sorted(PAPER)], "s--",
              label="reference paper, measured, 10-bit mode")
    ax.set_xticks(ms)
    ax.set_xticklabels([str(m) for m in ms])
    ax.set_xlabel("M")
    ax.set_ylabel("read noise (LSB rms)")
    ax.set_title("Read noise against M (dark, rms over the count's phases)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "model_noise.png")
    plt.close(fig)
    for m in ms:
        print("noise_m%d_lsb = %.4f" % (m, read[m]))


if __name__ == "__main__":
    main()
