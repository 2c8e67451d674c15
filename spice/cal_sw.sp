*------------------------------------------------------------------------------
* cal_sw.sp  comparator input switches with the calibration short
*------------------------------------------------------------------------------
* inp always takes node A; inn takes node B, or node A while cal is high
.subckt cal_sw vdda vssa nodea nodeb cal calb inp inn

* Every input and every node carries two equal switches, one on and one off, so both sides see the
* same capacitance and charge injection.
xsap nodea vdda inp vssa sg13_lv_nmos w=0.5u l=0.13u   $ the nodes sit at 0.2-0.3 V, so a gate at VDDA is well on; small for node capacitance
xsbp nodeb vssa inp vssa sg13_lv_nmos w=0.5u l=0.13u   $ dummy, off
xsbn nodeb calb inn vssa sg13_lv_nmos w=0.5u l=0.13u
xsan nodea cal  inn vssa sg13_lv_nmos w=0.5u l=0.13u
.ends cal_sw
