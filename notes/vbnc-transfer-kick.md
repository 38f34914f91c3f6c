# Agreement at ss_hot: the vbnc line's slow recovery from the pixel transfer

Seen: with the model given each live column's level before its windows (review
item P2), the agreement bench at 3255384 read agreement_fraction 0.3735 / 0.268 /
0.6106 / 0.4728 LSB at tt / ss_cold / ss_hot / ff_hot (project row, max 0.5): the
model's signal crossings came 0.16-0.56 count early, worst in column 2.

Cause: a copy of channel_full at ss_hot writing the column lines and bias lines
(build/exp, outside CI) showed vbnc 18.9 mV below its settled 1.0647 V when the
signal window opened and recovering through the window. The pixel transfer steps
every column line at once, and the 256 column sinks' cascodes kick the shared vbnc
line through their Cgd. Its diode (W/L 0.5/4 at 1 uA) and about 8 pF of line and
gates gave a time constant near 1 us, so the line was still moving 180 clocks after
the transfer, and with it each sink's current and each column line, by 0.08 to 0.34
mV at the crossings against the level before the window. With vbn and vbnc held
by 1 uF the column lines sat 92-118 uV above their level before the window at every
crossing (the ramp's pull through Cp, the same in the reset windows, which cancels);
with vbt and vb2 held nothing changed.

| ss_hot, channel_full copy | vbnc before the signal window | column line at the crossing less before, columns 1-4 |
|---|---|---|
| as built at 3255384 | 1.04586 V (settled 1.06471 V) | -85 / -343 / -207 / -148 uV |
| vbn and vbnc held by 1 uF | 1.06471 V | +95 / +92 / +101 / +118 uV |
| vbt and vb2 held by 1 uF | 1.04586 V | -85 / -343 / -207 / -148 uV |
| vbnc at 16 uA (fix) | 1.06047 V, within 5 uV through the window | +99 / +108 / +118 / +134 uV |

Fix: the vbnc generator in ip/bias.sp runs 16 units' current (XMP2 m=16) into a
diode 16 times as wide (W/L 8/4), so its Vgs is unchanged and the line settles
within the transfer's 180 clocks. It costs 15 uA of the shared bias, 0.19 uW a
column. Agreement after the fix (`signoff sim signoff/pier_slope.toml agreement
--corner C` on the working tree of 3255384 with the fix): agreement_fraction
0.0924 LSB at ss_hot (column 4) and 0.0766 LSB at ff_hot, agreement 0 LSB at both;
colsink at tt unchanged (current_change_pct 0.167 %, margin 0.361 V).
