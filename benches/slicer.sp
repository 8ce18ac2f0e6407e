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
* Every search here and in the trim bisects on the grid of its full window,
* and may start from a part of the window where the threshold is expected,
* with an edge of that part taken as seen (elo, ehi). The edge is simulated
* only when the search ends against it; if the threshold lies past it, the
* part of the same width beyond it is bisected. Each search so ends in the
* bracket of the full bisection. Here the first step is simulated and the
* search goes on in the eighth of the window next to its point for the spans
* (their thresholds lie within 46 mV of 265 mV), in the quarter for code 32
* (within 45 mV of zero): 5 transients for a span and 7 for code 32.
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
  let olo = lo
  let ohi = hi
  let wf  = (hi - lo)/2^nstep
  let k = 0
  while k < 6
    let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
    alter vt$&k dc = $&level
    let k = k + 1
  end
  let sawlo = 0
  let sawhi = 0
  let elo = 0
  let ehi = 0
  let aw = 0
  let n = 0
  let go = 1
  while go = 1
    let mode = 0
    if hi - lo < 1.5*wf
      let mode = 3
      if elo = 1
        let mode = 1
      end
      if ehi = 1
        let mode = 2
      end
    end
    if mode = 3
      let go = 0
    else
      let vd = (lo + hi)/2
      if mode = 1
        let vd = lo
      end
      if mode = 2
        let vd = hi
      end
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
      if mode = 0
        if qq > half
          let hi = vd
          let sawhi = 1
          let ehi = 0
        else
          let lo = vd
          let sawlo = 1
          let elo = 0
        end
        let n = n + 1
        if n = 1
          let aw = (hi - lo)/4
          if job = 2
            let aw = (hi - lo)/2
          end
          if sawhi = 1
            let lo = hi - aw
            let elo = 1
          else
            let hi = lo + aw
            let ehi = 1
          end
        end
      end
      if mode = 1
        let elo = 0
        if qq > half
          let sawhi = 1
          let hi = vd
          let lo = vd - aw
          if lo > olo + wf/2
            let elo = 1
          else
            let lo = olo
          end
        else
          let sawlo = 1
        end
      end
      if mode = 2
        let ehi = 0
        if qq > half
          let sawhi = 1
        else
          let sawlo = 1
          let lo = vd
          let hi = vd + aw
          if hi < ohi - wf/2
            let ehi = 1
          else
            let hi = ohi
          end
        end
      end
    end
  end
  let tab[code] = (lo + hi)/2
  let state[code] = 2 - sawlo*sawhi
  let job = job + 1
end

* ----------------------------------------------------------------------------
* Trim: the two codes around each target, the nearer one to 0.75 mV
* ----------------------------------------------------------------------------

* Expected thresholds: the nominal curve of this deck (no mismatch, every code
* bisected to 0.5 mV, hand runs at each corner on the blocks of commit 29cfc38,
* schematic) as fractions of its rise from code 0 to code 32 and
* from code 32 to code 63, put on the measured thresholds of codes 0, 32 and
* 63. The shape (the weak bits at codes 16, 32 and 48) moves by up to 5 mV
* between the corners, so the one of the corner nearest the supply is taken;
* mismatch moves it less (within 1.6 mV of every code of sample 1 at tt). It
* only seeds the searches: a wrong guess costs transients, not figures.
compose shape values 0.0000 0.0414 0.0829 0.1243 0.1640 0.2019 0.2416 0.2778 0.3104 0.3466 0.3827 0.4171 0.4515 0.4841 0.5185 0.5511 0.5679 0.6005 0.6314 0.6623 0.6914 0.7222 0.7513 0.7822 0.8060 0.8369 0.8642 0.8933 0.9242 0.9586 0.9894 1.0185 1.0000 0.0311 0.0603 0.0878 0.1154 0.1446 0.1739 0.2032 0.2289 0.2582 0.2875 0.3185 0.3478 0.3789 0.4117 0.4428 0.4561 0.4889 0.5217 0.5546 0.5874 0.6220 0.6584 0.6948 0.7240 0.7604 0.7986 0.8385 0.8767 0.9166 0.9583 1.0000
if vdv < 1.755
  compose shape values 0.0000 0.0409 0.0798 0.1188 0.1559 0.1930 0.2300 0.2671 0.3004 0.3356 0.3707 0.4040 0.4373 0.4705 0.5019 0.5352 0.5570 0.5884 0.6198 0.6511 0.6806 0.7101 0.7395 0.7690 0.7966 0.8260 0.8536 0.8831 0.9106 0.9401 0.9734 1.0029 1.0000 0.0299 0.0579 0.0878 0.1157 0.1456 0.1736 0.2035 0.2295 0.2594 0.2893 0.3211 0.3510 0.3809 0.4127 0.4446 0.4648 0.4966 0.5284 0.5622 0.5959 0.6297 0.6635 0.6991 0.7310 0.7686 0.8042 0.8438 0.8814 0.9209 0.9605 1.0000
