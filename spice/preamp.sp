*------------------------------------------------------------------------------
* preamp.sp  three-stage PMOS preamplifier with rhigh loads
*------------------------------------------------------------------------------
* op - on rises with inp - inn; the trim pair joins at the first stage's outputs (o1p, o1n)
.subckt preamp vssa tm tm2 tm3 inp inn o1p o1n op on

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
xm2n  o2n  o1p  tm2  tm2   sg13_lv_pmos w=40u l=1u ng=8   $ same device as the first stage; its offset is divided by the first gain
xm2p  o2p  o1n  tm2  tm2   sg13_lv_pmos w=40u l=1u ng=8
xr2na o2n  mn   vssa rhigh w=1u l=150u                   $ two 150 um halves, 440 kOhm: output common mode near 0.22 V, gain about 6
xr2nb mn   vssa vssa rhigh w=1u l=150u
xr2pa o2p  mp   vssa rhigh w=1u l=150u
xr2pb mp   vssa vssa rhigh w=1u l=150u

* third stage
* Behind two stages the latch's share was 0.14 to 0.17 mV sigma a die, its weights doubling from 27 C to
* 70 C (design review E1); a third gain of about 6 divides it again, for 1 uA more (doc/notes/latch_drift.md).
xm3n  on   o2p  tm3  tm3   sg13_lv_pmos w=40u l=1u ng=8   $ as the second stage: same operating point, gain about 6
xm3p  op   o2n  tm3  tm3   sg13_lv_pmos w=40u l=1u ng=8
xr3na on   m3n  vssa rhigh w=1u l=150u                   $ as the second stage's loads: latch input common mode unchanged
xr3nb m3n  vssa vssa rhigh w=1u l=150u
xr3pa op   m3p  vssa rhigh w=1u l=150u
xr3pb m3p  vssa vssa rhigh w=1u l=150u
.ends preamp
