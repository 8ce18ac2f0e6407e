slicer and threshold DAC: span, trim and clock-to-q
* ============================================================================
* slicer.sp    slicer and thr_dac on a loaded phase buffer
* ============================================================================

.include ../blocks/slicer.sp
.include ../blocks/thr_dac.sp
.include ../blocks/phase_buf.sp
.include ../blocks/bias.sp
.include ../blocks/therm2bin.sp

* ----------------------------------------------------------------------------
* Supplies, bias and enable
* ----------------------------------------------------------------------------

* one supply each for the slicer and DAC under test, for the current figures
vsup   vdd   0  {vdd}
vsls   vdds  0  {vdd}
vdas   vdda  0  {vdd}
vdac   vssd  0  0

iref   vdd  iref  20u
xbias  iref  vdd  vbn  vcm  vdd  0  bias

ven    ens  0  {vdd}
ren    ens  en  1k

* ----------------------------------------------------------------------------
* Clock: copy of the clock_gen output stage into the phase buffer
* ----------------------------------------------------------------------------

* 500 MHz, evaluations from 0.1 and 2.1 ns; the second one is read
vclk   clks  0     pulse(0 {vdd} 0.1n 40p 40p 0.96n 2n)
rclk   clks  clka  100
xo1n   clkz  clka  0    0    sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xo1p   clkz  clka  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18
xo2n   clkg  clkz  0    0    sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xo2p   clkg  clkz  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.78 ps=19.78
cwg    clkg  0     10f

xpb    clkg  en  clk  vdd  0  phase_buf

* demux clock pin
xdmp   dmb  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdmn   dmb  clk  0    0    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

vt5    t5s  0  0
vt4    t4s  0  0
vt3    t3s  0  0
vt2    t2s  0  0
vt1    t1s  0  0
vt0    t0s  0  0
rt5    t5s  t5  1k
rt4    t4s  t4  1k
rt3    t3s  t3  1k
rt2    t2s  t2  1k
rt1    t1s  t1  1k
rt0    t0s  t0  1k

* ----------------------------------------------------------------------------
* Inputs at 1.2 V common mode, CTLE output resistance and wire
* ----------------------------------------------------------------------------

* vsp and vsn add a step to the DC level at 1.5 ns, so the clock-to-q cases
* start from the opposite decision
vip    ipa  0    1.2
vin    ina  0    1.2
vsp    ipb  ipa  pulse(0 0 1.5n 10p 10p 10n 20n)
vsn    inb  ina  pulse(0 0 1.5n 10p 10p 10n 20n)
rip    ipb  inp  500
rin    inb  inn  500
cip    inp  0    30f
cin    inn  0    30f

* ----------------------------------------------------------------------------
* Slicer under test (middle) and the other two slicers of the phase
* ----------------------------------------------------------------------------

xs     inp  inn  clk  en  q   qb   dp   dn   vdds  0  slicer
xd     t5   t4   t3   t2  t1  t0   clk  en   dp    dn  vbn  vdda  vssd  thr_dac

xsu    inp  inn  clk  en  qu  qbu  dpu  dnu  vdd  0  slicer
xsl    inp  inn  clk  en  ql  qbl  dpl  dnl  vdd  0  slicer

* clock pins of their DACs: the clock inverter and the two steering gates
.subckt dac_clock_pin clk vdd vss
xcp    clkb  clk   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn    clkb  clk   vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep    vdd   clk   up   vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen    vdd   clk   un   vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xeq    up    clkb  un   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cup    up    vss   10f
cun    un    vss   10f
.ends dac_clock_pin
xdu    clk  vdd  0  dac_clock_pin
xdl    clk  vdd  0  dac_clock_pin

xt     qu   q    ql   b1  b0  vdd  0  therm2bin

.control
set num_threads=1
option noinit
* Truncation error tighter than the default. trtol=1 kept 20 ps output steps
* within 1 mV of a 2 ps run; trtol=3 moves no decision by more than one
* bisection bracket against it (two samples at tt) for three quarters of the
* CPU, and the default (7) moved the spans by 6 mV.
option trtol=3
let vdv     = @vsup[dc]
let half    = vdv/2
let vcm     = 1.2

* ----------------------------------------------------------------------------
* Thresholds: span below (code 0), span above (code 63), mid code
* ----------------------------------------------------------------------------

* The first transient also reads the clock crossing of the second evaluation
* at the slicer pin, and later ones stop shortly after the read.
let tck2    = 0
let tread   = 0
let tstop   = 3.5n
let tab     = vector(64)*0
let state   = vector(64)*0
let all_ok  = 1