end
if vdv > 1.845
  compose shape values 0.0000 0.0432 0.0846 0.1259 0.1636 0.2031 0.2408 0.2785 0.3107 0.3465 0.3824 0.4182 0.4504 0.4844 0.5184 0.5524 0.5662 0.5983 0.6305 0.6645 0.6949 0.7270 0.7574 0.7877 0.8125 0.8428 0.8713 0.9017 0.9320 0.9660 0.9982 1.0322 1.0000 0.0320 0.0622 0.0924 0.1189 0.1491 0.1775 0.2077 0.2324 0.2626 0.2928 0.3266 0.3568 0.3888 0.4209 0.4547 0.4611 0.4931 0.5270 0.5608 0.5929 0.6267 0.6624 0.6981 0.7246 0.7621 0.7996 0.8390 0.8747 0.9158 0.9570 1.0000
end
let pc = vector(64)*0
let seeded = 0
if state[0] = 1
  if state[32] = 1
    if state[63] = 1
      let seeded = 1
    end
  end
end
let c = 0
while c < 64
  if c < 33
    let pc[c] = tab[0] + shape[c]*(tab[32] - tab[0])
  else
    let pc[c] = tab[32] + shape[c]*(tab[63] - tab[32])
  end
  let c = c + 1
end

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
  * straight line through codes 0 and 63. The walk is first made on the
  * expected curve, and the simulated walk starts at the code of the pair it
  * finds whose expected threshold lies nearer the target, so it takes two
  * transients when the expected pair is the one simulated. When both expected
  * thresholds of the pair lie over 1.5 mV from the target (fold), the walk is
  * not simulated: the searches below take the pair's decisions at the target
  * as seen and simulate one only when a search ends against the target; if
  * it differs, the target is done again with the walk.
  let cm = floor(63*(target - tab[0])/(tab[63] - tab[0]) + 0.5)
  if cm < 0
    let cm = 0
  end
  if cm > 63
    let cm = 63
  end
  let fold = 0
  let plo = 0
  if seeded = 1
    let clo = -1
    let chi = 64
    let c = cm
    let n = 0
    while n < 12
      if chi - clo < 2
        break
      end
      if c < 0
        break
      end
      if c > 63
        break
      end
      if pc[c] < target
        let clo = c
        let c = c + 1
      else
        let chi = c
        let c = c - 1
      end
      let n = n + 1
    end
    if chi - clo = 1
      if clo >= 0
        if clo <= 62
          let cm = chi
          let dn = pc[chi] - target
          if target - pc[clo] < pc[chi] - target
            let cm = clo
            let dn = target - pc[clo]
          end
          let plo = clo
          if dn > 0.0015
            let fold = 1
          end
        end
      end
    end
  end
  let again = 1
  while again = 1
    let again = 0
    let bad = 0
    if fold = 1
      let clo = plo
    else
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
    end

    * The code expected nearer the target is bisected first (side 0 the code
    * below, side 1 the code above), 5 steps over 24 mV on each side; the walk
    * saw the decisions at the target. The search starts on the 6 mV next to
    * the target (12 mV when the nearer threshold is expected over 5 mV away),
    * and a search that never leaves its far window edge prints nothing. The
    * other code is then bisected only when one decision shows it nearer.
    let near = 0
    let aw = 0.024
    let d0 = 0
    let d1 = 0
    if seeded = 1
      let d0 = target - pc[clo]
      let d1 = pc[clo + 1] - target
      let dn = d0
      if d1 < d0
        let near = 1
        let dn = d1
      end
      let aw = 0.006
      if dn > 0.005
        let aw = 0.012
      end
      if dn > 0.0105
        let aw = 0.024
      end
    end
    let best = 1
    let side = 0
    while side < 2
      let code = clo + near
      if side = 1
        let code = clo + 1 - near
      end
      let k = 0
      while k < 6
        let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
        alter vt$&k dc = $&level
        let k = k + 1
      end
      let elo = 0
      let ehi = 0
      let tlo = 0
      let thi = 0
      let wf = 0.00075
      if side = 0
        * nearer code: its window edge at the target was seen by the walk, or
        * without it is taken as seen (tlo, thi)
        if near = 0
          let olo = target - 0.024
          let ohi = target
          let lo = target - aw
          let hi = target
          let sawlo = 0
          let sawhi = 1 - fold
          let ehi = fold
          let thi = fold
          if aw < 0.02
            let elo = 1
          end
        else
          let olo = target
          let ohi = target + 0.024
          let lo = target
          let hi = target + aw
          let sawlo = 1 - fold
          let sawhi = 0
          let elo = fold
          let tlo = fold
          if aw < 0.02
            let ehi = 1
          end
        end
      else
        * other code, from the target to one bracket past the nearer threshold
        let wf = 0.0008/1.5
        if near = 0
          let lo = target
          let hi = target + best + 0.00075
          let vd = hi
          let sawlo = 1
          let sawhi = 0
        else
          let lo = target - best - 0.00075
          let hi = target
          let vd = lo
          let sawlo = 0
          let sawhi = 1
        end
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
          let sawhi = 1
        else
          let sawlo = 1
        end
        let olo = lo
        let ohi = hi
        * farther than the nearer code: nothing to bisect
        if sawlo*sawhi = 0
          let lo = hi
        else
          * nearer: the search starts on the half away from the target when the
          * threshold is expected there
          let aw = (hi - lo)/2
          if near = 0
            let elo = fold
            let tlo = fold
            if d1 > aw
              let lo = lo + aw
              let elo = 1
            end
          else
            let ehi = fold
            let thi = fold
            if d0 > aw
              let hi = hi - aw
              let ehi = 1
            end
          end
        end
      end
      let n = 0
      let go = 1
      while go = 1
        let mode = 0
        if hi - lo < 1.5*wf
          let mode = 3
          if elo = 1
            let mode = 1
          end
          if ehi = 1
            let mode = 2
          end
        end
        if mode = 3
          let go = 0
        else
          let vd = (lo + hi)/2
          if mode = 1
            let vd = lo
          end
          if mode = 2
            let vd = hi
          end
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
          if mode = 0
            if qq > half
              let hi = vd
              let sawhi = 1
              let ehi = 0
            else
              let lo = vd
              let sawlo = 1
              let elo = 0
            end
            let n = n + 1
          end
          * an edge at the target taken as seen and not so: the pair is not
          * the expected one, and the target is done again with the walk
          if mode = 1
            let elo = 0
            if qq > half
              let sawhi = 1
              let hi = vd
              let lo = vd - aw
              if vd < olo + wf/2
                let bad = 1
                let go = 0
              end
              if lo > olo + wf/2
                let elo = 1
              else
                let lo = olo
                let elo = tlo
              end
            else
              let sawlo = 1
            end
          end
          if mode = 2
            let ehi = 0
            if qq > half
              let sawhi = 1
            else
              let sawlo = 1
              let lo = vd
              let hi = vd + aw
              if vd > ohi - wf/2
                let bad = 1
                let go = 0
              end
              if hi < ohi - wf/2
                let ehi = 1
              else
                let hi = ohi
                let ehi = thi
              end
            end
          end
        end
      end
      if bad = 1
        let side = 2
      else
        if side = 0
          if sawlo*sawhi = 0
            let all_ok = 0
          end
          let best = abs((lo + hi)/2 - target)
        else
          if sawlo*sawhi = 1
            let err = abs((lo + hi)/2 - target)
            if err < best
              let best = err
            end
          end
        end
        let side = side + 1
      end
    end
    if bad = 1
      let fold = 0
      let again = 1
    end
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

  * q rising, currents over one cycle; the run stops 50 ps past the cycle
  alter @vsp[pulse] = [ -0.025 0 1.5n 10p 10p 10n 20n ]
  alter @vsn[pulse] = [ 0.025 0 1.5n 10p 10p 10n 20n ]
  let vd = tab[32] + 0.005
  let vp = vcm + vd/2
  let vn = vcm - vd/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 20p 4.25n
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

  * q falling, first evaluation kicked high, read up to the searches' stop
  alter @vsp[pulse] = [ 0.025 0 1.5n 10p 10p 10n 20n ]
  alter @vsn[pulse] = [ -0.025 0 1.5n 10p 10p 10n 20n ]
  let vd = tab[32] - 0.005
  let vp = vcm + vd/2
  let vn = vcm - vd/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 20p $&tstop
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

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc
.end
