# Bench pixel: FD reset from one 20 kohm shared by 256 FDs

**Failure.** A row read after a brighter row started with FD about 8 mV below
its reset level (review item L9), so the second row's column steps read low.

**Cause.** The row shell fed every pixel's reset level, live and replica, from
one source behind 20 kohm. With 256 FDs of 100 fF on it the reset settled with
a time constant of 0.5 us, as long as the 60-clock pix_rst.

**Fix.** Every FD resets from a stiff level (Vfdrst, no resistance), as a 4T
pixel resets from its supply; the signal levels keep their 20 kohm each
(benches/lib/gen_row.py, `make rows`).

**Side effect.** The reset gate's charge at turn-off now partly returns to the
stiff level, while the transfer gate's still lands on FD. At tt FD sits at
2.784 V after reset and 50 mV above its signal level after transfer, so a dark
pixel's column step reads -15.0 mV where it read +3.8 mV. The codes follow the
column. channel_m2 at tt (schematic, logic live, 4 min 17 s): codes -16, -2,
11 and 25 for steps -15.01, -1.75, 11.51 and 24.78 mV, code_error_lsb 0.74
(0.42 before), d_lsb 33.0 (33.2). At ss_cold (5 min 47 s): steps -15.4 to
22.2 mV, code_error_lsb 0.67 (0.73), d_lsb 31.8 (32.2). channel_full at tt
(7 min 43 s): steps -16.5, 311.7, 641.6 and 978.3 mV, code_error_lsb 0.81
(0.72), analog_power_uw 75.4 (79.0). ss_hot and ff_hot were not run.

## Two rows back to back

`make rows-back-to-back` runs benches/channel_rows.sp (outside CI, through
benches/recorded.toml) at tt, M = 2, n_sig = 128: a first row with every FD
step at 45 mV, then a second row at channel_m2's levels, start held high.
One run, schematic, logic live, about 10 minutes.

| figure | first row | second row |
|---|---|---|
| FD 20 ns after pixel reset (every live column) | 2.78437 V | 2.78432 V |
| FD just before the second reset | | 2.7552 V |
| column steps (mV) | 24.75 (all four) | -15.05, -1.80, 11.47, 24.74 |
| codes | 25, 25, 25, 25 | -16, -2, 11, 25 |
| code_error_lsb | 0.24 | 0.69 |

The second row's FD starts from its reset level: it moved 0.047 mV from the
first row's (fd_reset_shift_mv), and each column's reset level by -0.04 mV.
Its column steps are within 0.05 mV of channel_m2's single row, and its codes
are equal. The case was not rerun on the old shell.

The make rows-back-to-back run above was made with the deck at reltol 1e-3. The
deck now runs at the sign-off's reltol (1e-4), as channel_m2 does; it has not been
rerun since.