* 7 steps give a 2.9 mV bracket on the spans. Code 32 takes 8 steps (0.7 mV)
* for the untrimmed error, and clock-to-q is read 5 mV past its threshold.
let job = 0
while job < 3
  let nstep = 7
  if job = 0
    let code = 0
    let lo = -0.45
    let hi = -0.08
  end
  if job = 1
    let code = 63
    let lo = 0.08
    let hi = 0.45
  end
  if job = 2
    let code = 32
    let lo = -0.09
    let hi = 0.09
    let nstep = 8
  end
  let k = 0
  while k < 6
    let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
    alter vt$&k dc = $&level
    let k = k + 1
  end
  let sawlo = 0
  let sawhi = 0
  let n = 0
  while n < nstep
    let vd = (lo + hi)/2
    let vp = vcm + vd/2
    let vn = vcm - vd/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 20p $&tstop
    if tread = 0
      meas tran tck when v(clk)=$&half rise=2
      let tr = tck + 1n
      set s_b = "$&tck"
      set s_c = "$&tr"
    end
    meas tran qv find v(q) at=$s_c
    set s_a = "$&qv"
    destroy all
    setplot const
    if tread = 0
      let tck2  = $s_b
      let tread = $s_c
      let tstop = tread + 50p
    end
    let qq = $s_a
    if qq > half
      let hi = vd
      let sawhi = 1
    else
      let lo = vd
      let sawlo = 1
    end
    let n = n + 1
  end
  let tab[code] = (lo + hi)/2
  let state[code] = 2 - sawlo*sawhi
  let job = job + 1
end

* ----------------------------------------------------------------------------
* Trim: the two codes around each target, the nearer one to 0.75 mV
* ----------------------------------------------------------------------------

let targets = vector(3)
let targets[0] = -0.12
let targets[1] = 0
let targets[2] = 0.12
let errors  = vector(3)

let tg = 0
while tg < 3
  let target = targets[tg]
  let vp = vcm + target/2
  let vn = vcm - target/2
  alter vip dc = $&vp
  alter vin dc = $&vn

  * code at which the decision at the target input flips, walked from the
  * straight line through codes 0 and 63
  let cm = floor(63*(target - tab[0])/(tab[63] - tab[0]) + 0.5)
  if cm < 0
    let cm = 0
  end
  if cm > 63
    let cm = 63
  end
  let clo = -1
  let chi = 64
  let n = 0
  while n < 12
    if chi - clo < 2
      break
    end
    if cm < 0
      break
    end
    if cm > 63
      break
    end
    let k = 0
    while k < 6
      let level = vdv*(floor(cm/2^k) - 2*floor(cm/2^(k+1)))
      alter vt$&k dc = $&level
      let k = k + 1
    end
    tran 20p $&tstop
    meas tran qv find v(q) at=$&tread
    set s_a = "$&qv"
    destroy all
    setplot const
    let qq = $s_a
    if qq > half
      let clo = cm
      let cm = cm + 1
    else
      let chi = cm
      let cm = cm - 1
    end
    let n = n + 1
  end
  if chi - clo > 1
    let all_ok = 0
  end
  if clo < 0
    let all_ok = 0
    let clo = 0
  end
  if clo > 62
    let all_ok = 0
    let clo = 62
  end

  * Code below the target, 5 steps over 24 mV. The walk saw it decide high
  * at the target, so only the lower edge of the window must be seen.
  let side = 0
  let best = 1
  while side < 2
    let code = clo + side
    let k = 0
    while k < 6
      let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
      alter vt$&k dc = $&level
      let k = k + 1
    end
    if side = 0
      let lo = target - 0.024
      let hi = target
      let sawlo = 0
      let sawhi = 1
    else
      * The code above is bisected only when one decision shows it nearer.
      let lo = target
      let hi = target + best + 0.00075
      let sawlo = 1
      let sawhi = 0
      let vp = vcm + hi/2
      let vn = vcm - hi/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 20p $&tstop
      meas tran qv find v(q) at=$&tread
      set s_a = "$&qv"
      destroy all
      setplot const
      let qq = $s_a
      if qq > half
        let sawhi = 1
      end
    end
    let n = 0
    while n < 5
      if sawhi = 0
        break
      end
      if hi - lo < 0.0008
        break
      end
      let vd = (lo + hi)/2
      let vp = vcm + vd/2
      let vn = vcm - vd/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 20p $&tstop
      meas tran qv find v(q) at=$&tread
      set s_a = "$&qv"
      destroy all
      setplot const
      let qq = $s_a
      if qq > half
        let hi = vd
      else
        let lo = vd
        let sawlo = 1
      end
      let n = n + 1
    end
    if side = 0
      if sawlo = 0
        let all_ok = 0
      end
      let best = target - (lo + hi)/2
    else
      if sawhi = 1
        let err = (lo + hi)/2 - target
        if err < best
          let best = err
        end
      end
    end
    let side = side + 1
  end
  let errors[tg] = best
  let tg = tg + 1
