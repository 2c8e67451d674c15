* dac_steps: input-referred trim step of every code (schematic transistors)
*------------------------------------------------------------------------------
* dac_steps.sp  input-referred trim step of every code
*------------------------------------------------------------------------------
.include $ROOT/spice/comparator.sp
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref iref 0 1u

* bias awake
vslp p_slp 0 0
xbslp slp_d p_slp vddd 0 sg13g2_buf_1
xls_slp vddd vdda 0 slp_d slp slpb lvl_shift
xbias vdda 0 iref slp slpb pbias bias

* Code and CAL through buffers and level shifters. The index node idx steps through the codes in Gray
* order (code(idx) = idx xor idx/2), so that the sweep flips one level shifter at a time and each point
* converges from the last one; bit k of the code drives its buffer.
.func bin(x, d) {floor((x + 0.5) / d) - 2 * floor((x + 0.5) / (2 * d))}
.func gray(x, d) {bin(x, d) + bin(x, 2 * d) - 2 * bin(x, d) * bin(x, 2 * d)}
.func code(x) {gray(x, 1) + 2 * gray(x, 2) + 4 * gray(x, 4) + 8 * gray(x, 8) + 16 * gray(x, 16) + 32 * gray(x, 32)}
vidx idx 0 0
bt0  p_t0  0 v = {vddd} * gray(v(idx), 1)
bt1  p_t1  0 v = {vddd} * gray(v(idx), 2)
bt2  p_t2  0 v = {vddd} * gray(v(idx), 4)
bt3  p_t3  0 v = {vddd} * gray(v(idx), 8)
bt4  p_t4  0 v = {vddd} * gray(v(idx), 16)
bt5  p_t5  0 v = {vddd} * gray(v(idx), 32)
bcode code 0 v = code(v(idx))
vcal p_cal 0 0
xbt0  t0_d  p_t0  vddd 0 sg13g2_buf_1
xbt1  t1_d  p_t1  vddd 0 sg13g2_buf_1
xbt2  t2_d  p_t2  vddd 0 sg13g2_buf_1
xbt3  t3_d  p_t3  vddd 0 sg13g2_buf_1
xbt4  t4_d  p_t4  vddd 0 sg13g2_buf_1
xbt5  t5_d  p_t5  vddd 0 sg13g2_buf_1
xbcal cal_d p_cal vddd 0 sg13g2_buf_1
xls0  vddd vdda 0 t0_d  t0  t0b  lvl_shift
xls1  vddd vdda 0 t1_d  t1  t1b  lvl_shift
xls2  vddd vdda 0 t2_d  t2  t2b  lvl_shift
xls3  vddd vdda 0 t3_d  t3  t3b  lvl_shift
xls4  vddd vdda 0 t4_d  t4  t4b  lvl_shift
xls5  vddd vdda 0 t5_d  t5  t5b  lvl_shift
xlsc  vddd vdda 0 cal_d cal calb lvl_shift
xdac vdda 0 slp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b cal calb vtrim vmid trim_dac

* Inputs at a quarter of the supply through about the four cells' resistance. V(INP) - V(INN) = -vip, where
* vip follows a straight line through the codes' balance points (1.12 mV a code) plus the swept offset fine.
vfine fine 0 0
vcm  cm   0    {vdd/4}
bip  cm   ip_s v = 0.00112 * (v(code) - 32) + v(fine)
rsn  cm   in_s 1
rsp  ip_s inp  1meg
rsn2 in_s inn  1meg

* latch in reset as the preamplifier's load
vck p_ck 0 0
xbck ck_d p_ck vddd 0 sg13g2_buf_1
xlsck vddd vdda 0 ck_d clk_a clkb_a lvl_shift
xcmp vdda 0 pbias slpb inp inn vtrim vmid clkb_a cmp comparator
.csparam vddd_c={vddd}

.control
* Every code at 9 input points, 2 mV apart, within 8 mV of the line: one nested DC sweep, each point starting
* from the last one's solution. A code's balance point vx, the vip at which the first stage's outputs cross,
* is interpolated between the two points around the crossing (the outputs are smooth and odd about it, so a
* straight line is exact to well under 1 uV there). The trim pair joins there; the third stage's outputs
* saturate within 2 mV, where a straight line misplaces the crossing by up to half a point. K rises with
* the code, so the step from c to c + 1 is vx(c + 1) - vx(c).
* The switch tree leaves nodes that only off switches touch, and the matrix turns singular at some codes, so
* the sweep falls back to gmin stepping (4 s a fall-back). 1 TOhm from every node to ground removes that; it
* moves a tap with its 1 MOhm source by 1 ppm.
option rshunt=1e12
let n = 9
dc vfine -0.008 0.008 0.002 vidx 0 63 1
let vod = v(xcmp.o1p) - v(xcmp.o1n)
let f = v(fine)
let k = v(code)
if length(vod) <> 64 * n
  echo dac_steps: the sweep has the wrong number of points
  quit 1
end
let vx = vector(64)
let c = 0
while c < 64
  let crossings = 0
  let j = c * n
  while j < c * n + n - 1
    if vod[j] * vod[j + 1] <= 0 and vod[j] <> vod[j + 1]
      let x = f[j] - vod[j] * (f[j + 1] - f[j]) / (vod[j + 1] - vod[j])
      let kc = k[j]
      let vx[kc] = 0.00112 * (kc - 32) + x
      let crossings = crossings + 1
    end
    let j = j + 1
  end
  if crossings <> 1
    echo dac_steps: $&crossings balance points within 8 mV of the line at sweep index $&c
    quit 1
  end
  let c = c + 1
end

* smallest and largest step, and the code each starts from
let step = vector(63)
let c = 0
while c < 63
  let step[c] = vx[c + 1] - vx[c]
  let c = c + 1
end
let step_min_mv = 1000 * minimum(step)
let step_max_mv = 1000 * maximum(step)
let code_min = -1
let code_max = -1
let c = 0
while c < 63
  if step[c] = minimum(step)
    let code_min = c
  end
  if step[c] = maximum(step)
    let code_max = c
  end
  let c = c + 1
end
if code_min < 0 or code_max < 0
  echo dac_steps: the extreme steps were not found in the list
  quit 1
end
let k0_mv = 1000 * (vx[0] - vx[32])
let k63_mv = 1000 * (vx[63] - vx[32])
print step_min_mv code_min step_max_mv code_max k0_mv k63_mv
* the transfer curve for the datasheet's plot (doc/plots/trim_transfer.py): each code's balance point from
* code 32's, mV, as "transfer CODE MV" lines
let c = 0
while c < 64
  let kc_mv = 1000 * (vx[c] - vx[32])
  echo transfer $&c $&kc_mv
  let c = c + 1
end
.endc
.end
