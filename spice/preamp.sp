*------------------------------------------------------------------------------
* preamp.sp  two-stage PMOS preamplifier with rhigh loads
*------------------------------------------------------------------------------
* op - on rises with inp - inn; the trim pair joins at the first stage's outputs (o1p, o1n)
.subckt preamp vssa tm tm2 inp inn o1p o1n op on

* first stage
xm1n  o1n  inp  tm   tm    sg13_lv_pmos w=40u l=1u ng=8   $ 40 um2: 0.35 mV sigma a device; W/L 40 holds weak inversion at 1 uA
xm1p  o1p  inn  tm   tm    sg13_lv_pmos w=40u l=1u ng=8
xr1n  o1n  vssa vssa rhigh w=1.4u l=167u                 $ 175 kOhm: output common mode under 0.42 V at ss 0 C
xr1p  o1p  vssa vssa rhigh w=1.4u l=167u
xc1n  o1n  vssa      cap_cmim w=11u l=30u               $ 0.5 pF: holds o1n still when the latch kicks, so the pair passes less to the array nodes
xc1p  o1p  vssa      cap_cmim w=11u l=30u               $ drawn as the mirror image of xc1n

* second stage
* The second stage divides the latch's own offset, and its drift with supply and temperature, by a
* further gain of about 6 (the first stage alone gave the latch 2 to 3 mV at 70 C and 1.32 V).
xm2n  on   o1p  tm2  tm2   sg13_lv_pmos w=40u l=1u ng=8   $ same device as the first stage; its offset is divided by the first gain
xm2p  op   o1n  tm2  tm2   sg13_lv_pmos w=40u l=1u ng=8
xr2na on   mn   vssa rhigh w=1u l=150u                   $ two 150 um halves, 440 kOhm: output common mode near 0.22 V, gain about 6
xr2nb mn   vssa vssa rhigh w=1u l=150u
xr2pa op   mp   vssa rhigh w=1u l=150u
xr2pb mp   vssa vssa rhigh w=1u l=150u
.ends preamp