end

* ----------------------------------------------------------------------------
* Code 32 for the clock-to-q cases
* ----------------------------------------------------------------------------
* The aperture and the decision band are nominal figures, measured by the
* slicer curve of the lane and blocks benches at each corner.

let k = 0
while k < 6
  let level = vdv*(floor(32/2^k) - 2*floor(32/2^(k+1)))
  alter vt$&k dc = $&level
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Clock to q, 5 mV past the code 32 threshold in each direction
* ----------------------------------------------------------------------------

let rise_ok = 0
let fall_ok = 0
if state[32] = 1

  * q rising, currents over one cycle
  alter @vsp[pulse] = [ -0.025 0 1.5n 10p 10p 10n 20n ]
  alter @vsn[pulse] = [ 0.025 0 1.5n 10p 10p 10n 20n ]
  let vd = tab[32] + 0.005
  let vp = vcm + vd/2
  let vn = vcm - vd/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 20p 4.5n
  let qpre = -100
  let tcq = -100
  meas tran qpre find v(q) at=$&tck2
  meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=$&tck2
  meas tran isls avg i(vsls) from=2.2n to=4.2n
  meas tran idas avg i(vdas) from=2.2n to=4.2n
  meas tran idac avg i(vdac) from=2.2n to=4.2n
  set s_1 = "$&qpre"
  set s_2 = "$&tcq"
  set s_3 = "$&isls"
  set s_4 = "$&idas"
  set s_5 = "$&idac"
  destroy all
  setplot const
  let r1 = $s_1
  let r2 = $s_2
  let r3 = -1e6*$s_3
  let r4 = -1e6*$s_4
  let r5 = 1e6*$s_5
  let r6 = r3 + r4
  if r1 < half
    if r2 > 0
      let rise_ok = 1
      let rise_ps = 1e12*r2
    end
  end

  * q falling, first evaluation kicked high
  alter @vsp[pulse] = [ 0.025 0 1.5n 10p 10p 10n 20n ]
  alter @vsn[pulse] = [ -0.025 0 1.5n 10p 10p 10n 20n ]
  let vd = tab[32] - 0.005
  let vp = vcm + vd/2
  let vn = vcm - vd/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 20p 3.5n
  meas tran qpre find v(q) at=$&tck2
  meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=$&tck2
  set s_1 = "$&qpre"
  set s_2 = "$&tcq"
  destroy all
  setplot const
  let s1 = $s_1
  let s2 = $s_2
  if s1 > half
    if s2 > 0
      let fall_ok = 1
      let fall_ps = 1e12*s2
    end
  end
end

* ----------------------------------------------------------------------------
* Results; a search pinned to its window edge prints nothing
* ----------------------------------------------------------------------------

echo
if state[0] = 1
  let v = 1000*tab[0]
  echo thr_code0_mv = $&v
  let v = -1000*tab[0]
  echo dac_span_below_mv = $&v
end
if state[32] = 1
  let v = 1000*tab[32]
  echo thr_code32_mv = $&v
  let v = abs(1000*tab[32])
  echo untrimmed_error_mv = $&v
end
if state[63] = 1
  let v = 1000*tab[63]
  echo thr_code63_mv = $&v
  echo dac_span_above_mv = $&v
end

let worst = 0
let tg = 0
while tg < 3
  if errors[tg] > 0.1
    let all_ok = 0
  end
  if errors[tg] > worst
    let worst = errors[tg]
  end
  let tg = tg + 1
end
if all_ok = 1
  let v = 1000*worst
  echo trim_error_mv = $&v
end


if rise_ok = 1
  echo clk_to_q_rise_ps = $&rise_ps
end
if fall_ok = 1
  echo clk_to_q_fall_ps = $&fall_ps
end
if rise_ok = 1
  if fall_ok = 1
    let v = rise_ps
    if fall_ps > rise_ps
      let v = fall_ps
    end
    echo clk_to_q_ps = $&v
  end
  echo slicer_supply_ua = $&r3
  echo dac_supply_ua = $&r4
  echo dac_sink_ua = $&r5
  echo total_supply_ua = $&r6
end
.endc
.end
