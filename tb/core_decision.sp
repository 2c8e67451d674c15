* core_decision: the comparator core decides 1 mV of either sign within 30 ns of the clock edge
*------------------------------------------------------------------------------
* core_decision.sp  core decision time at +1 mV and -1 mV
*------------------------------------------------------------------------------
.include $ROOT/spice/bias.sp
.include $ROOT/spice/lvl_shift.sp
.include $ROOT/spice/out_latch.sp
.include $ROOT/spice/comparator.sp

* supplies and bench reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref iref 0 1u

* bias awake, SLEEP low through its level shifter
vslp p_slp 0 0
xbslp slp_d p_slp vddd 0 sg13g2_buf_1
xls_slp vddd vdda 0 slp_d slp slpb lvl_shift
xbias vdda 0 iref slp slpb pbias bias

* inputs at a quarter of the supply through 1 MOhm each; V(INP) - V(INN) = vdm
vcm cm 0 {vdd/4}
vdm ip_s cm 0
rsp ip_s inp 1meg
rsn cm inn 1meg

* trim gates at mid-scale: the DAC's tap 64 (309/1500 VDDA) from a divider of about its impedance
rtop vdda tap 1.191meg
rbot tap 0 309k
rvt tap vtrim 10k
rvm tap vmid 10k

* clock: reset until 20 ns, then evaluate, through the kit's buffer and the level shifter
vck p_ck 0 pwl(0 0 20n 0 20.1n {vddd})
xbck ck_d p_ck vddd 0 sg13g2_buf_1
xlsck vddd vdda 0 ck_d clk_a clkb_a lvl_shift

xcmp vdda 0 pbias slpb inp inn vtrim vmid clkb_a cmp comparator

.csparam vdd_c={vdd}
.csparam vddd_c={vddd}
.control
save v(p_ck) v(xcmp.outp) v(xcmp.outn)
let half = vdd_c / 2
let halfd = vddd_c / 2

* INP above INN: outp must win
alter vdm dc = 1m
tran 20p 60n
meas tran t_edge when v(p_ck)=$&halfd rise=1
* the winner's crossing is missing when the decision goes the wrong way: start from an impossible value
let t_win = 1
meas tran t_win when v(xcmp.outp)=$&half rise=1 td=20n
meas tran win_end find v(xcmp.outp) at=60n
meas tran lose_end find v(xcmp.outn) at=60n
let t_ns = 1e9 * (t_win - t_edge)
let bad = (t_win gt 0.5) | (win_end lt half) | (lose_end gt half)
echo core_decision: +1 mV, decision after $&t_ns ns, outp $&win_end V, outn $&lose_end V

* INN above INP: outn must win
alter vdm dc = -1m
tran 20p 60n
meas tran t_edge when v(p_ck)=$&halfd rise=1
let t_win = 1
meas tran t_win when v(xcmp.outn)=$&half rise=1 td=20n
meas tran win_end find v(xcmp.outn) at=60n
meas tran lose_end find v(xcmp.outp) at=60n
let t_ns = 1e9 * (t_win - t_edge)
let bad = (t_win gt 0.5) | (win_end lt half) | (lose_end gt half)
echo core_decision: -1 mV, decision after $&t_ns ns, outn $&win_end V, outp $&lose_end V

let t_decide_ns = max(t_ns, tran1.t_ns)
let wrong = bad | tran1.bad
print t_decide_ns wrong
.endc
.end
