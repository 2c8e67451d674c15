* preamp: PMOS-input differential preamplifier with rhigh loads to VSSA. A PMOS pair suits the arrays' low
* common mode (about VDD/4); it also keeps the latch's kickback away from the high-impedance array nodes.
* op - on = A (inp - inn); A is 4.5 at tt, 6.2 at ss 0 C and 2.7 at ff 70 C (target about 6 at tt;
* doc/notes/preamp_gain.md).
* Ports: vssa, tm (tail current in), inp, inn, op, on (outputs; op rises when inp rises)
.subckt preamp vssa tm inp inn op on
* Pair: 40u x 1u, ng=8 = 40 um2 a side: threshold sigma 2.2 mV um / sqrt(40 um2) = 0.35 mV per device, about
* 0.5 mV for the pair. W/L 40 at 1 uA a side keeps it in weak inversion (gm/I near 1/(n Ut)). Body tied to the
* common source: no body effect, more headroom above the 0.2-0.3 V input, and a shared well for both devices.
xmp on inp tm tm sg13_lv_pmos w=40u l=1u ng=8
xmn op inn tm tm sg13_lv_pmos w=40u l=1u ng=8
* Loads: rhigh, 1.4u wide and 167u long, about 175 kOhm at tt and 234 um2 (target at least 200 um2, so that the
* loads' mismatch stays near 0.2 mV at the input). Each carries (I_m + I_t)/2 = 1.75 uA: output common mode 0.30 V
* at tt and 0.40 V, under 0.42 V, at ss 0 C with rhigh at its worst case (the latch's headroom, design review R2).
xrp on vssa vssa rhigh w=1.4u l=167u
xrn op vssa vssa rhigh w=1.4u l=167u
* Output capacitors: MIM, 8u x 8u (about 100 fF) from each output to VSSA, which slow the outputs against the
* latch's kickback. Top plate on the output.
xcp on vssa cap_cmim w=8u l=8u
xcn op vssa cap_cmim w=8u l=8u
.ends preamp
