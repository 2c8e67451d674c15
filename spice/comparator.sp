*------------------------------------------------------------------------------
* comparator.sp  tail, preamplifier, trim pair and latches
*------------------------------------------------------------------------------
* cmp is high when V(inp) - V(inn) + Vos + K(code) > 0
.subckt comparator vdda vssa pbias slpb inp inn vtrim vmid clkb cmp
xtail vdda pbias tm ttrim tm2 tm3 tail
xpre  vssa tm tm2 tm3 inp inn o1p o1n op on preamp
xtrim ttrim vtrim vmid o1p o1n trim_pair
xlat  vdda vssa clkb on op outp outn latch
xout  vdda vssa slpb outp outn cmp out_latch

* wire load estimate
cwop  op    vssa 3f
cwon  on    vssa 3f
cwo1p o1p   vssa 3f
cwo1n o1n   vssa 3f
cwtm  tm    vssa 2f
cwtm2 tm2   vssa 2f
cwtm3 tm3   vssa 2f
cwtt  ttrim vssa 2f
.ends comparator
