.subckt ramp ramp vrst ramp_rst vbp vbpc vdd vss
* current source: 60 PMOS units on vbp, about 65 uA as mirrored at tt (the copy
* is not 1:1, a fixed gain); with the integrator below it gives 117.2 V/ms,
* 1 LSB (0.977 mV) per 120 MHz clock
XMP1 nc vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=60 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascode: 60 units on vbpc; holds the source's Vds at 0.23-0.29 V whatever
* the ramp level, so the current changes far less than the 0.4% that the
* 0.5 mV INL limit allows (INL = dI/I x 1.0 V / 8 for a linear change)
XMP2 ramp vbpc nc vdd sg13_hv_pmos w=4u l=2u ng=1 m=60 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* integrator: 143 x (50 um x 50 um) cap_cmim = 537 pF; with the columns
* (about 14 pF), the line (about 1 pF) and junctions about 553 pF, so
* I / C = 117.2 V/ms at tt. It is 38 times the column and line load, because
* each column's load moves by 1.6 fF between far below its trip and past it,
* so 255 trips mid-span move the span top by 0.26-0.40 LSB (bench ramp).
XC1 ramp vss cap_cmim w=50u l=50u m=143

* reset switch into vrst (decoupled off chip): W/L = 180/0.45, minimum L for a
* switch; reset path 17-26 ohm, time constant 8.7-15.8 ns over the corners, so
* a full ramp settles to 0.1 LSB in 87-172 ns of the 32 clocks (267 ns); drain
* junction 37 fF at zero bias, under 0.01% of the ramp's C
XMN1 ramp ramp_rst vrst vss sg13_hv_nmos w=180u l=0.45u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u

* bias line decoupling, 2 pF to vdd: the 60x mirror copies the vbp diode's
* noise to every column at once (row noise), so band-limit it to a few MHz and
* hold the gates to the sources' own supply
XCd1 vdd vbp cap_cmim w=36u l=36u
XCd2 vdd vbpc cap_cmim w=36u l=36u

* Model the line (5 mm of Metal3 across 256 columns) as 1 pF without a
* resistor: its few ohms with the 14 pF of column load delay the far end by
* about 0.1 ns (0.01 mV).
Cw_ramp ramp vss 1p
.ends ramp
