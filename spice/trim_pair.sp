* trim_pair: a PMOS pair on the preamplifier's outputs, with its own tail, that adds the trim correction.
* The correction referred to the input is K = (I_t/I_m) 2 n Ut tanh((vtrim - vmid)/(2 n Ut)): raising vtrim
* takes current from on, as raising inp does, so K adds to V(INP) - V(INN) and rises with the code.
* Ports: ttrim (trim tail in), vtrim, vmid (from trim_dac), op, on (the preamplifier's outputs)
.subckt trim_pair ttrim vtrim vmid op on
* 32u x 2u, ng=4 = 64 um2 a side: its own mismatch, scaled by I_t/I_m as the pair shares the loads, stays a small
* part of the raw offset that the trim removes. Body on the common source, as in the main pair.
xmt on vtrim ttrim ttrim sg13_lv_pmos w=32u l=2u ng=4
xmm op vmid ttrim ttrim sg13_lv_pmos w=32u l=2u ng=4
.ends trim_pair
