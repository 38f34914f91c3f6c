# Yosys: `read_slang rtl/*.sv; synth -top counter` finds no counter

**Failure.** `synth -top counter` stopped with "Module `counter' not found".

**Cause.** read_slang elaborates the design from its top-level modules only. With
rtl/channel_logic.sv in the file set, channel_logic is the only top, and counter
exists only inside its hierarchy (flattened), never as a module of its own.

**Fix.** Name the top at elaboration: `read_slang --top counter rtl/*.sv; synth -top
counter` (and the same for sequencer). `make synth` does this and runs
`check -assert` on each.
