# Bench pixel: the reset gate's charge moved FD by hundreds of mV

Seen: channel_m2 at ss_cold, ss_hot and ff_hot (first run at the corners): at
ss_cold and ss_hot every live column's step read 0.1-1 mV whatever its FD step,
and at ff_hot the steps read 102-172 mV for FD steps of -60 to +6 mV, so every
code clipped at the 128-count window (codes_m2 64.7 LSB at ff_hot). At tt a
pixel with no FD step showed a 36 mV column step.

Cause (a run of the ss_cold deck saving FD and the pixel controls): FD, 3 fF in
the bench pixel, jumped from 2.74 V to 3.38 V (above vdd) each time the reset
gate opened: the hv transmission gate's channel and overlap charge on 3 fF. The
source follower then sat at its top and the reset level read flat; the
transfer gate drove FD to its signal level as an absolute level, so the jump
did not cancel. At the hot corners the switches' junction leakage also moved
the floating FD by tens of mV over the 3.7 us between reset and transfer.

Fix: FD is 100 fF in the bench pixel (benches/lib/pixel.sp). The jump and the
leakage scale down 33 times; the deck's pixel steps are FD steps again
(column steps about 0.84 st plus a few mV): channel_m2 at the four corners
then read a dark pixel's column step as 3.3-5.5 mV and codes_m2 as
0.31-0.73 LSB. A pixel that transfers charge rather than a level
would be closer to a 4T pixel; it is not built.

Side effect: the noise bench includes the bench pixel, and the noise of its
off switches lands on FD; at 100 fF less of it reaches the column. The noise
estimate at tt (input_uv) is 305.8 uV with FD at 100 fF and 319.2 uV with
3 fF, the same circuit otherwise (noise deck at tt, run with each value).
Both are under the 400 uV limit; the figures quoted elsewhere are with 100 fF.
