*------------------------------------------------------------------------------
* bias.sp  reference diode and sleep cut of the tail gate line
*------------------------------------------------------------------------------
* the bench reference current leaves through iref; pbias feeds the tails
.subckt bias vdda vssa iref slp slpb pbias

* reference diode, four tail units
xd1 iref  iref vdda  vdda sg13_lv_pmos w=2u   l=2u      $ the tail's unit, so every mirror ratio is a count of units
xd2 iref  iref vdda  vdda sg13_lv_pmos w=2u   l=2u
xd3 iref  iref vdda  vdda sg13_lv_pmos w=2u   l=2u
xd4 iref  iref vdda  vdda sg13_lv_pmos w=2u   l=2u

* line switch
xtn iref  slpb pbias vssa sg13_lv_nmos w=0.3u l=0.13u   $ carries only the tails' gate charge
xtp iref  slp  pbias vdda sg13_lv_pmos w=0.3u l=0.13u

* sleep pull-up
* IREF keeps flowing in sleep, so the tails are cut from the diode and their gates held at VDDA.
xpu pbias slpb vdda  vdda sg13_lv_pmos w=0.3u l=0.13u   $ only has to beat leakage

* wire load estimate
cw  pbias vssa 5f
.ends bias
