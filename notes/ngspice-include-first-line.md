# Included .control fragments: .control on the first line loses the $ words

Seen: `make measure_tests` after the comment headers of the bench fragments
(benches/lib/delay_measure.sp, row_measure.sp, ramp_noise.sp, offset_measure.sp)
were removed, so that each file began with `.control`. 11 of the 14 known-answer
cases failed: the delay measurement found "0 levels listed", the row measurement
read no column levels, and the ramp noise estimate stopped with "Frequency of 0 is
invalid" in its noise analysis. The offset cases passed.

Cause: ngspice's pass that strips end-of-line comments from a file it reads starts
at the file's second line. With `.control` on the first line the pass does not
see it and handles the block as netlist lines, so each word that follows a space
and starts with `$` is cut as a comment (`foreach n $levels`, `foreach c $cols`,
`noise v(rn) $noise_src ...`). The offset measurement has no such word. A small
deck that includes a file of `.control`, `echo C $foo D` and `.endc` prints "C";
with a comment line above `.control` it prints "C bar D".

Fix: each included .control fragment keeps a comment line above `.control` (a
label, and a sentence saying why it stays). The generated read fragments begin
with their generated-by line. All 14 cases pass.
