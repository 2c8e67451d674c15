*------------------------------------------------------------------------------
* latch.sp  PMOS-input strong-arm latch
*------------------------------------------------------------------------------
* clkb low evaluates; outp rises when gp is the lower gate
.subckt latch vdda vssa clkb gp gn outp outn

* clocked tail
xmt ntail clkb vdda  vdda  sg13_lv_pmos w=2u   l=0.13u        $ tens of uA in evaluation: a decision in ns at ss 0 C

* input pair
xm1 d1    gp   ntail ntail sg13_lv_pmos w=16u  l=0.5u ng=2    $ 8 um2: 0.78 mV sigma a device before the preamp's gain
xm2 d2    gn   ntail ntail sg13_lv_pmos w=16u  l=0.5u ng=2

* regeneration
* The cross-coupled devices stay short: a longer channel slows them against the input pair and raised
* their offset's weight at the input several times in a sweep of sizes.
xm3 outp  outn d1    vdda  sg13_lv_pmos w=4u   l=0.13u        $ 3.1 mV sigma, weighted about 0.01 at the input
xm4 outn  outp d2    vdda  sg13_lv_pmos w=4u   l=0.13u
xm5 outp  outn vssa  vssa  sg13_lv_nmos w=1u   l=0.13u        $ 11 mV sigma, weighted about 0.005 at the input
xm6 outn  outp vssa  vssa  sg13_lv_nmos w=1u   l=0.13u

* reset
xr1 outp  clkb vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xr2 outn  clkb vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xr3 d1    clkb vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xr4 d2    clkb vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
.ends latch
