# d_cosim: the stock Verilator link cannot carry the wide output vector

**Failure.** Building the co-simulated top with ngspice's `vlnggen` script stopped in
the C++ compile: `VL_DATA(W,vout,72,0,3)` passed 5 arguments to a 4-argument macro.

**Cause.** The output vector is 16N + 9 bits (73 at N = 4). Verilator declares a port
above 64 bits as a wide array (`VL_OUTW`, with a word count as a fourth argument),
and the link code that ships with ngspice reads and writes single bits with
`1 << i` on scalar ports only: it neither parses the wide declaration nor could read
a word array (and above 31 bits its `int` shift would be wrong for 33-64 bit ports
too). `vlnggen` also names its output after a `.v` source, and the sources are `.sv`.

**Fix.** The project's own link, `cosim/channel_shim.cpp`, reads and writes every
bit through one pair of helpers for scalar and `VlWide` ports, with the vector widths
(N + 17 and 16N + 9) given by the Makefile. The Makefile builds each object with
Verilator directly (`--cc --exe --build -LDFLAGS -shared -o channel_logic_nN.so`),
one compile job per object, no host-specific code generation flags. The demonstration
deck reads all 64 result bits of four columns back correctly (res = 109, 0, 161, -60).
