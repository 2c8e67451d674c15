* lvl_shift: VDDD to VDDA level shifter. The input is buffered on VDDD by two inverters (the pin sees one
* inverter's gates, and the block makes its own complement), whose outputs drive only NMOS gates on VDDA, so
* no VDDA PMOS ever sees a VDDD-level high (design review R7). A cross-coupled PMOS pair over two NMOS
* pull-downs restores the VDDA level; an inverter on VDDA on each side drives the outputs.
* out follows in at VDDA level, outb is its complement. Works with either supply the higher (1.08 to 1.32 V).
* Sizes are set by off-current at ff 1.32 V 70 C (target under 1 nA from VDDA in each static state): in the
* kit's sg13_lv NMOS a longer channel leaks more (reverse short-channel effect: 0.29 nA at 0.15/0.13,
* 3.3 nA at 0.15/0.5, 3.7 nA at 0.15/1), so the NMOS stay at minimum L and the stacks cut their leakage;
* the PMOS leak less with L (0.40 nA at 0.15/0.13, 0.03 nA at 0.15/1) and get long channels.
* Ports: vddd  logic supply (input inverters)
*        vdda  analog supply (latch and output inverters)
*        vss   common ground
*        in    input, VDDD level
*        out   = in, VDDA level
*        outb  = not in, VDDA level
.subckt lvl_shift vddd vdda vss in out outb
* Input inverters on VDDD. Minimum NMOS; PMOS 0.15/0.25 halves the off-current of a minimum PMOS. They drive
* one 0.3u NMOS gate each (about 1 fF), so they are fast at any size.
xn1 inb in vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1 inb in vddd vddd sg13_lv_pmos w=0.15u l=0.25u
xn2 ind inb vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 ind inb vddd vddd sg13_lv_pmos w=0.15u l=0.25u
* Pull-downs: 0.3/0.13 leaks no more than 0.15/0.13 (0.30 nA; narrow-width effect) and drives twice as
* hard; at VGS = 1.08 V (VDDD low) they overpower the 0.15/1 PMOS at VSG = 1.32 V (VDDA high) many times over.
* ind high pulls nb (the complement side) low; inb high pulls na low.
xna na inb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb nb ind vss vss sg13_lv_nmos w=0.3u l=0.13u
* Cross-coupled PMOS: 0.15/1, weak so the pull-downs win at ss 0 C, and 0.03 nA off at ff 70 C.
xpa na nb vdda vdda sg13_lv_pmos w=0.15u l=1u
xpb nb na vdda vdda sg13_lv_pmos w=0.15u l=1u
* Output inverters on VDDA, also the only load on na and nb, so the latch flips at the same speed whatever
* the outputs drive. NMOS: a stack of two 0.3/0.13 (0.08 nA off against 0.30 nA for one). PMOS: 0.3/0.35
* (0.12 nA off). A few ns into 20 fF (a DAC control line) and well under 20 ns into 200 fF (the sleep line
* to the array headers) at ss 1.08 V 0 C.
xon1 out nb xo vss sg13_lv_nmos w=0.3u l=0.13u
xon2 xo nb vss vss sg13_lv_nmos w=0.3u l=0.13u
xop out nb vdda vdda sg13_lv_pmos w=0.3u l=0.35u
xobn1 outb na xob vss sg13_lv_nmos w=0.3u l=0.13u
xobn2 xob na vss vss sg13_lv_nmos w=0.3u l=0.13u
xobp outb na vdda vdda sg13_lv_pmos w=0.3u l=0.35u
* wire load estimate: short internal nets
cw1 inb vss 1f
cw2 ind vss 1f
cw3 na vss 1f
cw4 nb vss 1f
.ends lvl_shift
