# ngspice .control: `>` in a `let` is a redirection

**Failure.** The first demonstration run printed empty results and "RHS ... invalid":
`let u0 = 1*(v(r0_0_a)[last] > vddl/2) + ...` was cut at `>`.

**Cause.** In the control language `>` redirects a command's output to a file, so the
expression ended there (and files named after the rest were attempted).

**Fix.** Use the word operators `gt`, `lt`, `ne` in control-language expressions.
The bit sums and the error count in benches/logic_demo.sp use them.
