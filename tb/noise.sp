* noise: input-referred noise of the comparator, a .noise estimate on the extracted core
* The arrays as the source (cells 0 to 3 of each array closed, challenge 0000000f0000000f), the input switches,
* bias, DAC at code 32 and the comparator with its latch in reset as the preamplifier's load. A 0 V source in
* series with INP (vac) gives the gain. vn_in = output noise at the preamplifier's differential output over
* 1 Hz to 10 GHz, divided by the low-frequency differential gain (design review R4); vn_slow, the part below
* 1 MHz, which is common to the seven votes. ngspice's devices are silent in transient and it has no periodic
* noise analysis, so the latch's own noise is a stated estimate, added in quadrature: its input pair
* integrating for t_int at gm_l (constants below), sigma^2 = 4 k T n / (gm_l t_int), referred through the gain.
* A noise run at 1 kHz writes every device's share of the output density to noise_1k.raw; the post script
* (noise_share.tcl) prints from it one rhigh load's own share (load_1k_nv), which must not be 0.
.include $ROOT/spice/puf_array.sp
.include $ROOT/spice/comparator.sp
.option sparse
* latch estimate: input pair gm at the start of evaluation, and the integration time before regeneration
.csparam gm_l=100u
.csparam t_int=1n
.csparam n_l=1.4
* the absolute temperature, for kT, read from a behavioural source (temper is not a parameter)
btk tkel 0 v = temper + 273.15
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref iref 0 1u
* SLEEP, CAL low; trim code 32 (t5 high); latch clock low (reset): kit buffers then the level shifters
xb_slp slp_d 0 vddd 0 sg13g2_buf_1
xls_slp vddd vdda 0 slp_d slp slpb lvl_shift
xb_cal cal_d 0 vddd 0 sg13g2_buf_1
xls_cal vddd vdda 0 cal_d cal calb lvl_shift
xb_t0 t0_d 0 vddd 0 sg13g2_buf_1
xls_t0 vddd vdda 0 t0_d t0 t0b lvl_shift
xb_t1 t1_d 0 vddd 0 sg13g2_buf_1
xls_t1 vddd vdda 0 t1_d t1 t1b lvl_shift
xb_t2 t2_d 0 vddd 0 sg13g2_buf_1
xls_t2 vddd vdda 0 t2_d t2 t2b lvl_shift
xb_t3 t3_d 0 vddd 0 sg13g2_buf_1
xls_t3 vddd vdda 0 t3_d t3 t3b lvl_shift
xb_t4 t4_d 0 vddd 0 sg13g2_buf_1
xls_t4 vddd vdda 0 t4_d t4 t4b lvl_shift
xb_t5 t5_d vddd vddd 0 sg13g2_buf_1
xls_t5 vddd vdda 0 t5_d t5 t5b lvl_shift
xb_ck ck_d 0 vddd 0 sg13g2_buf_1
xls_ck vddd vdda 0 ck_d ck ckb lvl_shift
xbsa0 sa0 vddd vddd 0 sg13g2_buf_1
xbsb0 sb0 vddd vddd 0 sg13g2_buf_1
xbsa1 sa1 vddd vddd 0 sg13g2_buf_1
xbsb1 sb1 vddd vddd 0 sg13g2_buf_1
xbsa2 sa2 vddd vddd 0 sg13g2_buf_1
xbsb2 sb2 vddd vddd 0 sg13g2_buf_1
xbsa3 sa3 vddd vddd 0 sg13g2_buf_1
xbsb3 sb3 vddd vddd 0 sg13g2_buf_1
xbsa4 sa4 0 vddd 0 sg13g2_buf_1
xbsb4 sb4 0 vddd 0 sg13g2_buf_1
xbsa5 sa5 0 vddd 0 sg13g2_buf_1
xbsb5 sb5 0 vddd 0 sg13g2_buf_1
xbsa6 sa6 0 vddd 0 sg13g2_buf_1
xbsb6 sb6 0 vddd 0 sg13g2_buf_1
xbsa7 sa7 0 vddd 0 sg13g2_buf_1
xbsb7 sb7 0 vddd 0 sg13g2_buf_1
xbsa8 sa8 0 vddd 0 sg13g2_buf_1
xbsb8 sb8 0 vddd 0 sg13g2_buf_1
xbsa9 sa9 0 vddd 0 sg13g2_buf_1
xbsb9 sb9 0 vddd 0 sg13g2_buf_1
xbsa10 sa10 0 vddd 0 sg13g2_buf_1
xbsb10 sb10 0 vddd 0 sg13g2_buf_1
xbsa11 sa11 0 vddd 0 sg13g2_buf_1
xbsb11 sb11 0 vddd 0 sg13g2_buf_1
xbsa12 sa12 0 vddd 0 sg13g2_buf_1
xbsb12 sb12 0 vddd 0 sg13g2_buf_1
xbsa13 sa13 0 vddd 0 sg13g2_buf_1
xbsb13 sb13 0 vddd 0 sg13g2_buf_1
xbsa14 sa14 0 vddd 0 sg13g2_buf_1
xbsb14 sb14 0 vddd 0 sg13g2_buf_1
xbsa15 sa15 0 vddd 0 sg13g2_buf_1
xbsb15 sb15 0 vddd 0 sg13g2_buf_1
xbsa16 sa16 0 vddd 0 sg13g2_buf_1
xbsb16 sb16 0 vddd 0 sg13g2_buf_1
xbsa17 sa17 0 vddd 0 sg13g2_buf_1
xbsb17 sb17 0 vddd 0 sg13g2_buf_1
xbsa18 sa18 0 vddd 0 sg13g2_buf_1
xbsb18 sb18 0 vddd 0 sg13g2_buf_1
xbsa19 sa19 0 vddd 0 sg13g2_buf_1
xbsb19 sb19 0 vddd 0 sg13g2_buf_1
xbsa20 sa20 0 vddd 0 sg13g2_buf_1
xbsb20 sb20 0 vddd 0 sg13g2_buf_1
xbsa21 sa21 0 vddd 0 sg13g2_buf_1
xbsb21 sb21 0 vddd 0 sg13g2_buf_1
xbsa22 sa22 0 vddd 0 sg13g2_buf_1
xbsb22 sb22 0 vddd 0 sg13g2_buf_1
xbsa23 sa23 0 vddd 0 sg13g2_buf_1
xbsb23 sb23 0 vddd 0 sg13g2_buf_1
xbsa24 sa24 0 vddd 0 sg13g2_buf_1
xbsb24 sb24 0 vddd 0 sg13g2_buf_1
xbsa25 sa25 0 vddd 0 sg13g2_buf_1
xbsb25 sb25 0 vddd 0 sg13g2_buf_1
xbsa26 sa26 0 vddd 0 sg13g2_buf_1
xbsb26 sb26 0 vddd 0 sg13g2_buf_1
xbsa27 sa27 0 vddd 0 sg13g2_buf_1
xbsb27 sb27 0 vddd 0 sg13g2_buf_1
xbsa28 sa28 0 vddd 0 sg13g2_buf_1
xbsb28 sb28 0 vddd 0 sg13g2_buf_1
xbsa29 sa29 0 vddd 0 sg13g2_buf_1
xbsb29 sb29 0 vddd 0 sg13g2_buf_1
xbsa30 sa30 0 vddd 0 sg13g2_buf_1
xbsb30 sb30 0 vddd 0 sg13g2_buf_1
xbsa31 sa31 0 vddd 0 sg13g2_buf_1
xbsb31 sb31 0 vddd 0 sg13g2_buf_1
xarra vdda 0 slp nodea sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31 puf_array
xarrb vdda 0 slp nodeb sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 puf_array
xcal vdda 0 nodea nodeb cal calb inp_s inn cal_sw
vac inp_s inp dc 0 ac 1
xbias vdda 0 iref slp slpb pbias bias
xdac vdda 0 slp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b cal calb vtrim vmid trim_dac
xcmp vdda 0 pbias slpb inp inn vtrim vmid ckb cmp comparator
xrcv cmp_v cmp vddd 0 sg13g2_buf_1
.control
op
let kt = 1.380649e-23 * v(tkel)
ac dec 10 1 1k
let gain_lf = abs(v(xcmp.op) - v(xcmp.on))[0]
noise v(xcmp.op, xcmp.on) vac dec 10 1 10g
setplot noise1
* the output density over the band, for the datasheet's spectrum (doc/plots/noise.py)
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let vout_all = onoise_total
noise v(xcmp.op, xcmp.on) vac dec 10 1 1meg
setplot noise4
let vout_slow = onoise_total
let latch_in = sqrt(4 * op1.kt * n_l / (gm_l * t_int))
let vn_preamp_mv = 1000 * noise2.vout_all / ac1.gain_lf
let vn_slow_mv = 1000 * vout_slow / ac1.gain_lf
let vn_latch_mv = 1000 * latch_in / ac1.gain_lf
let vn_in_mv = sqrt(vn_preamp_mv^2 + vn_latch_mv^2)
let gain = ac1.gain_lf
print gain vn_preamp_mv vn_slow_mv vn_latch_mv vn_in_mv
* every device's output noise at 1 kHz, in V/sqrt(Hz) at the differential output, for the post script; the
* extracted core renumbers its devices and splits loads and input devices into segments and fingers
noise v(xcmp.op, xcmp.on) vac dec 1 1k 1k 1
set filetype=ascii
write noise_1k.raw
let total_1k_nv = 1e9 * onoise_spectrum
print total_1k_nv
.endc
.end
