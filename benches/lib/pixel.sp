* pier-slope bench: pixel model (bench side, not part of the IP)
* A 4T pinned-photodiode pixel as the column sees it: the floating diffusion
* (FD) is reset to the level on rst_lvl while pix_rst is high, and pulled to the
* level on sig_lvl (reset level less the transferred signal) while pix_tx is
* high; rst_lvl is a stiff level, as a 4T pixel's reset supply, and sig_lvl
* comes through the bench's source resistance (in the deck); each reaches FD
* through a kit switch, so FD moves with real edges. An sg13_hv source
* follower and a select transistor drive the column line, whose 2 pF is here.
* pix_rst and pix_tx arrive from the sequencer through ls_up (0..vdd).
.subckt pixel col rst_lvl sig_lvl pix_rst pix_tx vdd vss
* complements for the transmission gates (bench inverters on vdd)
XIrP rstb pix_rst vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XIrN rstb pix_rst vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XItP txb pix_tx vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XItN txb pix_tx vss vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
* reset gate: FD <- rst_lvl (about 2.8 V, so a PMOS carries it)
XRN fd pix_rst rst_lvl vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XRP fd rstb rst_lvl vdd sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* transfer gate: FD <- sig_lvl
XTN fd pix_tx sig_lvl vss sg13_hv_nmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XTP fd txb sig_lvl vdd sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* floating diffusion capacitance: 100 fF, far more than a small pixel's few fF,
* because the bench's switches are sg13_hv devices: with 3 fF the reset gate's
* charge, when it opened, moved FD by +0.64 V at ss_cold (above vdd) and their
* junction leakage moved it by tens of mV over a row at the hot corners, so a
* dark pixel showed column steps from 0 to 100 mV depending on the corner
* (notes/pixel-model-fd.md); at 100 fF a dark pixel's column step read
* 3.3-5.5 mV over the four corners (channel_m2, column 1)
Cfd fd vss 100f
* source follower (W 2u L 0.5u, as in a small pixel) and row select (on)
XSF sfs fd vdd vss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSEL col vdd sfs vss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* column line: 2 pF (metal line across the array plus the pixels' junctions)
Ccol col vss 2p
.ends pixel
