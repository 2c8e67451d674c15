* sleep: current into VDDA in sleep, less the reference current that leaves through IREF (extracted comparator core)
* The whole macro with SLEEP high from the start, as the controller leaves it: SEL low, CMP_CLK low. Every
* logic input comes from the kit's buffers on VDDD ({vddd}, which the project's rows move apart from VDDA).
* Taken from a transient (an operating point could leave latches undefined): the average over the last 2 us
* of 6 us. Prints idd_na = I(VDDA) - I(IREF), and iref_na (the reference current, for the record).
.include $ROOT/spice/puf_array.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/burrid.sp
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* bench reference: 1 uA out of IREF into a sink, measured by vmiref
vmiref iref iref_s 0
iref iref_s 0 1u
* logic inputs: low, except SLEEP high
xbs0 sel0 0 vddd 0 sg13g2_buf_1
xbs1 sel1 0 vddd 0 sg13g2_buf_1
xbs2 sel2 0 vddd 0 sg13g2_buf_1
xbs3 sel3 0 vddd 0 sg13g2_buf_1
xbs4 sel4 0 vddd 0 sg13g2_buf_1
xbs5 sel5 0 vddd 0 sg13g2_buf_1
xbs6 sel6 0 vddd 0 sg13g2_buf_1
xbs7 sel7 0 vddd 0 sg13g2_buf_1
xbs8 sel8 0 vddd 0 sg13g2_buf_1
xbs9 sel9 0 vddd 0 sg13g2_buf_1
xbs10 sel10 0 vddd 0 sg13g2_buf_1
xbs11 sel11 0 vddd 0 sg13g2_buf_1
xbs12 sel12 0 vddd 0 sg13g2_buf_1
xbs13 sel13 0 vddd 0 sg13g2_buf_1
xbs14 sel14 0 vddd 0 sg13g2_buf_1
xbs15 sel15 0 vddd 0 sg13g2_buf_1
xbs16 sel16 0 vddd 0 sg13g2_buf_1
xbs17 sel17 0 vddd 0 sg13g2_buf_1
xbs18 sel18 0 vddd 0 sg13g2_buf_1
xbs19 sel19 0 vddd 0 sg13g2_buf_1
xbs20 sel20 0 vddd 0 sg13g2_buf_1
xbs21 sel21 0 vddd 0 sg13g2_buf_1
xbs22 sel22 0 vddd 0 sg13g2_buf_1
xbs23 sel23 0 vddd 0 sg13g2_buf_1
xbs24 sel24 0 vddd 0 sg13g2_buf_1
xbs25 sel25 0 vddd 0 sg13g2_buf_1
xbs26 sel26 0 vddd 0 sg13g2_buf_1
xbs27 sel27 0 vddd 0 sg13g2_buf_1
xbs28 sel28 0 vddd 0 sg13g2_buf_1
xbs29 sel29 0 vddd 0 sg13g2_buf_1
xbs30 sel30 0 vddd 0 sg13g2_buf_1
xbs31 sel31 0 vddd 0 sg13g2_buf_1
xbs32 sel32 0 vddd 0 sg13g2_buf_1
xbs33 sel33 0 vddd 0 sg13g2_buf_1
xbs34 sel34 0 vddd 0 sg13g2_buf_1
xbs35 sel35 0 vddd 0 sg13g2_buf_1
xbs36 sel36 0 vddd 0 sg13g2_buf_1
xbs37 sel37 0 vddd 0 sg13g2_buf_1
xbs38 sel38 0 vddd 0 sg13g2_buf_1
xbs39 sel39 0 vddd 0 sg13g2_buf_1
xbs40 sel40 0 vddd 0 sg13g2_buf_1
xbs41 sel41 0 vddd 0 sg13g2_buf_1
xbs42 sel42 0 vddd 0 sg13g2_buf_1
xbs43 sel43 0 vddd 0 sg13g2_buf_1
xbs44 sel44 0 vddd 0 sg13g2_buf_1
xbs45 sel45 0 vddd 0 sg13g2_buf_1
xbs46 sel46 0 vddd 0 sg13g2_buf_1
xbs47 sel47 0 vddd 0 sg13g2_buf_1
xbs48 sel48 0 vddd 0 sg13g2_buf_1
xbs49 sel49 0 vddd 0 sg13g2_buf_1
xbs50 sel50 0 vddd 0 sg13g2_buf_1
xbs51 sel51 0 vddd 0 sg13g2_buf_1
xbs52 sel52 0 vddd 0 sg13g2_buf_1
xbs53 sel53 0 vddd 0 sg13g2_buf_1
xbs54 sel54 0 vddd 0 sg13g2_buf_1
xbs55 sel55 0 vddd 0 sg13g2_buf_1
xbs56 sel56 0 vddd 0 sg13g2_buf_1
xbs57 sel57 0 vddd 0 sg13g2_buf_1
xbs58 sel58 0 vddd 0 sg13g2_buf_1
xbs59 sel59 0 vddd 0 sg13g2_buf_1
xbs60 sel60 0 vddd 0 sg13g2_buf_1
xbs61 sel61 0 vddd 0 sg13g2_buf_1
xbs62 sel62 0 vddd 0 sg13g2_buf_1
xbs63 sel63 0 vddd 0 sg13g2_buf_1
xb_cmp_clk cmp_clk 0 vddd 0 sg13g2_buf_1
xb_cal cal 0 vddd 0 sg13g2_buf_1
xb_trim0 trim0 0 vddd 0 sg13g2_buf_1
xb_trim1 trim1 0 vddd 0 sg13g2_buf_1
xb_trim2 trim2 0 vddd 0 sg13g2_buf_1
xb_trim3 trim3 0 vddd 0 sg13g2_buf_1
xb_trim4 trim4 0 vddd 0 sg13g2_buf_1
xb_trim5 trim5 0 vddd 0 sg13g2_buf_1
xb_sleep sleep vddd vddd 0 sg13g2_buf_1
xdut vdda 0 vddd iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cal sleep cmp burrid
* the controller's input that CMP drives
xbcmp cmp_d cmp vddd 0 sg13g2_buf_1
.tran 10n 6u
.control
run
meas tran ivdda avg i(vdda) from=4u to=6u
meas tran iiref avg i(vmiref) from=4u to=6u
let idd_na = -1e9 * ivdda - 1e9 * iiref
let iref_na = 1e9 * iiref
print idd_na iref_na
.endc
.end
