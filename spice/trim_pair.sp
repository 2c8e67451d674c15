* trim_pair: a PMOS pair on the preamplifier's outputs, with its own tail, that adds the trim correction.
* The correction referred to the input is K = (I_t/I_m) 2 n Ut tanh((vtrim - vmid)/(2 n Ut)): raising vtrim
* takes current from on, as raising inp does, so K adds to V(INP) - V(INN) and rises with the code.
* Ports: ttrim (trim tail in), vtrim, vmid (from trim_dac), op, on (the preamplifier's outputs)
.subckt trim_pair ttrim vtrim vmid op on
* 8u x 0.5u, ng=2 (W/L 16): the trim pair carries 0.75 of the main pair's current, so W/L 16 against the main
* pair's 20 puts both at the same inversion level and so at the same gm/I, which the span law assumes. A first
* cut at 4u x 1u (W/L 4) ran in moderate inversion: a code moved the input 0.9 mV, not 1.2, and the span fell
* to 24 mV at ss 1.08 V 0 C (doc/notes/trim_dac.md). 4 um2 keeps its own mismatch (about 1.1 mV, scaled by
* I_t/I_m as the pair shares the loads) a part of the raw offset that the trim removes. Body on the common
* source, as in the main pair.
xmt on vtrim ttrim ttrim sg13_lv_pmos w=8u l=0.5u ng=2
xmm op vmid ttrim ttrim sg13_lv_pmos w=8u l=0.5u ng=2
.ends trim_pair
