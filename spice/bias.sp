* bias: the reference branch. The bench's reference current (1 uA nominal) leaves the macro through IREF from
* a PMOS diode on VDDA; the diode's gate line PBIAS feeds the tails. In sleep the line is cut from the diode
* and pulled to VDDA, so every tail is off while IREF keeps flowing.
* Ports: vdda vssa, iref (pin: the diode's drain and gate), slp/slpb (sleep and its complement, VDDA level),
*        pbias (gate line to the tails)
.subckt bias vdda vssa iref slp slpb pbias
* Diode: four of the tail's unit devices (each 2u x 2u at 0.25 uA), so the tails mirror unit for unit; long L
* for matching and output resistance, and to sit in moderate inversion with about 0.5 V of VSG.
xd1 iref iref vdda vdda sg13_lv_pmos w=2u l=2u
xd2 iref iref vdda vdda sg13_lv_pmos w=2u l=2u
xd3 iref iref vdda vdda sg13_lv_pmos w=2u l=2u
xd4 iref iref vdda vdda sg13_lv_pmos w=2u l=2u
* Line switch, a transmission gate: passes the diode's gate voltage (about VDDA - 0.5 V) when awake. Minimum
* size: it carries no DC current, only the tails' gate charge at wake.
xtn iref slpb pbias vssa sg13_lv_nmos w=0.3u l=0.13u
xtp iref slp pbias vdda sg13_lv_pmos w=0.3u l=0.13u
* Pull-up in sleep: holds the tails' gates at VDDA so they are off; minimum size, it only has to beat leakage.
xpu pbias slpb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
* wire load estimate: PBIAS runs to the tails, about 40 um
cw pbias vssa 5f
.ends bias
