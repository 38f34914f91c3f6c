.subckt comparator ramp col out az1 az2 vbt vb2 vdd vss
* unit caps 8x8 um (~97 fF), one instance each for its own mismatch
XCR a ramp cap_cmim w=8u l=8u
XCP a col cap_cmim w=8u l=8u
XCB1 b vss cap_cmim w=8u l=8u
XCB2 b vss cap_cmim w=8u l=8u
* lb: stage2's local load gate, which also sets the preamp's limiters;
* vc2: the preamp's cascode gate, also the gate of stage2's cascode
XPRE a b pout az1 vbt lb vc2 vdd vss preamp
XST2 pout out az2 vb2 lb vc2 vdd vss stage2
.ends comparator
