* pier-slope: ramp generator (shared, one per 256 columns)
*
* A cascoded PMOS current source, mirrored from the bias lines vbp/vbpc, charges
* a cap_cmim integrator; an NMOS switch (ramp_rst high = reset) holds the ramp
* line at vrst between ramps. The source is never switched off: during reset its
* current flows through the switch into vrst, so no start-up transient reaches
* the ramp when the switch opens.
*
* Sizing (typical corner):
*   slope S = 1 LSB per clock = 0.977 mV x 120 MHz = 117.2 V/ms
*   I  = 60 PMOS units (W=4u L=2u, 1 uA each on vbp)   -> about 65 uA as mirrored
*        (the bias line and this mirror do not hold equal drain voltages, so
*        the copy is not 1:1: a fixed gain, not a nonlinearity)
*   C  = I / S = about 553 pF: integrator 537 pF + one live column and the
*        inputs of 255 more (about 14 pF) + Metal3 line (about 1 pF) + junctions
*   Why so large: each column's load on the ramp moves between a summing
*        node far below its trip (a bright pixel before the ramp reaches it)
*        and one near or past it: 4.4 fF with the first preamp, 1.6 fF with the
*        present one (notes/preamp-a-triode.md). With a 184 pF ramp and the
*        first preamp, 255 such columns moved the slope by 0.5-0.6% (ramp bench
*        with replicas: INL 0.71-1.11 mV, current change 0.50-0.61%, both past
*        their limits); three times the charge per volt cuts that to a third,
*        and with the present preamp 255 trips mid-span move the span top by
*        0.16-0.35 LSB (bench ramp, four corners).
*   INL from a current that changes linearly over the span is (dI/I) x 1.0 V / 8,
*   so the 0.5 mV limit is the 0.4% current limit; the cascode keeps dI/I far below.
*
* vrst specification (the reference input; not part of this block)
*   Level            1.20 V nominal (span top = vrst + 32 LSB + 1.0 V <= 2.3 V
*                    needs vrst <= 1.268 V including the drop below).
*   Current          sinks the ramp current continuously on average (about
*                    65 uA, 75 uA allowed), plus the reset dump: up to 840 pC
*                    in a few tens of ns after a full n_sig ramp.
*   Decoupling       external ceramic capacitor of at least 10 uF effective at
*                    1.2 V, at the vrst pad, to the analog ground pad (ESR <= 0.1 ohm).
*                    The source runs on through every reset, so the charge a
*                    ramp takes from the pad's current while it runs (the pad
*                    sags by I t / Cd, 79 uV for a full ramp) is what its reset
*                    dump returns: the pad is back at each release whatever the
*                    ramp heights. For any source impedance the deviation stays
*                    below I t / Cd: 86 uV (0.09 LSB) at 75 uA and 10 uF.
*   Source impedance the reference behind the capacitor: <= 100 ohm at DC (its
*                    drop, <= 7.5 mV at 75 uA, is a fixed offset of vrst); no
*                    bandwidth is required of it (any buffer or filtered divider).
*   Path             pad to the reset switch: bond wire and on-chip metal
*                    <= 2 ohm and <= 3 nH in total, so that switch plus path
*                    stay within the 130 ohm reset path.
*   On-chip          no cap_cmim on vrst is needed (the external capacitor is
*                    the reservoir; the path is overdamped by the switch).
*
* Junction areas: W x 0.4 um drain/source stripes, perimeter 2(W + 0.4 um).
* Wire load: the ramp line crosses 256 columns (about 5 mm of Metal3): about
* 1 pF, modelled as a plain capacitor; its few ohms with the 14 pF of column
* load delay the far end by about 0.1 ns (0.01 mV), so no resistor is modelled.
.subckt ramp ramp vrst ramp_rst vbp vbpc vdd vss
* current source: 60 PMOS units on vbp (the bias convention's unit, W=4u L=2u
* per uA); about 65 uA as mirrored at tt, into the integrator below, gives
* the 117.2 V/ms slope
XMP1 nc vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=60 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* cascode: 60 units on vbpc; keeps the source's Vds near 0.3 V whatever the ramp
* level, which raises the output resistance by gm x ro: with a linear load
* (the first cut's bench) the current changed by 0.01% over the span; with
* the columns' load the slope changes by 0.08-0.10% (bench ramp), which is
* the load, not the source; the source's Vds sits at 0.23-0.29 V
XMP2 ramp vbpc nc vdd sg13_hv_pmos w=4u l=2u ng=1 m=60 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* integrator: 143 x (50 um x 50 um) cap_cmim = 537 pF, set so that I / C_total
* gives 117.2 V/ms at tt; it dominates the column and line load (38 times),
* so the columns' changing load moves the ramp little (see 'Why so large')
XC1 ramp vss cap_cmim w=50u l=50u m=143
* reset switch: W/L = 180/0.45 (minimum L, a switch, not an analog path),
* three times the first cut's 60/0.45, which measured 46 ohm at ss_cold and
* 69 ohm at ss_hot: the reset path measures 17-26 ohm and the time constant
* 8.7-15.8 ns over the corners (bench ramp), so the ramp settles from its
* top to 0.1 LSB in 87-172 ns of the 267 ns (32 clocks); drain junction
* 72 fF, 0.01% of the ramp's C
XMN1 ramp ramp_rst vrst vss sg13_hv_nmos w=180u l=0.45u ng=18 as=72p ad=72p ps=360.8u pd=360.8u
* bias line decoupling: the 60x mirror copies the vbp diode's noise to every
* column at once (row noise); 2 pF to vdd (36 um x 36 um) band-limits it to a
* few MHz and holds the gates to the sources' own supply
XCd1 vdd vbp cap_cmim w=36u l=36u
XCd2 vdd vbpc cap_cmim w=36u l=36u
* estimated wire load of the ramp line (5 mm of Metal3 across 256 columns)
Cw_ramp ramp vss 1p
.ends ramp
