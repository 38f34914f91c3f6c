# Back-to-back rows: the next row's m_log2 and n_sig must be set during the row

**Failure.** The first self-check run failed one row (4 of 16 windows seen, wrong
results) where start was held high for back-to-back rows.

**Cause.** A bench fault, and an interface fact worth stating: with start high, the
sequencer takes the next row at the clock after done rises, with the m_log2 and
n_sig present at that edge. The bench changed m_log2 only after done, one clock
late, so the second row ran with the first row's M.

**Fix.** The bench now sets the next row's m_log2 and n_sig as soon as the current
row has started; the sequencer captures both at start, so changing them during a row
is safe, and the bench shows it (rows at M = 2 then 8 then m_log2 = 6 with start
held). The logic datasheet's sequencer section and a comment at the capture in
the sequencer state the rule.
