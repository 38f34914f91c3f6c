#!/usr/bin/env python3
import re
from pathlib import Path

import blocks

LIVE = 4
# channel_full's fifth live column, its pixel beyond full scale (the power row's)
BEYOND = [5]
COLUMN = re.compile(r"^column (\d+): .* colr_v = (\S+) cols_v = (\S+)$")
BEFORE = re.compile(r"^before (\d+): reset_uv = (\S+) signal_uv = (\S+)$")
REPLICA = re.compile(r"^replica (\d+): colr_v = (\S+) cols_v = (\S+)$")
OVER = re.compile(r"^beyond col(\d+): colr_v = (\S+) cols_v = (\S+)$")


def levels_of(text, beyond_columns=()):
    """Each live column settled before its first reset and first signal
    windows (window mean plus its offset there), then each column beyond full
    scale and each replica group at its window means, one row per column of
    the model."""
    live, before, groups, beyond = {}, {}, {}, {}
    for line in text.splitlines():
        for pattern, table in ((COLUMN, live), (BEFORE, before), (REPLICA, groups), (OVER, beyond)):
            match = pattern.match(line.strip())
            if match:
                try:
                    table[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
                except ValueError:
                    blocks.fail("unread level line: %s" % line)
    for name, table in (("live columns", live), ("levels before the windows", before)):
        if sorted(table) != list(range(1, LIVE + 1)):
            blocks.fail("the transistor run gives %s %s" % (name, sorted(table)))
    sizes = [32] * 7 + [32 - LIVE - len(beyond_columns)]
    if sorted(groups) != list(range(1, len(sizes) + 1)):
        blocks.fail("the transistor run gives replica groups %s" % sorted(groups))
    if sorted(beyond) != list(beyond_columns):
        blocks.fail("the transistor run gives columns beyond full scale %s" % sorted(beyond))
    rows = [(live[n][0] + before[n][0] * 1e-6, live[n][1] + before[n][1] * 1e-6)
            for n in range(1, LIVE + 1)]
    rows += [beyond[n] for n in beyond_columns]
    for group, size in enumerate(sizes, 1):
        rows += [groups[group]] * size
    return rows


def windows(deck):
    """The row's n_sig and the model's plus-arguments and figures.py's window options for it."""
    n_sig = blocks.deck_parameter(deck, "n_sig")
    return (["+n_sig=%d" % n_sig],
            ["--reset-window", str(blocks.sequencer_parameter("T_RWIN")), "--signal-window", str(n_sig)])


def main():
    env = blocks.environment()
    params = blocks.model_parameters(env)
    model_args, figure_args = windows("benches/channel_full.sp")

    figures, text = blocks.simulate(
        "channel", "benches/channel_full.sp", env,
        ["code_error_lsb", "d_lsb", "slope_v_per_ms", "levels_ok"],
        extra=["benches/lib/agreement_levels.sp"])
    if figures["levels_ok"] != 1:
        blocks.fail("channel: the levels before the windows or the replica groups' were not read")
    rows = levels_of(text, BEYOND)
    levels = Path(env["SIGNOFF_DIR"]) / "levels.txt"
    levels.write_text("".join("%d %.9g %.9g\n" % (c, r, s) for c, (r, s) in enumerate(rows)))

    model = blocks.run_model(env, "agree", ["+params=%s" % params, "+mode=agree",
                                            "+levels=%s" % levels] + model_args)
    print(blocks.figures_script(["agreement", str(Path(env["SIGNOFF_DIR"]) / "channel" / "run.log"),
                                 str(model)] + figure_args), end="")


if __name__ == "__main__":
    main()
