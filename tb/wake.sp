* wake: start-up from a long sleep (schematic transistors)
* The whole macro starts from the sleep state's operating point (the transient's initial point, with SLEEP
* high and SEL low). SLEEP falls at 200 ns; SEL then does what the controller does after a START: all 32 cells
* of each array closed for 16 cycles (settle assist) from 500 ns, then the challenge (the first of the fixed
* list, 008500041000040a). Trim code 48, so that VTRIM - VMID is some 30 mV and its 0.1% band means something.
* The settled values come from an operating point of the settled state (each source's DC value). Figure:
* settle_us, from SLEEP falling until both array nodes stay within 50 uV, and VTRIM - VMID and PBIAS within
* 0.1%, of their settled values; also each signal's own time. A signal still outside its band at the end
* of the run reads the whole run length (14 us, past the 12.8 us limit).
.include $ROOT/spice/puf_array.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/burrid.sp
.param tsl=200n tst=500n tas=1.6u
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref iref 0 1u
* SLEEP: DC value low (the settled state), transient high until tsl, 1 ns edge
vsl p_sleep 0 dc 0 pwl(0 {vddd} {tsl} {vddd} {tsl+1n} 0)
xb_sleep sleep p_sleep vddd 0 sg13g2_buf_1
vs0 p_s0 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs0 sel0 p_s0 vddd 0 sg13g2_buf_1
vs1 p_s1 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs1 sel1 p_s1 vddd 0 sg13g2_buf_1
vs2 p_s2 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs2 sel2 p_s2 vddd 0 sg13g2_buf_1
vs3 p_s3 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs3 sel3 p_s3 vddd 0 sg13g2_buf_1
vs4 p_s4 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs4 sel4 p_s4 vddd 0 sg13g2_buf_1
vs5 p_s5 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs5 sel5 p_s5 vddd 0 sg13g2_buf_1
vs6 p_s6 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs6 sel6 p_s6 vddd 0 sg13g2_buf_1
vs7 p_s7 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs7 sel7 p_s7 vddd 0 sg13g2_buf_1
vs8 p_s8 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs8 sel8 p_s8 vddd 0 sg13g2_buf_1
vs9 p_s9 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs9 sel9 p_s9 vddd 0 sg13g2_buf_1
vs10 p_s10 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs10 sel10 p_s10 vddd 0 sg13g2_buf_1
vs11 p_s11 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs11 sel11 p_s11 vddd 0 sg13g2_buf_1
vs12 p_s12 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs12 sel12 p_s12 vddd 0 sg13g2_buf_1
vs13 p_s13 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs13 sel13 p_s13 vddd 0 sg13g2_buf_1
vs14 p_s14 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs14 sel14 p_s14 vddd 0 sg13g2_buf_1
vs15 p_s15 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs15 sel15 p_s15 vddd 0 sg13g2_buf_1
vs16 p_s16 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs16 sel16 p_s16 vddd 0 sg13g2_buf_1
vs17 p_s17 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs17 sel17 p_s17 vddd 0 sg13g2_buf_1
vs18 p_s18 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs18 sel18 p_s18 vddd 0 sg13g2_buf_1
vs19 p_s19 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs19 sel19 p_s19 vddd 0 sg13g2_buf_1
vs20 p_s20 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs20 sel20 p_s20 vddd 0 sg13g2_buf_1
vs21 p_s21 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs21 sel21 p_s21 vddd 0 sg13g2_buf_1
vs22 p_s22 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs22 sel22 p_s22 vddd 0 sg13g2_buf_1
vs23 p_s23 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs23 sel23 p_s23 vddd 0 sg13g2_buf_1
vs24 p_s24 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs24 sel24 p_s24 vddd 0 sg13g2_buf_1
vs25 p_s25 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs25 sel25 p_s25 vddd 0 sg13g2_buf_1
vs26 p_s26 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs26 sel26 p_s26 vddd 0 sg13g2_buf_1
vs27 p_s27 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs27 sel27 p_s27 vddd 0 sg13g2_buf_1
vs28 p_s28 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs28 sel28 p_s28 vddd 0 sg13g2_buf_1
vs29 p_s29 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs29 sel29 p_s29 vddd 0 sg13g2_buf_1
vs30 p_s30 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs30 sel30 p_s30 vddd 0 sg13g2_buf_1
vs31 p_s31 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs31 sel31 p_s31 vddd 0 sg13g2_buf_1
vs32 p_s32 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs32 sel32 p_s32 vddd 0 sg13g2_buf_1
vs33 p_s33 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs33 sel33 p_s33 vddd 0 sg13g2_buf_1
vs34 p_s34 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs34 sel34 p_s34 vddd 0 sg13g2_buf_1
vs35 p_s35 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs35 sel35 p_s35 vddd 0 sg13g2_buf_1
vs36 p_s36 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs36 sel36 p_s36 vddd 0 sg13g2_buf_1
vs37 p_s37 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs37 sel37 p_s37 vddd 0 sg13g2_buf_1
vs38 p_s38 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs38 sel38 p_s38 vddd 0 sg13g2_buf_1
vs39 p_s39 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs39 sel39 p_s39 vddd 0 sg13g2_buf_1
vs40 p_s40 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs40 sel40 p_s40 vddd 0 sg13g2_buf_1
vs41 p_s41 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs41 sel41 p_s41 vddd 0 sg13g2_buf_1
vs42 p_s42 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs42 sel42 p_s42 vddd 0 sg13g2_buf_1
vs43 p_s43 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs43 sel43 p_s43 vddd 0 sg13g2_buf_1
vs44 p_s44 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs44 sel44 p_s44 vddd 0 sg13g2_buf_1
vs45 p_s45 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs45 sel45 p_s45 vddd 0 sg13g2_buf_1
vs46 p_s46 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs46 sel46 p_s46 vddd 0 sg13g2_buf_1
vs47 p_s47 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs47 sel47 p_s47 vddd 0 sg13g2_buf_1
vs48 p_s48 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs48 sel48 p_s48 vddd 0 sg13g2_buf_1
vs49 p_s49 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs49 sel49 p_s49 vddd 0 sg13g2_buf_1
vs50 p_s50 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs50 sel50 p_s50 vddd 0 sg13g2_buf_1
vs51 p_s51 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs51 sel51 p_s51 vddd 0 sg13g2_buf_1
vs52 p_s52 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs52 sel52 p_s52 vddd 0 sg13g2_buf_1
vs53 p_s53 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs53 sel53 p_s53 vddd 0 sg13g2_buf_1
vs54 p_s54 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs54 sel54 p_s54 vddd 0 sg13g2_buf_1
vs55 p_s55 0 dc {vddd} pwl(0 0 {tst} 0 {tst+1n} {vddd})
xbs55 sel55 p_s55 vddd 0 sg13g2_buf_1
vs56 p_s56 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs56 sel56 p_s56 vddd 0 sg13g2_buf_1
vs57 p_s57 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs57 sel57 p_s57 vddd 0 sg13g2_buf_1
vs58 p_s58 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs58 sel58 p_s58 vddd 0 sg13g2_buf_1
vs59 p_s59 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs59 sel59 p_s59 vddd 0 sg13g2_buf_1
vs60 p_s60 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs60 sel60 p_s60 vddd 0 sg13g2_buf_1
vs61 p_s61 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs61 sel61 p_s61 vddd 0 sg13g2_buf_1
vs62 p_s62 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs62 sel62 p_s62 vddd 0 sg13g2_buf_1
vs63 p_s63 0 dc 0 pwl(0 0 {tst} 0 {tst+1n} {vddd} {tst+tas} {vddd} {tst+tas+1n} 0)
xbs63 sel63 p_s63 vddd 0 sg13g2_buf_1
xb_trim0 trim0 0 vddd 0 sg13g2_buf_1
xb_trim1 trim1 0 vddd 0 sg13g2_buf_1
xb_trim2 trim2 0 vddd 0 sg13g2_buf_1
xb_trim3 trim3 0 vddd 0 sg13g2_buf_1
xb_trim4 trim4 vddd vddd 0 sg13g2_buf_1
xb_trim5 trim5 vddd vddd 0 sg13g2_buf_1
xb_cmp_clk cmp_clk 0 vddd 0 sg13g2_buf_1
xb_cal cal 0 vddd 0 sg13g2_buf_1
xdut vdda 0 vddd iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cal sleep cmp burrid
xbcmp cmp_d cmp vddd 0 sg13g2_buf_1
.control
op
let fa = v(xdut.nodea)
let fb = v(xdut.nodeb)
let fd = v(xdut.vtrim) - v(xdut.vmid)
let fp = v(xdut.pbias)
tran 10n 14u
let ea = abs(v(xdut.nodea) - op1.fa)
let eb = abs(v(xdut.nodeb) - op1.fb)
let ed = abs(v(xdut.vtrim) - v(xdut.vmid) - op1.fd) / abs(op1.fd)
let ep = abs(v(xdut.pbias) - op1.fp) / abs(op1.fp)
* each: the last time its error falls into its band, or the run length if it ends outside
let tend = 14u
let tsl = 200n
meas tran ea_end find ea at=13.99u
meas tran eb_end find eb at=13.99u
meas tran ed_end find ed at=13.99u
meas tran ep_end find ep at=13.99u
meas tran ta when ea=50u fall=last
meas tran tb when eb=50u fall=last
meas tran td when ed=1m fall=last
meas tran tp when ep=1m fall=last
if ea_end > 50u
  let ta = tend
end
if eb_end > 50u
  let tb = tend
end
if ed_end > 1m
  let td = tend
end
if ep_end > 1m
  let tp = tend
end
let node_a_us = 1e6 * (ta - tsl)
let node_b_us = 1e6 * (tb - tsl)
let trim_us = 1e6 * (td - tsl)
let pbias_us = 1e6 * (tp - tsl)
let settle_us = node_a_us
if node_b_us > settle_us
  let settle_us = node_b_us
end
if trim_us > settle_us
  let settle_us = trim_us
end
if pbias_us > settle_us
  let settle_us = pbias_us
end
print node_a_us node_b_us trim_us pbias_us settle_us
print op1.fa op1.fb op1.fd op1.fp
.endc
.end
