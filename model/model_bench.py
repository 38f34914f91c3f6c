#!/usr/bin/env python3
import blocks

NOISE_ROWS = 24
SEED = 1
T = 1 / 120e6


def main():
    env = blocks.environment()
    params = blocks.model_parameters(env)
    slope = float(next(line.split()[1] for line in params.read_text().splitlines()
                       if line.startswith("ramp.slope_v_per_ms ")))
    count_v = slope * 1e3 * T
    n_sig = "+n_sig=%d" % blocks.deck_parameter("benches/channel_full.sp", "n_sig")

    levels = blocks.run_model(env, "transitions", ["+params=%s" % params, "+mode=transitions", n_sig])
    noise = blocks.run_model(env, "noise", ["+params=%s" % params, "+mode=noise", n_sig,
                                            "+rows=%d" % NOISE_ROWS, "+seed=%d" % SEED])
    print(blocks.figures_script(["transitions", str(levels)]), end="")
    print(blocks.figures_script(["noise", str(noise), "--count-v", "%.9g" % count_v]), end="")
    print("count_mv = %.6f" % (count_v * 1e3))


if __name__ == "__main__":
    main()
