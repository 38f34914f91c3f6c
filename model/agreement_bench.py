#!/usr/bin/env python3
import re
from pathlib import Path

import blocks

LIVE = 4
GROUPS = [32] * 7 + [32 - LIVE]
COLUMN = re.compile(r"^column (\d+): .* colr_v = (\S+) cols_v = (\S+)$")
CROSSING = re.compile(r"^crossing (\d+): reset_uv = (\S+) signal_uv = (\S+)$")
REPLICA = re.compile(r"^replica (\d+): colr_v = (\S+) cols_v = (\S+)$")


def levels_of(text):
    """Each live column at its crossings (window mean plus its offset there),
    then each replica group's window means, one row per column of the model."""
    live, at_crossing, groups = {}, {}, {}
    for line in text.splitlines():
        for pattern, table in ((COLUMN, live), (CROSSING, at_crossing), (REPLICA, groups)):
            match = pattern.match(line.strip())
            if match:
                try:
                    table[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
                except ValueError:
                    blocks.fail("unread level line: %s" % line)
    for name, table in (("live columns", live), ("crossings", at_crossing)):
        if sorted(table) != list(range(1, LIVE + 1)):
            blocks.fail("the transistor run gives %s %s" % (name, sorted(table)))
    if sorted(groups) != list(range(1, len(GROUPS) + 1)):
        blocks.fail("the transistor run gives replica groups %s" % sorted(groups))
    rows = [(live[n][0] + at_crossing[n][0] * 1e-6, live[n][1] + at_crossing[n][1] * 1e-6)
            for n in range(1, LIVE + 1)]
    for group, size in enumerate(GROUPS, 1):
        rows += [groups[group]] * size
    return rows


def main():
    env = blocks.environment()
    params = blocks.model_parameters(env)

    figures, text = blocks.simulate(
        "channel", "benches/channel_full.sp", env,
        ["code_error_lsb", "d_lsb", "slope_v_per_ms", "levels_ok"],
        extra=["benches/lib/agreement_levels.sp"])
    if figures["levels_ok"] != 1:
        blocks.fail("channel: the levels at the crossings or the replica groups' were not read")
    rows = levels_of(text)
    levels = Path(env["SIGNOFF_DIR"]) / "levels.txt"
    levels.write_text("".join("%d %.9g %.9g\n" % (c, r, s) for c, (r, s) in enumerate(rows)))

    model = blocks.run_model(env, "agree", ["+params=%s" % params, "+mode=agree",
                                            "+levels=%s" % levels])
    print(blocks.figures_script(["agreement", str(Path(env["SIGNOFF_DIR"]) / "channel" / "run.log"),
                                 str(model)]), end="")


if __name__ == "__main__":
    main()
