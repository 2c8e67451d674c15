*------------------------------------------------------------------------------
* out_latch.sp  SR latch holding the decision through reset
*------------------------------------------------------------------------------
* cmp is high when inp won and holds while both inputs are low; slpb low clears it
.subckt out_latch vdda vss slpb inp inn cmp

* input inverters
xin1  sb  inp  xs1  vss  sg13_lv_nmos w=0.15u l=0.13u   $ weak stack puts the threshold above half supply
xin2  xs1 inp  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xip   sb  inp  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xrn1  rb  inn  xr1  vss  sg13_lv_nmos w=0.15u l=0.13u
xrn2  xr1 inn  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xrp   rb  inn  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u

* NAND SR latch, q = nand(sb, qb), qb = nand(rb, q)
xqn1  q   sb   xq1  vss  sg13_lv_nmos w=0.15u l=0.13u   $ stack of three: 0.09 nA in a held state
xqn2  xq1 qb   xq2  vss  sg13_lv_nmos w=0.15u l=0.13u
xqn3  xq2 qb   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xqp1  q   sb   vdda vdda sg13_lv_pmos w=0.15u l=0.5u    $ sets the latch, so sets the speed
xqp2  q   qb   vdda vdda sg13_lv_pmos w=0.15u l=1u      $ only holds; long for low leakage
xbn1  qb  rb   xb1  vss  sg13_lv_nmos w=0.15u l=0.13u
xbn2  xb1 q    xb2  vss  sg13_lv_nmos w=0.15u l=0.13u
xbn3  xb2 slpb vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ sleep takes the place of a second q, keeping the stack of three
xbp1  qb  rb   vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xbp2  qb  q    vdda vdda sg13_lv_pmos w=0.15u l=1u
xbp3  qb  slpb vdda vdda sg13_lv_pmos w=0.15u l=1u      $ holds qb high in sleep

* output buffer
xo1n1 qo  q    xo1  vss  sg13_lv_nmos w=0.15u l=0.13u
xo1n2 xo1 q    vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xo1p  qo  q    vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xo2n1 cmp qo   xo2  vss  sg13_lv_nmos w=0.15u l=0.13u
xo2n2 xo2 qo   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xo2p  cmp qo   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u    $ 1.3-2.3 ns into 15 fF over the corners

* wire load estimate
cw1   sb  vss 1f
cw2   rb  vss 1f
cw3   q   vss 1f
cw4   qb  vss 1f
cw5   qo  vss 1f
.ends out_latch
