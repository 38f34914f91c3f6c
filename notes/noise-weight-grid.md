# Noise estimate: the reset-minus-signal weight on a coarse grid

Seen: a known-answer case of the noise bench's column estimate (10 kOhm through
a 2 MHz pole, tests/cases/noise_measure_white.sp). input_uv read 8.5 % low
against the closed form, the square root of twice the one-sample variance; the
same chain with a 200 kHz pole read within 1 %.

Cause: the weight 4 sin^2(pi f dt) has a period of 1/dt, 141 kHz, and the .noise
grid (20 points a decade) steps by 12 % of f. Above a few hundred kHz the
trapezoidal sum samples the weight at nearly random phases instead of its mean
of 2, and the bench's spectrum reaches past 5 MHz.

Fix: the estimate takes the weight's mean, 2, above 100 kHz (the grid's step
there is 12 kHz, about a twelfth of a period), and the exact weight below.
noise at tt: input_uv 303.7 to 330.8 uV (limit 400), flicker_share 0.165 to
0.155; one_sample_uv, alpha, tau_ns and the gain do not change.
