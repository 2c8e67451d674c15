* sleep: current into VDDA in sleep, less the reference current that leaves through IREF (schematic transistors)
* The whole macro with SLEEP high from the start, as the controller leaves it: SEL low, CMP_CLK low. Every
* logic input comes from the kit's buffers on VDDD ({vddd}, which the project's rows move apart from VDDA).
* Taken from a transient (an operating point could leave latches undefined): the average over the last 2 us
* of 6 us. Prints idd_na = I(VDDA) - I(IREF), and iref_na (the reference current, for the record).
.include $ROOT/spice/puf_array.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/burrid.sp
.param vdd=1.2 vddd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* bench reference: 1 uA out of IREF into a sink, measured by vmiref
vmiref iref iref_s 0
iref iref_s 0 1u
* logic inputs: low, except SLEEP high
xbs0 0 sel0 vddd 0 sg13g2_buf_1
xbs1 0 sel1 vddd 0 sg13g2_buf_1
xbs2 0 sel2 vddd 0 sg13g2_buf_1
xbs3 0 sel3 vddd 0 sg13g2_buf_1
xbs4 0 sel4 vddd 0 sg13g2_buf_1
xbs5 0 sel5 vddd 0 sg13g2_buf_1
xbs6 0 sel6 vddd 0 sg13g2_buf_1
xbs7 0 sel7 vddd 0 sg13g2_buf_1
xbs8 0 sel8 vddd 0 sg13g2_buf_1
xbs9 0 sel9 vddd 0 sg13g2_buf_1
xbs10 0 sel10 vddd 0 sg13g2_buf_1
xbs11 0 sel11 vddd 0 sg13g2_buf_1
xbs12 0 sel12 vddd 0 sg13g2_buf_1
xbs13 0 sel13 vddd 0 sg13g2_buf_1
xbs14 0 sel14 vddd 0 sg13g2_buf_1
xbs15 0 sel15 vddd 0 sg13g2_buf_1
xbs16 0 sel16 vddd 0 sg13g2_buf_1
xbs17 0 sel17 vddd 0 sg13g2_buf_1
xbs18 0 sel18 vddd 0 sg13g2_buf_1
xbs19 0 sel19 vddd 0 sg13g2_buf_1
xbs20 0 sel20 vddd 0 sg13g2_buf_1
xbs21 0 sel21 vddd 0 sg13g2_buf_1
xbs22 0 sel22 vddd 0 sg13g2_buf_1
xbs23 0 sel23 vddd 0 sg13g2_buf_1
xbs24 0 sel24 vddd 0 sg13g2_buf_1
xbs25 0 sel25 vddd 0 sg13g2_buf_1
xbs26 0 sel26 vddd 0 sg13g2_buf_1
xbs27 0 sel27 vddd 0 sg13g2_buf_1
xbs28 0 sel28 vddd 0 sg13g2_buf_1
xbs29 0 sel29 vddd 0 sg13g2_buf_1
xbs30 0 sel30 vddd 0 sg13g2_buf_1
xbs31 0 sel31 vddd 0 sg13g2_buf_1
xbs32 0 sel32 vddd 0 sg13g2_buf_1
xbs33 0 sel33 vddd 0 sg13g2_buf_1
xbs34 0 sel34 vddd 0 sg13g2_buf_1
xbs35 0 sel35 vddd 0 sg13g2_buf_1
xbs36 0 sel36 vddd 0 sg13g2_buf_1
xbs37 0 sel37 vddd 0 sg13g2_buf_1
xbs38 0 sel38 vddd 0 sg13g2_buf_1
xbs39 0 sel39 vddd 0 sg13g2_buf_1
xbs40 0 sel40 vddd 0 sg13g2_buf_1
xbs41 0 sel41 vddd 0 sg13g2_buf_1
xbs42 0 sel42 vddd 0 sg13g2_buf_1
xbs43 0 sel43 vddd 0 sg13g2_buf_1
xbs44 0 sel44 vddd 0 sg13g2_buf_1
xbs45 0 sel45 vddd 0 sg13g2_buf_1
xbs46 0 sel46 vddd 0 sg13g2_buf_1
xbs47 0 sel47 vddd 0 sg13g2_buf_1
xbs48 0 sel48 vddd 0 sg13g2_buf_1
xbs49 0 sel49 vddd 0 sg13g2_buf_1
xbs50 0 sel50 vddd 0 sg13g2_buf_1
xbs51 0 sel51 vddd 0 sg13g2_buf_1
xbs52 0 sel52 vddd 0 sg13g2_buf_1
xbs53 0 sel53 vddd 0 sg13g2_buf_1
xbs54 0 sel54 vddd 0 sg13g2_buf_1
xbs55 0 sel55 vddd 0 sg13g2_buf_1
xbs56 0 sel56 vddd 0 sg13g2_buf_1
xbs57 0 sel57 vddd 0 sg13g2_buf_1
xbs58 0 sel58 vddd 0 sg13g2_buf_1
xbs59 0 sel59 vddd 0 sg13g2_buf_1
xbs60 0 sel60 vddd 0 sg13g2_buf_1
xbs61 0 sel61 vddd 0 sg13g2_buf_1
xbs62 0 sel62 vddd 0 sg13g2_buf_1
xbs63 0 sel63 vddd 0 sg13g2_buf_1
xb_cmp_clk 0 cmp_clk vddd 0 sg13g2_buf_1
xb_cal 0 cal vddd 0 sg13g2_buf_1
xb_trim0 0 trim0 vddd 0 sg13g2_buf_1
xb_trim1 0 trim1 vddd 0 sg13g2_buf_1
xb_trim2 0 trim2 vddd 0 sg13g2_buf_1
xb_trim3 0 trim3 vddd 0 sg13g2_buf_1
xb_trim4 0 trim4 vddd 0 sg13g2_buf_1
xb_trim5 0 trim5 vddd 0 sg13g2_buf_1
xb_sleep vddd sleep vddd 0 sg13g2_buf_1
xdut vdda 0 vddd iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cal sleep cmp burrid
* the controller's input that CMP drives
xbcmp cmp cmp_d vddd 0 sg13g2_buf_1
.tran 10n 6u
.meas tran ivdda avg i(vdda) from=4u to=6u
.meas tran iiref avg i(vmiref) from=4u to=6u
.control
run
let idd_na = -1e9 * ivdda - 1e9 * iiref
let iref_na = 1e9 * iiref
print idd_na iref_na
.endc
.end
