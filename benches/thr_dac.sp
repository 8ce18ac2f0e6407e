thr_dac bench: static linearity of the threshold DAC over its 64 codes
* ============================================================================
* thr_dac.sp    steered DAC current against the code, clock high
* ============================================================================
* The threshold step of a slicer is the step of this current times the
* slicer's gain, so a step that shrinks, vanishes or turns negative shows
* here first. With the clock held high the steering pair carries the whole
* current, and dp and dn sit where the slicer's integration nodes start
* their evaluation.

.include ../blocks/thr_dac.sp
.include ../blocks/bias.sp

vsup   vdd   0   {vdd}
iref   vdd   iref  20u
ven    en    0   {vdd}
xbias  iref  en  vbn  vcm  vdd  0  bias

* integration nodes of the slicer at the start of evaluation
vdp    dpin  0   1.2
vdn    dnin  0   1.2
vip    dpin  dp  0
vin    dnin  dn  0

vclk   clk   0   {vdd}

vt5    t5    0   0
vt4    t4    0   0
vt3    t3    0   0
vt2    t2    0   0
vt1    t1    0   0
vt0    t0    0   0

xdut   t5  t4  t3  t2  t1  t0  clk  en  dp  dn  vbn  vdd  0  thr_dac

.control
set num_threads=1
let vdv  = @vsup[dc]
let idac = vector(64)
let code = 0
while code < 64
  let k = 0
  while k < 6
    let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
    alter vt$&k dc = $&level
    let k = k + 1
  end
  op
  let idac[code] = i(vin) - i(vip)
  destroy all
  setplot const
  let code = code + 1
end

* the current drawn from dn over dp rises with the code; the step is read in units
* of the mean step over the whole range
let lsb = (idac[63] - idac[0]) / 63
let dnl_max = 0
let step_min = 1e9
let code = 1
while code < 64
  let stepn = (idac[code] - idac[code - 1]) / lsb
  if abs(stepn - 1) > dnl_max
    let dnl_max = abs(stepn - 1)
  end
  if stepn < step_min
    let step_min = stepn
  end
  let code = code + 1
end
let lsb_na = lsb * 1e9
let span_ua = (idac[63] - idac[0]) * 1e6
echo "dnl_max_lsb = $&dnl_max"
echo "step_min_lsb = $&step_min"
echo "lsb_na = $&lsb_na"
echo "span_ua = $&span_ua"

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
