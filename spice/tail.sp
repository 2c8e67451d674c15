* tail: the PMOS mirror outputs from PBIAS, made of repeated unit devices (2u x 2u, 0.25 uA each, the same
* unit as the bias diode's four), so each ratio is a count of units.
* Ports: vdda, pbias (gate line), tm (main tail, to the preamplifier's pair), ttrim (trim tail, to trim_pair)
.subckt tail vdda pbias tm ttrim
* Main tail I_m: 8 units = 2 uA, 1 uA a side for the preamplifier's pair: with its 175 kOhm loads the gain is
* 4.5 at tt (target about 6; doc/notes/preamp_gain.md), and the tail stays within the 3 uA of the supply budget
* with the trim tail.
xm0 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm1 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm2 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm3 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm4 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm5 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm6 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm7 tm pbias vdda vdda sg13_lv_pmos w=2u l=2u
* Trim tail I_t: 6 units = 1.5 uA, I_t/I_m = 0.75: the trim span grows with I_t/I_m for a given central step
* (span = (I_t/I_m) 2 n Ut tanh(V_t/(2 n Ut))); 0.75 leaves margin over 25 mV at ss 0 C, where n Ut is
* smallest, at a central step near 1.2 mV.
xt0 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt1 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt2 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt3 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt4 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt5 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
.ends tail
