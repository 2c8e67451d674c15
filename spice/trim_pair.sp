*------------------------------------------------------------------------------
* trim_pair.sp  trim pair on the first-stage outputs
*------------------------------------------------------------------------------
* raising vtrim takes current from on, as raising inp does, so the correction adds to inp - inn
.subckt trim_pair ttrim vtrim vmid op on
xmt on vtrim ttrim ttrim sg13_lv_pmos w=32u l=2u ng=4   $ 64 um2: 0.28 mV sigma a device, 0.3 mV at the input after I_t / I_m
xmm op vmid  ttrim ttrim sg13_lv_pmos w=32u l=2u ng=4   $ W/L 16 keeps it near the main pair's inversion level
.ends trim_pair
