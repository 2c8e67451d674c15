* comparator (parent, wiring only): tail, preamplifier, trim pair, strong-arm latch and output latch.
* cmp = 1 when V(INP) - V(INN) + Vos + K(code) > 0.
* Ports: vdda vssa, pbias, slpb (low in sleep: clears the output latch), inp inn, vtrim vmid, clkb (VDDA level; low = evaluate), cmp
.subckt comparator vdda vssa pbias slpb inp inn vtrim vmid clkb cmp
xtail vdda pbias tm ttrim tail
xpre vssa tm inp inn op on preamp
xtrim ttrim vtrim vmid op on trim_pair
* the latch's gp side is the preamp output on, which falls when INP rises: outp = INP won
xlat vdda vssa clkb on op outp outn latch
xout vdda vssa slpb outp outn cmp out_latch
* wire load estimate: preamp outputs to the latch, about 20 um each
cwop op vssa 3f
cwon on vssa 3f
* wire load estimate: the tails' short nets
cwtm tm vssa 2f
cwtt ttrim vssa 2f
.ends comparator
