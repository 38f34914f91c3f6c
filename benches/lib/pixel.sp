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
* FD: 100 fF, far more than a small pixel's few fF, because the sg13_hv
* switches' charge and junction leakage would move a few fF by hundreds of mV
Cfd fd vss 100f
* source follower (W 2u L 0.5u, as in a small pixel) and row select (on)
XSF sfs fd vdd vss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XSEL col vdd sfs vss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* column line: 2 pF (metal line across the array plus the pixels' junctions)
Ccol col vss 2p
.ends pixel
