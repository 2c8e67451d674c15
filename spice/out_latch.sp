* out_latch: holds the strong-arm latch's decision through its reset. The latch's outputs are both low in
* reset; in evaluation the winner rises to VDDA and the loser stays low (it may rise to about 0.6 V for a
* ns or two before it falls). Each output drives one input inverter (the threshold stage); the inverters'
* outputs, sb and rb, are the active-low set and reset of a NAND SR latch, and q drives cmp through an
* inverter pair. cmp = 1 when inp won, 0 when inn won; it holds while both inputs are low.
* Why inverters first, not a NOR latch on the inputs: in reset both inverters sit in the same state (input
* low, output high) whatever was decided last, so the strong-arm's two outputs always see the same load and
* the previous decision cannot skew the next one; and a loser's rise is seen only past the inverter's
* threshold. Even past it the result is right: sb and rb both low sets q and qb both high, and when the
* loser falls back the winner's inverter output, still low, decides. The NAND latch has no ratioed fight (the input
* that sets it also turns off the pull-down it would fight), so it flips at any corner.
* Ports: vdda vss, slpb (VDDA level, low in sleep), inp inn (strong-arm outputs outp outn), cmp (VDDA-level
*        decision, to the controller)
* In sleep (slpb low) qb is forced high, so q and cmp are 0: the latch has a defined state whenever the macro
* sleeps or starts, instead of whatever the supply ramp left. Without it a bench's operating point found the
* latch at its metastable point, q and qb both near mid-supply, drawing 6.9 uA through both NANDs at ff 70 C
* (sleep bench, doc/notes/out_latch_reset.md).
* Sizes are set by off-current at ff 1.32 V 70 C (target under 1 nA from VDDA in a static state, i.e. the
* reset; 0.68-0.70 nA there, hand bench): in the kit's sg13_lv NMOS a longer channel leaks more (reverse
* short-channel effect), so the NMOS stay at minimum L and stacks cut their leakage; the PMOS leak less with L
* and get long channels where speed allows. An on NMOS also leaks through its gate at ff 70 C (about 0.7 nA per
* um2), so the on devices are kept small.
.subckt out_latch vdda vss slpb inp inn cmp
* Input inverters: a stack of two 0.15/0.13 NMOS under one 0.3/0.13 PMOS. The weak stack puts the threshold
* above half the supply, so a loser's rise to 0.6-0.65 V moves sb/rb by 0.15 V or less (hand bench, all
* corners); it adds well under 1 fF of gate to each strong-arm output, and in reset (input low) the stack
* leaks about 0.09 nA at ff 70 C against 0.29 nA for one device.
xin1 sb inp xs1 vss sg13_lv_nmos w=0.15u l=0.13u
xin2 xs1 inp vss vss sg13_lv_nmos w=0.15u l=0.13u
xip sb inp vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xrn1 rb inn xr1 vss sg13_lv_nmos w=0.15u l=0.13u
xrn2 xr1 inn vss vss sg13_lv_nmos w=0.15u l=0.13u
xrp rb inn vdda vdda sg13_lv_pmos w=0.3u l=0.13u
* NAND SR latch, q = nand(sb, qb), qb = nand(rb, q). Pull-down: the input's NMOS over two in series gated by
* the other side's output, all 0.15/0.13: in a held state one NAND has its two feedback devices off, and the
* stack leaks about 0.09 nA at ff 70 C. The other NAND's two PMOS are off: the input's 0.15/0.5 (it sets the
* latch, so it sets the speed) and the feedback's 0.15/1 (it only holds; long for low leakage). Neither
* PMOS fights a pull-down: the input that turns one on turns its series NMOS off.
xqn1 q sb xq1 vss sg13_lv_nmos w=0.15u l=0.13u
xqn2 xq1 qb xq2 vss sg13_lv_nmos w=0.15u l=0.13u
xqn3 xq2 qb vss vss sg13_lv_nmos w=0.15u l=0.13u
xqp1 q sb vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xqp2 q qb vdda vdda sg13_lv_pmos w=0.15u l=1u
xbn1 qb rb xb1 vss sg13_lv_nmos w=0.15u l=0.13u
xbn2 xb1 q xb2 vss sg13_lv_nmos w=0.15u l=0.13u
* sleep: the third device of qb's pull-down takes slpb in place of a second q (still a stack of three, so the
* held-state leakage is as before), and a 0.15/1 PMOS on slpb pulls qb high; off when awake, it leaks like xbp2.
xbn3 xb2 slpb vss vss sg13_lv_nmos w=0.15u l=0.13u
xbp1 qb rb vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xbp2 qb q vdda vdda sg13_lv_pmos w=0.15u l=1u
xbp3 qb slpb vdda vdda sg13_lv_pmos w=0.15u l=1u
* Output buffer: a small inverter (NMOS stack of two 0.15/0.13, PMOS 0.15/0.5), then the driver (NMOS stack of
* two 0.15/0.13, PMOS 0.3/0.5) into the d_cosim bridge input and about 10 fF of wire: 1.3-1.5 ns from the
* winner's half-supply crossing to cmp's at tt, 1.9-2.3 ns at ss 1.08 V 0 C with 15 fF (hand bench), far
* inside the controller's 100 ns evaluate cycle. Each stage's off device is a stack or a long PMOS.
xo1n1 qo q xo1 vss sg13_lv_nmos w=0.15u l=0.13u
xo1n2 xo1 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xo1p qo q vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xo2n1 cmp qo xo2 vss sg13_lv_nmos w=0.15u l=0.13u
xo2n2 xo2 qo vss vss sg13_lv_nmos w=0.15u l=0.13u
xo2p cmp qo vdda vdda sg13_lv_pmos w=0.3u l=0.5u
* wire load estimate: short internal nets
cw1 sb vss 1f
cw2 rb vss 1f
cw3 q vss 1f
cw4 qb vss 1f
cw5 qo vss 1f
.ends out_latch
