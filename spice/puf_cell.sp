*------------------------------------------------------------------------------
* puf_cell.sp  four-diode subthreshold divider and challenge switch
*------------------------------------------------------------------------------
.subckt puf_cell vpwr node sel vss

* divider, tap at the drain of N1
xp2 vpwr n3  n3  vpwr sg13_lv_pmos w=0.4u  l=0.5u    $ 0.2 um2 gate: weak inversion, 41 nA at tt, 1 nA at ss 0 C
xp1 n3   n2  n2  vpwr sg13_lv_pmos w=0.4u  l=0.5u    $ W/L near 1 keeps narrow- and short-channel terms small
xn2 n2   n2  tap vss  sg13_lv_nmos w=0.4u  l=0.5u
xn1 tap  tap vss vss  sg13_lv_nmos w=0.4u  l=0.5u

* challenge switch
xsw tap  sel node vss sg13_lv_nmos w=0.15u l=0.13u   $ tens of kOhm on against the cell's MOhm; little leak off, as every tap sits near VDD/4
.ends puf_cell
