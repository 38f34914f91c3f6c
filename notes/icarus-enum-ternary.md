# Icarus: a conditional expression of enum states needs a cast

**Failure.** iverilog -g2012 rejected two lines of the sequencer's next-state logic,
`state_nx = (sample == m_cur) ? S_INV : S_RWIN;`, with "This assignment requires an
explicit cast" (Verilator and Yosys accepted them).

**Cause.** Icarus types the result of `?:` on two enum constants as the base integer
type, and assigning an integer to an enum variable needs a cast in its reading of
the standard.

**Fix.** The two choices are written as if/else, which every tool accepts; no cast
hides a mismatch.
