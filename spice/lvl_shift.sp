*------------------------------------------------------------------------------
* lvl_shift.sp  VDDD to VDDA level shifter
*------------------------------------------------------------------------------
* out follows in at VDDA level, outb is its complement; either supply may be the higher
.subckt lvl_shift vddd vdda vss in out outb

* input inverters on VDDD
xn1   inb in  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xp1   inb in  vddd vddd sg13_lv_pmos w=0.15u l=0.25u   $ half the off current of a minimum PMOS
xn2   ind inb vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xp2   ind inb vddd vddd sg13_lv_pmos w=0.15u l=0.25u

* pull-downs
xna   na  inb vss  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ leaks no more than 0.15u, drives twice as hard
xnb   nb  ind vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* cross-coupled PMOS
xpa   na  nb  vdda vdda sg13_lv_pmos w=0.15u l=1u      $ weak, so the pull-downs win at ss 0 C; 0.03 nA off at ff 70 C
xpb   nb  na  vdda vdda sg13_lv_pmos w=0.15u l=1u

* output inverters on VDDA
xon1  out nb  xo   vss  sg13_lv_nmos w=0.3u  l=0.13u   $ stack of two: 0.08 nA off
xon2  xo  nb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xop   out nb  vdda vdda sg13_lv_pmos w=0.3u  l=0.35u   $ 0.12 nA off
xobn1 outb na xob  vss  sg13_lv_nmos w=0.3u  l=0.13u
xobn2 xob na  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xobp  outb na vdda vdda sg13_lv_pmos w=0.3u  l=0.35u

* wire load estimate
cw1   inb vss 1f
cw2   ind vss 1f
cw3   na  vss 1f
cw4   nb  vss 1f
.ends lvl_shift
