*------------------------------------------------------------------------------
* tail.sp  PMOS tail mirrors from PBIAS
*------------------------------------------------------------------------------
* every device is the bias diode's unit (2u x 2u, 0.25 uA), so each ratio is a count of units
.subckt tail vdda pbias tm ttrim tm2 tm3

* first stage, I_m = 2 uA
xm0 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u   $ long channel for matching and output resistance
xm1 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm2 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm3 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm4 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm5 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm6 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u
xm7 tm    pbias vdda vdda sg13_lv_pmos w=2u l=2u

* trim pair, I_t = 1.5 uA
* I_t / I_m = 0.75 sets the span, (I_t / I_m) 2 n Ut at full code, above 25 mV at ss 0 C.
xt0 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt1 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt2 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt3 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt4 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u
xt5 ttrim pbias vdda vdda sg13_lv_pmos w=2u l=2u

* second stage, 1 uA
xs0 tm2   pbias vdda vdda sg13_lv_pmos w=2u l=2u
xs1 tm2   pbias vdda vdda sg13_lv_pmos w=2u l=2u
xs2 tm2   pbias vdda vdda sg13_lv_pmos w=2u l=2u
xs3 tm2   pbias vdda vdda sg13_lv_pmos w=2u l=2u

* third stage, 1 uA
xu0 tm3   pbias vdda vdda sg13_lv_pmos w=2u l=2u
xu1 tm3   pbias vdda vdda sg13_lv_pmos w=2u l=2u
xu2 tm3   pbias vdda vdda sg13_lv_pmos w=2u l=2u
xu3 tm3   pbias vdda vdda sg13_lv_pmos w=2u l=2u
.ends tail
