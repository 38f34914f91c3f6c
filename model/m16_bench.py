#!/usr/bin/env python3
import sys
from pathlib import Path

import blocks
from agreement_bench import levels_of, windows


def main():
    if len(sys.argv) != 2:
        blocks.fail("usage: m16_bench.py RUN_LOG (the transistor row's log, from the project root)")
    env = blocks.environment()
    log = blocks.ROOT / sys.argv[1]
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        blocks.fail("%s: %s" % (log, error.strerror))
    figures = blocks.figures_of(text)
    for name in ("windows", "code_error_lsb", "levels_ok"):
        if name not in figures:
            blocks.fail("%s: no figure %s" % (log, name))
    if figures["code_error_lsb"] >= 9999 or figures["levels_ok"] != 1:
        blocks.fail("%s: the row measurement or the levels failed" % log)
    samples = int(figures["windows"]) // 2

    params = blocks.model_parameters(env)
    model_args, figure_args = windows("benches/channel_m16.sp")
    levels = Path(env["SIGNOFF_DIR"]) / "levels.txt"
    levels.write_text("".join("%d %.9g %.9g\n" % (c, r, s) for c, (r, s) in enumerate(levels_of(text))))
    model = blocks.run_model(env, "agree", ["+params=%s" % params, "+mode=agree",
                                            "+levels=%s" % levels,
                                            "+m_log2=%d" % (samples.bit_length() - 1)] + model_args)
    print(blocks.figures_script(["agreement", str(log), str(model), "--samples", str(samples)]
                                + figure_args), end="")
    print(blocks.figures_script(["windows", str(log), "--samples", str(samples)]), end="")


if __name__ == "__main__":
    main()
