* cal_sw: the comparator's input switches. INP always takes node A; INN takes node B, or node A while CAL is
* high (a shorted input for the production trim). Each input carries two equal switches (one on, one off) and
* each array node two, so both sides see the same capacitance and charge injection.
* Ports: vdda vssa, nodea nodeb, cal calb (VDDA level), inp inn (to the preamplifier)
.subckt cal_sw vdda vssa nodea nodeb cal calb inp inn
* NMOS switches 0.5u x 0.13u: the nodes sit at 0.2-0.3 V, so an NMOS with its gate at VDDA is well on; no DC
* flows (the preamp's gates), only the switch must not leak much off; small area keeps the node capacitance low.
xsap nodea vdda inp vssa sg13_lv_nmos w=0.5u l=0.13u
* dummy: off, from node B to INP, matching the INN switch from node A
xsbp nodeb vssa inp vssa sg13_lv_nmos w=0.5u l=0.13u
xsbn nodeb calb inn vssa sg13_lv_nmos w=0.5u l=0.13u
xsan nodea cal inn vssa sg13_lv_nmos w=0.5u l=0.13u
.ends cal_sw
