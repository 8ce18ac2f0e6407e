slicer and threshold DAC: thresholds, trim and clock-to-q
* ============================================================================
* slicer.sp    threshold, trim and clock-to-q bench for slicer and thr_dac
* ============================================================================

.include ../blocks/slicer.sp
.include ../blocks/thr_dac.sp

* supplies, one per block for the current figures
vsup   vdd   0  {vdd}
vsls   vdds  0  {vdd}
vdas   vdda  0  {vdd}
vdac   vssd  0  0

* bias stand-in
iref   vdd  vbn  20u
xdio   vbn  vbn  0  0  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock, 500 MHz, 1 ns high, edges at 0.2 ns and 2.2 ns
vclk   clks  0  pulse(0 {vdd} 0.18n 40p 40p 0.96n 2n)
rclk   clks  clk  100

* enable and code
ven    ens  0  {vdd}
ren    ens  en  1k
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

* inputs at 1.2 V common mode
* A 100 mV step opposite to the input during the first evaluation leaves q low
* before the second one, which is the one measured.
vip    ip0  0    1.2
vin    in0  0    1.2
vkp    ip1  ip0  pulse(-0.05 0 1.5n 40p 40p 10n 20n)
vkn    in1  in0  pulse(0.05 0 1.5n 40p 40p 10n 20n)
rip    ip1  inp  600
rin    in1  inn  600
cip    inp  0    100f
cin    inn  0    100f

* device under test
xs     inp inn clk en q qb dp dn vdds 0 slicer
xd     t5 t4 t3 t2 t1 t0 clk en dp dn vbn vdda vssd thr_dac

* therm2bin-like load
.subckt load_inv a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends load_inv
xl1    q   l1  vdd  0  load_inv
xl2    q   l2  vdd  0  load_inv
xl3    qb  l3  vdd  0  load_inv
xl4    qb  l4  vdd  0  load_inv

.control
option noinit
* tight truncation error keeps 20 ps output steps within 1 mV of a 2 ps run
option trtol=1
let vdv     = @vsup[dc]
let half    = vdv/2
let vcm     = 1.2
let span    = 0.32
let nfull   = 10
let nnear   = 7
let near    = 0.04
let edge    = 0.005
let ncode   = 7

let tab     = vector(64)*0
let state   = vector(64)*0
let codes   = vector(5)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 32
let codes[3] = 48
let codes[4] = 63
let targets = vector(3)
let targets[0] = -0.12
let targets[1] = 0
let targets[2] = 0.12
let cand    = vector(6)
let lowlim  = vector(6)
let highlim = vector(6)
let steps   = vector(6)
let trim_ok = vector(3)+1

* jobs 0-4 measure the listed codes, jobs 5-10 the two codes around each target
let job = 0
while job < 11
  setplot const
  if job < 5
    let code = codes[job]
    let lo = -span
    let hi = span
    let nstep = nfull
  else
    let tg = floor((job - 5)/2)
    let side = job - 5 - 2*tg
    let target = targets[tg]

    * code search: q high at v = target means the threshold of that code is below it
    if side = 0
      let vp = vcm + target/2
      let vn = vcm - target/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      let clo = 0
      let chi = 63
      let n = 0
      while n < ncode
        if chi - clo > 1
          let cm = floor((clo + chi)/2)
          let k = 0
          while k < 6
            let level = vdv*(floor(cm/2^k) - 2*floor(cm/2^(k+1)))
            alter vt$&k dc = $&level
            let k = k + 1
          end
          tran 20p 3.0n
          let qv = -100
          meas tran qv find v(q) at=2.95n
          let qq = qv
          set qs = "$&qq"
          destroy all
          setplot const
          if $qs < -50
            let trim_ok[tg] = 0
          end
          if $qs > $&half
            let clo = cm
          else
            let chi = cm
          end
        end
        let n = n + 1
      end
      let cand[2*tg] = clo
      let cand[2*tg+1] = chi

      * a tested neighbour lies within a few steps of the target
      let lowlim[2*tg] = -span
      let highlim[2*tg] = span
      let steps[2*tg] = nfull
      if clo > 0
        let lowlim[2*tg] = target - near
        let highlim[2*tg] = target + edge
        let steps[2*tg] = nnear
      end
      let lowlim[2*tg+1] = -span
      let highlim[2*tg+1] = span
      let steps[2*tg+1] = nfull
      if chi < 63
        let lowlim[2*tg+1] = target - edge
        let highlim[2*tg+1] = target + near
        let steps[2*tg+1] = nnear
      end
    end
    let code = cand[job - 5]
    let lo = lowlim[job - 5]
    let hi = highlim[job - 5]
    let nstep = steps[job - 5]
  end

  * threshold search on the differential input
  if state[code] = 0
    let k = 0
    while k < 6
      let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
      alter vt$&k dc = $&level
      let k = k + 1
    end
    let lo0 = lo
    let hi0 = hi
    let good = 1
    let n = 0
    while n < nstep
      let vd = (lo + hi)/2
      let vp = vcm + vd/2
      let vn = vcm - vd/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 20p 3.0n
      let qv = -100
      meas tran qv find v(q) at=2.95n
      let qq = qv
      set qs = "$&qq"
      destroy all
      setplot const
      if $qs < -50
        let good = 0
      end
      if $qs > $&half
        let hi = vd
      else
        let lo = vd
      end
      let n = n + 1
    end
    * a search pinned to its window edge did not find the flip
    if lo = lo0
      let good = 0
    end
    if hi = hi0
      let good = 0
    end
    let tab[code] = (lo + hi)/2
    let state[code] = 2 - good
  end
  let job = job + 1
