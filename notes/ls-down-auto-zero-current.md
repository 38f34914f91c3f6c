# ls_down drew current in every auto-zero

While az2 holds stage2 in auto-zero, stage2's output sits at its own Vgs
(0.73-0.83 V over the corners). That level lies inside the conduction range of
ls_down's first inverter, which then drew 6.8-8.8 uA from vdd for the whole
auto-zero, although the block was described as having no static current.

Cause: the first inverter's input has no defined logic level during auto-zero.
Fix: a PMOS header driven by az2 cuts the first inverter off while az2 is high,
and a minimum NMOS on the same gate holds the header's drain low so that node
does not float (the level_shift bench's operating point failed with it floating).
ls_down's output reads high during auto-zero, which the counter ignores because
its window is closed. cmp_load at tt afterwards: ls_down's vdd current in
auto-zero 6.8e-8 uA.
