*------------------------------------------------------------------------------
* puf_array.sp  32 cells on one node with a sleep header
*------------------------------------------------------------------------------
.subckt puf_array vdda vssa slp node s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31

* sleep header
xhdr vpwr slp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4   $ W/L 40: about 1 mV drop at tt; L above minimum for its off current

* cells, each its own instance so each draws its own mismatch
xc0  vpwr node s0  vssa puf_cell
xc1  vpwr node s1  vssa puf_cell
xc2  vpwr node s2  vssa puf_cell
xc3  vpwr node s3  vssa puf_cell
xc4  vpwr node s4  vssa puf_cell
xc5  vpwr node s5  vssa puf_cell
xc6  vpwr node s6  vssa puf_cell
xc7  vpwr node s7  vssa puf_cell
xc8  vpwr node s8  vssa puf_cell
xc9  vpwr node s9  vssa puf_cell
xc10 vpwr node s10 vssa puf_cell
xc11 vpwr node s11 vssa puf_cell
xc12 vpwr node s12 vssa puf_cell
xc13 vpwr node s13 vssa puf_cell
xc14 vpwr node s14 vssa puf_cell
xc15 vpwr node s15 vssa puf_cell
xc16 vpwr node s16 vssa puf_cell
xc17 vpwr node s17 vssa puf_cell
xc18 vpwr node s18 vssa puf_cell
xc19 vpwr node s19 vssa puf_cell
xc20 vpwr node s20 vssa puf_cell
xc21 vpwr node s21 vssa puf_cell
xc22 vpwr node s22 vssa puf_cell
xc23 vpwr node s23 vssa puf_cell
xc24 vpwr node s24 vssa puf_cell
xc25 vpwr node s25 vssa puf_cell
xc26 vpwr node s26 vssa puf_cell
xc27 vpwr node s27 vssa puf_cell
xc28 vpwr node s28 vssa puf_cell
xc29 vpwr node s29 vssa puf_cell
xc30 vpwr node s30 vssa puf_cell
xc31 vpwr node s31 vssa puf_cell

* wire load estimate
cwn node vssa 12f
cwp vpwr vssa 20f
.ends puf_array
