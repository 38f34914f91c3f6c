# model_dnl read the sweep's step, not the DNL

Seen: model_dnl read 0.0617 to 0.0620 LSB at every corner in the clean-clone CI
run at ab68104, whatever the corner's ramp (review item P3).

Cause: the model bench found DNL by code density, 16 levels per count over the
swing. A code then collects 16 or 17 levels by where its edges fall between the
levels, so every code's DNL is 0 or +-1/16 of an LSB off its true width, and the
worst code reads 1/16 LSB (0.0625) less the spread of the mean. The model's own
DNL is far below that step.

Fix: the model bench bisects every code transition of the swing on the column
step, 256 at a time, until each bracket is at most 1/2000 of the mean code width,
and model/figures.py takes DNL and INL from the transition levels (endpoint line)
and prints the widest bracket as transition_resolution_lsb (a project row holds it
within 0.001 LSB). The model bench at tt (`signoff sim signoff/pier_slope.toml
model --corner tt` at ea6869e) then read dnl_lsb 0.0032 (code 1012), inl_lsb 0.2129
(transition 504) and transition_resolution_lsb 0.000488. The other corners were
not run with it.
