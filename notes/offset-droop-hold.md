# Offset bench: the droop hold in the tripped state

The offset bench measures the droop over a 93 us hold past a full-height ramp,
with the ramp held at its top. Out is then high and A about 0.58 V above its
trip. A hold at vrst gave less droop, so the tripped state is the worse one for
the switches' leakage, and the bench holds there.
