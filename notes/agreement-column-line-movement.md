# Agreement: the column lines move within a window

Seen: the agreement bench at tt, ss_cold and ff_hot (signoff sim, one run each)
put the model's reset crossings within 0.003-0.039 count of the transistors', but
its signal crossings up to 0.24 count off, with one pattern at every corner: column
1 (a step of -17 mV, crossing about 15 counts into its window) late by 0.13-0.15
count, column 2 (crossing near count 350) early by 0.14-0.24, column 3 (near 690)
within 0.15, column 4 (near 1030) late by 0.01-0.22. fraction_diff_lsb read 0.18 /
0.21 / 0.20.

Cause: a waveform run of channel_full at tt (the same deck with the four live
column lines written out) shows every live column line moving by the same amount
within the signal window whatever its level: +100 to +130 uV against its window
mean in the first 15 counts, -80 to -90 uV from count 100 to 350, while the replica
groups trip, then +25 uV near count 690 and +55 to +60 uV from count 1000 on. The
model is given each column's mean over the window (the row measurement's colr_v and
cols_v), so a crossing sees the column about 0.1 mV off: +0.11 mV at column 1's
crossing and -0.09 mV at column 2's, the signs and sizes of the differences above.
The movement is the same in every live column and dips while the replica groups
trip, so it comes from the other columns (the cmp_kick bench measures their kick
through the shared bias lines), not from the model's ramp or comparator.

Codes: at ss_cold every code differs by one (-20 / -19 in column 1, the others
alike). The transistors' reset crossings land 0.9785 of a count into their window,
and the channel's counter takes an edge that close to a clock edge as falling in
the next count (review item C3 found its boundary 0.022-0.049 count before the
clock edge, as measured at the level shifter's output), where the model's counter
samples its edges exactly at the clock edge. The reset sample then counts one more
on the transistors than on the model, in every column.

Then: the clean-clone CI run at 8b09dc3 read fraction_diff_lsb 0.178 / 0.213 /
0.421 / 0.197 (tt / ss_cold / ss_hot / ff_hot); at ss_hot column 1's signal
crossing was 0.47 count late on the model, the same movement at its largest.

Fix: the agreement's level read (benches/lib/agreement_levels.sp) gives the model
each live column's mean over the 8 counts before each of its ls_down output edges,
where it was given the window means; the replica groups keep their window means.
The agreement bench at ss_hot (signoff sim, one run) then read fraction_diff_lsb
0.120 (column 4), code_diff_lsb 0, column 1's signal crossing 0.151 count late
and every reset crossing 0.046 count late. The other corners' figures are those of
the README's results table.
