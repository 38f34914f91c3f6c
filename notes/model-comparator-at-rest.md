# Channel model: a column above its reset level, and noise past a window

Seen: the first logic_bench on model/channel_model.sv gave 302 passed, 18 failed.
Every failure was the model's, none the logic's.

- A column whose level rises above its reset level by more than the trip reference
  counted 1 in its first signal window instead of the whole window (M = 2, n_sig
  128: 61 against 188). The model raised such a comparator only inside a window, at
  the first falling clock edge, so cmp was low at the window's opening edge and the
  counter armed.
- With noise on, a pixel beyond full scale spoiled its column's later rows (M = 16,
  n_sig 128, 1.1 V below reset: 1512, then 0 and 0). Its 1/f processes were read at
  the time the ramp would have reached it, past the window and past the next row's
  auto-zero, so the next read stepped back in time, rho exceeded 1 and the state
  became NaN.

Fix: at rest (no window, auto-zero released, the comparator recovered from the last
ramp) the model's comparator reads the column against its trip level, so such a
column is high from pix_tx on. The 1/f processes never step back in time. logic_bench
then gave 320 passed, 0 failed, modes_checked 5 (Icarus).