end

* clock to q, 5 mV past the code 32 threshold in each direction
setplot const
let rise_ok = 0
let fall_ok = 0
if state[32] = 1
  let k = 0
  while k < 6
    let level = vdv*(floor(32/2^k) - 2*floor(32/2^(k+1)))
    alter vt$&k dc = $&level
    let k = k + 1
  end

  * q rising, currents over one cycle
  let vd = tab[32] + 0.005
  let vp = vcm + vd/2
  let vn = vcm - vd/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 20p 4.2n
  let qpre = -100
  let tcq = -100
  let isls = 0
  let idas = 0
  let idac = 0
  meas tran qpre find v(q) at=2.15n
  meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=2.1n
  meas tran isls avg i(vsls) from=2.2n to=4.2n
  meas tran idas avg i(vdas) from=2.2n to=4.2n
  meas tran idac avg i(vdac) from=2.2n to=4.2n
  let r1 = qpre
  let r2 = tcq
  let r3 = -1e6*isls
  let r4 = -1e6*idas
  let r5 = 1e6*idac
  let r6 = -1e6*(isls + idas)
  set s1 = "$&r1"
  set s2 = "$&r2"
  set s3 = "$&r3"
  set s4 = "$&r4"
  set s5 = "$&r5"
  set s6 = "$&r6"
  destroy all
  setplot const
  if $s1 > -50
    if $s1 < $&half
      if $s2 > 0
        let rise_ok = 1
        let rise_ps = 1e12*$s2
      end
    end
  end

  * q falling, first evaluation kicked high
  alter @vkp[pulse] = [ 0.05 0 1.5n 40p 40p 10n 20n ]
  alter @vkn[pulse] = [ -0.05 0 1.5n 40p 40p 10n 20n ]
  let vd = tab[32] - 0.005
  let vp = vcm + vd/2
  let vn = vcm - vd/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 20p 3.0n
  let qpre = -100
  let tcq = -100
  meas tran qpre find v(q) at=2.15n
  meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=2.1n
  let r1 = qpre
  let r2 = tcq
  set s1 = "$&r1"
  set s2 = "$&r2"
  destroy all
  setplot const
  if $s1 > $&half
    if $s2 > 0
      let fall_ok = 1
      let fall_ps = 1e12*$s2
    end
  end
end

* results
echo
if state[0] = 1
  let v = 1000*tab[0]
  echo thr_code0_mv = $&v
  let v = -1000*tab[0]
  echo dac_span_below_mv = $&v
end
if state[16] = 1
  let v = 1000*tab[16]
  echo thr_code16_mv = $&v
end
if state[32] = 1
  let v = 1000*tab[32]
  echo thr_code32_mv = $&v
  let v = abs(1000*tab[32])
  echo untrimmed_error_mv = $&v
end
if state[48] = 1
  let v = 1000*tab[48]
  echo thr_code48_mv = $&v
end
if state[63] = 1
  let v = 1000*tab[63]
  echo thr_code63_mv = $&v
  echo dac_span_above_mv = $&v
end

let worst = 0
let all_ok = 1
let tg = 0
while tg < 3
  let best = 1e3
  let side = 0
  while side < 2
    let code = cand[2*tg + side]
    if state[code] = 1
      let err = abs(tab[code] - targets[tg])
      if err < best
        let best = err
      end
    else
      let all_ok = 0
    end
    let side = side + 1
  end
  if trim_ok[tg] = 0
    let all_ok = 0
  end
  if best > worst
    let worst = best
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
    let v = max(rise_ps, fall_ps)
    echo clk_to_q_ps = $&v
  end
  echo slicer_supply_ua = $s3
  echo dac_supply_ua = $s4
  echo dac_sink_ua = $s5
  echo total_supply_ua = $s6
end
.endc
.end
