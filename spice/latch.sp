* latch: PMOS-input strong-arm latch. clkb low = evaluate (tail on), clkb high = reset (outputs and inner
* nodes pulled low). outp rises when the gate of the input device on that side, gp, is lower, i.e. when the
* preamp output on is below op: outp = "INP won".
* Ports: vdda vssa, clkb (VDDA level), gp (= preamp on), gn (= preamp op), outp, outn
.subckt latch vdda vssa clkb gp gn outp outn
* Clocked tail: 2u x 0.13u gives some tens of uA in evaluate, a decision in a few ns at tt and well inside
* 30 ns at ss 0 C (design review R2); off in reset.
xmt ntail clkb vdda vdda sg13_lv_pmos w=2u l=0.13u
* Input pair: 16u x 0.5u, ng=2 = 8 um2, threshold sigma 2.2/sqrt(8) = 0.8 mV, which the preamp's gain divides at the
* input. Body tied to the common source (ntail): the gates sit at 0.3-0.42 V, and without body effect the pair
* still turns on at ss 0 C and 1.08 V (R2).
xm1 d1 gp ntail ntail sg13_lv_pmos w=16u l=0.5u ng=2
xm2 d2 gn ntail ntail sg13_lv_pmos w=16u l=0.5u ng=2
* Cross-coupled PMOS and NMOS: the regeneration. Longer than minimum, so that their mismatch, referred through
* the input pair's gain, stays small against the input pair's.
xm3 outp outn d1 vdda sg13_lv_pmos w=2u l=1u
xm4 outn outp d2 vdda sg13_lv_pmos w=2u l=1u
xm5 outp outn vssa vssa sg13_lv_nmos w=1u l=0.5u
xm6 outn outp vssa vssa sg13_lv_nmos w=1u l=0.5u
* Reset: pull outputs and the pair's drains low while clkb is high, so each evaluation starts from equal nodes.
xr1 outp clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xr2 outn clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xr3 d1 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xr4 d2 clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
.ends latch
