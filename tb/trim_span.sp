*------------------------------------------------------------------------------
* trim_span.sp  trim correction of codes 0 and 63 against 32
*------------------------------------------------------------------------------
.include $ROOT/spice/comparator.sp
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref iref 0 1u
* bias and tails awake (SLEEP low through its level shifter)
vslp p_slp 0 0
xbslp slp_d p_slp vddd 0 sg13g2_buf_1
xls_slp vddd vdda 0 slp_d slp slpb lvl_shift
xbias vdda 0 iref slp slpb pbias bias
* trim code and CAL through buffers and level shifters; the sources are altered per code below
vt0 p_t0 0 0
vt1 p_t1 0 0
vt2 p_t2 0 0
vt3 p_t3 0 0
vt4 p_t4 0 0
vt5 p_t5 0 {vddd}
vcal p_cal 0 0
xbt0 t0_d p_t0 vddd 0 sg13g2_buf_1
xbt1 t1_d p_t1 vddd 0 sg13g2_buf_1
xbt2 t2_d p_t2 vddd 0 sg13g2_buf_1
xbt3 t3_d p_t3 vddd 0 sg13g2_buf_1
xbt4 t4_d p_t4 vddd 0 sg13g2_buf_1
xbt5 t5_d p_t5 vddd 0 sg13g2_buf_1
xbcal cal_d p_cal vddd 0 sg13g2_buf_1
xls0 vddd vdda 0 t0_d t0 t0b lvl_shift
xls1 vddd vdda 0 t1_d t1 t1b lvl_shift
xls2 vddd vdda 0 t2_d t2 t2b lvl_shift
xls3 vddd vdda 0 t3_d t3 t3b lvl_shift
xls4 vddd vdda 0 t4_d t4 t4b lvl_shift
xls5 vddd vdda 0 t5_d t5 t5b lvl_shift
xlsc vddd vdda 0 cal_d cal calb lvl_shift
xdac vdda 0 slp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b cal calb vtrim vmid trim_dac
* inputs: a quarter of the supply; the DC sweep of vip sets V(INP) - V(INN) = -vip
vcm cm 0 {vdd/4}
vip cm ip_s 0
rsn cm in_s 1
rsp ip_s inp 1meg
rsn2 in_s inn 1meg
* latch clock low (reset): the latch is the preamplifier's load
vck p_ck 0 0
xbck ck_d p_ck vddd 0 sg13g2_buf_1
xlsck vddd vdda 0 ck_d clk_a clkb_a lvl_shift
xcmp vdda 0 pbias slpb inp inn vtrim vmid clkb_a cmp comparator
.csparam vddd_c={vddd}
.control
let codes = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let vf = vector(3)
let j = 0
while j < 3
  let c = codes[j]
  let b0 = vddd_c * (floor(c / 1) - 2 * floor(c / 2))
  let b1 = vddd_c * (floor(c / 2) - 2 * floor(c / 4))
  let b2 = vddd_c * (floor(c / 4) - 2 * floor(c / 8))
  let b3 = vddd_c * (floor(c / 8) - 2 * floor(c / 16))
  let b4 = vddd_c * (floor(c / 16) - 2 * floor(c / 32))
  let b5 = vddd_c * (floor(c / 32) - 2 * floor(c / 64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  * With three stages saturated, a sweep from -120 mV found no operating point at ss_cold for code 63;
  * +-60 mV holds the largest correction (36 mV at ff_hot) with margin.
  dc vip -0.06 0.06 0.0005
  let vod = v(xcmp.op) - v(xcmp.on)
  * a meas that finds no crossing leaves vx as it was: set it out of range first, and stop on it
  let vx = 1
  meas dc vx when vod=0
  if abs(vx) > 0.06
    echo trim_span: no balance point within the sweep at code $&c
    quit 1
  end
  let vf[j] = -vx
  let j = j + 1
end
let k0_mv = -1000 * (vf[0] - vf[1])
let k63_mv = -1000 * (vf[2] - vf[1])
let half_span_mv = k63_mv
if -k0_mv < k63_mv
  let half_span_mv = -k0_mv
end
print k0_mv k63_mv half_span_mv
.endc
.end
