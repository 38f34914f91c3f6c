# d_cosim: a missing shared object only warns

**Failure.** The demonstration deck, started from outside the project root, ran to
the end: every d_cosim output stayed low, every res read 0, and the window
measurements failed, with only "d_cosim failed to load simulation binary" among the
messages.

**Cause.** The object path in `.model ... d_cosim simulation="..."` is taken from the
working directory, and a device that cannot load its object is left inert instead of
stopping the run. The measurements then kept no value of their own.

**Fix.** Decks run from the project root (under signoff the path is written from
$ROOT). benches/logic_demo.sp starts every measured time at -1 and counts a wrong or
missing value in demo_errors (11 in this case, 0 when the object loads), and
`make logic_demo` fails unless demo_errors is 0. Channel benches must check likewise that
the logic ran (e.g. the window count) before they print a code.
