* trim_pair: a PMOS pair on the preamplifier's outputs, with its own tail, that adds the trim correction.
* The correction referred to the input is K = (I_t/I_m) 2 n Ut tanh((vtrim - vmid)/(2 n Ut)): raising vtrim
* takes current from on, as raising inp does, so K adds to V(INP) - V(INN) and rises with the code.
* Ports: ttrim (trim tail in), vtrim, vmid (from trim_dac), op, on (the preamplifier's outputs)
.subckt trim_pair ttrim vtrim vmid op on
* 4u x 1u: same L as the main pair so both run at the same gm/I in weak inversion (the span law assumes it);
* 4 um2 keeps its own mismatch (about 1.1 mV, scaled by I_t/I_m = 0.75 as the pair shares the loads) a part of
* the raw offset that the trim removes. Body on the common source, as in the main pair.
xmt on vtrim ttrim ttrim sg13_lv_pmos w=4u l=1u
xmm op vmid ttrim ttrim sg13_lv_pmos w=4u l=1u
.ends trim_pair
