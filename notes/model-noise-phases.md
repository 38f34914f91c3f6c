# Model bench: read noise hung on the reset crossing's phase

Seen: the model bench's read noise at M = 1, tt, read 0.59 LSB with the first ramp
bench (its trip 33.08 counts into the reset window) and 0.45 LSB once the ramp bench
drove its switches through ls_up (trip at 32.70 counts), with the same noise
parameters. The ratio moved from 0.516 to 0.530 and the range from 70.5 to 72.6 dB.

Cause: the bench spread the dark level over one count, which moves the signal
crossing's phase only. Every column had the same reset crossing, whose phase was
d's fraction of a count, so the reset sample's quantization entered at one phase
(0.08 of a count, near a boundary, against 0.70).

Fix: the 256 columns sit on a 16 x 16 grid: a column's own offset spreads its reset
crossing, and its dark level its signal crossing, across one count; read noise is
the rms over the columns of each column's standard deviation. At tt the same
parameters then give 0.497 LSB at M = 1, ratio 0.529 (two standard errors 0.015)
and 71.8 dB (model run on the parameters of the clean-clone CI run's model bench).
