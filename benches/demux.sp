* demux testbench: PRBS7 levels through four decoders, retime chain and 1:2 demux
* ============================================================================
* demux.sp    testbench of the decode, retime chain and demux
* ============================================================================

.include ../blocks/therm2bin.sp
.include ../blocks/demux.sp

.param data_delay=400p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd_dm vdd_dm 0 {vdd}
vdd_tb vdd_tb 0 {vdd}
vdd_ld vdd_ld 0 {vdd}

* ----------------------------------------------------------------------------
* Phase clocks and reset
* ----------------------------------------------------------------------------
vclk0   clk0_s   0 PULSE(0 {vdd} 980p 40p 40p 960p 2n)
rclk0   clk0_s   clk0   200
vclk90  clk90_s  0 PULSE(0 {vdd} 1480p 40p 40p 960p 2n)
rclk90  clk90_s  clk90  200
vclk180 clk180_s 0 PULSE(0 {vdd} 1980p 40p 40p 960p 2n)
rclk180 clk180_s clk180 200
vclk270 clk270_s 0 PULSE(0 {vdd} 2480p 40p 40p 960p 2n)
rclk270 clk270_s clk270 200
vrst    rst_s    0 PWL(0 {vdd} 4.88n {vdd} 4.92n 0)
rrst    rst_s    rst    1k

* ----------------------------------------------------------------------------
* Slicer latch outputs, thermometer code per phase
* ----------------------------------------------------------------------------
* Edges sit on the phase's clock edge and are moved by data_delay, which
* stands in for the slicer's clock to q and is 400 ps (slow) or 150 ps (fast).
vt2_p0 t2_p0s 0 PWL(
+ 0.00n 0 0.98n 0 1.02n {vdd} 2.98n {vdd} 3.02n 0 8.98n 0 9.02n {vdd} 10.98n {vdd} 11.02n 0
+ 12.98n 0 13.02n {vdd} 16.98n {vdd} 17.02n 0 28.98n 0 29.02n {vdd} 30.98n {vdd} 31.02n 0
+ 32.98n 0 33.02n {vdd} 34.98n {vdd} 35.02n 0 40.98n 0 41.02n {vdd} 42.98n {vdd} 43.02n 0
+ 46.98n 0 47.02n {vdd}
+ ) td={data_delay}
rt2_p0 t2_p0s t2_p0 2k
vt1_p0 t1_p0s 0 PWL(
+ 0.00n 0 0.98n 0 1.02n {vdd} 2.98n {vdd} 3.02n 0 8.98n 0 9.02n {vdd} 10.98n {vdd} 11.02n 0
+ 12.98n 0 13.02n {vdd} 16.98n {vdd} 17.02n 0 20.98n 0 21.02n {vdd} 26.98n {vdd} 27.02n 0
+ 28.98n 0 29.02n {vdd} 30.98n {vdd} 31.02n 0 32.98n 0 33.02n {vdd} 34.98n {vdd} 35.02n 0
+ 38.98n 0 39.02n {vdd}
+ ) td={data_delay}
rt1_p0 t1_p0s t1_p0 2k
vt0_p0 t0_p0s 0 PWL(
+ 0.00n 0 0.98n 0 1.02n {vdd} 2.98n {vdd} 3.02n 0 6.98n 0 7.02n {vdd} 16.98n {vdd} 17.02n 0
+ 18.98n 0 19.02n {vdd} 26.98n {vdd} 27.02n 0 28.98n 0 29.02n {vdd} 34.98n {vdd} 35.02n 0
+ 38.98n 0 39.02n {vdd}
+ ) td={data_delay}
rt0_p0 t0_p0s t0_p0 2k
vt2_p1 t2_p1s 0 PWL(
+ 0.00n 0 1.48n 0 1.52n {vdd} 3.48n {vdd} 3.52n 0 15.48n 0 15.52n {vdd} 17.48n {vdd} 17.52n 0
+ 21.48n 0 21.52n {vdd} 25.48n {vdd} 25.52n 0 33.48n 0 33.52n {vdd} 35.48n {vdd} 35.52n 0
+ 37.48n 0 37.52n {vdd} 39.48n {vdd} 39.52n 0 43.48n 0 43.52n {vdd} 45.48n {vdd} 45.52n 0
+ 47.48n 0 47.52n {vdd}
+ ) td={data_delay}
rt2_p1 t2_p1s t2_p1 2k
vt1_p1 t1_p1s 0 PWL(
+ 0.00n 0 1.48n 0 1.52n {vdd} 3.48n {vdd} 3.52n 0 9.48n 0 9.52n {vdd} 11.48n {vdd} 11.52n 0
+ 15.48n 0 15.52n {vdd} 17.48n {vdd} 17.52n 0 21.48n 0 21.52n {vdd} 25.48n {vdd} 25.52n 0
+ 27.48n 0 27.52n {vdd} 31.48n {vdd} 31.52n 0 33.48n 0 33.52n {vdd} 35.48n {vdd} 35.52n 0
+ 37.48n 0 37.52n {vdd} 41.48n {vdd} 41.52n 0 43.48n 0 43.52n {vdd}
+ ) td={data_delay}
rt1_p1 t1_p1s t1_p1 2k
vt0_p1 t0_p1s 0 PWL(
+ 0.00n 0 1.48n 0 1.52n {vdd} 3.48n {vdd} 3.52n 0 5.48n 0 5.52n {vdd} 19.48n {vdd} 19.52n 0
+ 21.48n 0 21.52n {vdd} 25.48n {vdd} 25.52n 0 27.48n 0 27.52n {vdd} 35.48n {vdd} 35.52n 0
+ 37.48n 0 37.52n {vdd} 41.48n {vdd} 41.52n 0 43.48n 0 43.52n {vdd}
+ ) td={data_delay}
rt0_p1 t0_p1s t0_p1 2k
vt2_p2 t2_p2s 0 PWL(
+ 0.00n 0 1.98n 0 2.02n {vdd} 3.98n {vdd} 4.02n 0 17.98n 0 18.02n {vdd} 19.98n {vdd} 20.02n 0
+ 23.98n 0 24.02n {vdd} 29.98n {vdd} 30.02n 0 33.98n 0 34.02n {vdd} 35.98n {vdd} 36.02n 0
+ ) td={data_delay}
rt2_p2 t2_p2s t2_p2 2k
vt1_p2 t1_p2s 0 PWL(
+ 0.00n 0 1.98n 0 2.02n {vdd} 3.98n {vdd} 4.02n 0 5.98n 0 6.02n {vdd} 7.98n {vdd} 8.02n 0
+ 11.98n 0 12.02n {vdd} 13.98n {vdd} 14.02n 0 15.98n 0 16.02n {vdd} 21.98n {vdd} 22.02n 0
+ 23.98n 0 24.02n {vdd} 29.98n {vdd} 30.02n 0 33.98n 0 34.02n {vdd} 37.98n {vdd} 38.02n 0
+ 41.98n 0 42.02n {vdd} 43.98n {vdd} 44.02n 0 45.98n 0 46.02n {vdd} 47.98n {vdd} 48.02n 0
+ ) td={data_delay}
rt1_p2 t1_p2s t1_p2 2k
vt0_p2 t0_p2s 0 PWL(
+ 0.00n 0 1.98n 0 2.02n {vdd} 7.98n {vdd} 8.02n 0 9.98n 0 10.02n {vdd} 37.98n {vdd} 38.02n 0
+ 41.98n 0 42.02n {vdd} 43.98n {vdd} 44.02n 0 45.98n 0 46.02n {vdd}
+ ) td={data_delay}
rt0_p2 t0_p2s t0_p2 2k
vt2_p3 t2_p3s 0 PWL(
+ 0.00n 0 40.48n 0 40.52n {vdd} 42.48n {vdd} 42.52n 0 44.48n 0 44.52n {vdd} 46.48n {vdd}
+ 46.52n 0
+ ) td={data_delay}
rt2_p3 t2_p3s t2_p3 2k
vt1_p3 t1_p3s 0 PWL(
+ 0.00n 0 2.48n 0 2.52n {vdd} 4.48n {vdd} 4.52n 0 16.48n 0 16.52n {vdd} 18.48n {vdd} 18.52n 0
+ 28.48n 0 28.52n {vdd} 32.48n {vdd} 32.52n 0 40.48n 0 40.52n {vdd} 42.48n {vdd} 42.52n 0
+ 44.48n 0 44.52n {vdd} 46.48n {vdd} 46.52n 0
+ ) td={data_delay}
rt1_p3 t1_p3s t1_p3 2k
vt0_p3 t0_p3s 0 PWL(
+ 0.00n 0 2.48n 0 2.52n {vdd} 4.48n {vdd} 4.52n 0 8.48n 0 8.52n {vdd} 10.48n {vdd} 10.52n 0
+ 12.48n 0 12.52n {vdd} 14.48n {vdd} 14.52n 0 16.48n 0 16.52n {vdd} 18.48n {vdd} 18.52n 0
+ 20.48n 0 20.52n {vdd} 34.48n {vdd} 34.52n 0 40.48n 0 40.52n {vdd} 42.48n {vdd} 42.52n 0
+ 44.48n 0 44.52n {vdd} 48.48n {vdd} 48.52n 0
+ ) td={data_delay}
rt0_p3 t0_p3s t0_p3 2k

* ----------------------------------------------------------------------------
* Decoders and demux
* ----------------------------------------------------------------------------
xt2b_p0 t2_p0 t1_p0 t0_p0 b1_p0 b0_p0 vdd_tb 0 therm2bin
xt2b_p1 t2_p1 t1_p1 t0_p1 b1_p1 b0_p1 vdd_tb 0 therm2bin
xt2b_p2 t2_p2 t1_p2 t0_p2 b1_p2 b0_p2 vdd_tb 0 therm2bin
xt2b_p3 t2_p3 t1_p3 t0_p3 b1_p3 b0_p3 vdd_tb 0 therm2bin
xdm b1_p0 b0_p0 b1_p1 b0_p1 b1_p2 b0_p2 b1_p3 b0_p3 clk0 clk90 clk180 clk270 rst
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdd_dm 0 demux

* ----------------------------------------------------------------------------
* Logic inputs, one gate and 18 fF of wire each
* ----------------------------------------------------------------------------
xld_clk250 clk250 ld_clk250 vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_clk250  clk250 0 18f
xld_d15    d15    ld_d15    vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d15     d15    0 18f
xld_d14    d14    ld_d14    vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d14     d14    0 18f
xld_d13    d13    ld_d13    vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d13     d13    0 18f
xld_d12    d12    ld_d12    vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d12     d12    0 18f
xld_d11    d11    ld_d11    vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d11     d11    0 18f
xld_d10    d10    ld_d10    vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d10     d10    0 18f
xld_d9     d9     ld_d9     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d9      d9     0 18f
xld_d8     d8     ld_d8     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d8      d8     0 18f
xld_d7     d7     ld_d7     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d7      d7     0 18f
xld_d6     d6     ld_d6     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d6      d6     0 18f
xld_d5     d5     ld_d5     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d5      d5     0 18f
xld_d4     d4     ld_d4     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d4      d4     0 18f
xld_d3     d3     ld_d3     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d3      d3     0 18f
xld_d2     d2     ld_d2     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d2      d2     0 18f
xld_d1     d1     ld_d1     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d1      d1     0 18f
xld_d0     d0     ld_d0     vdd_ld 0 demux_inv wn=0.42 wp=0.84
cw_d0      d0     0 18f

* ----------------------------------------------------------------------------
* Setup probe
* ----------------------------------------------------------------------------
* A spare flop on clk0 sees its data toggle 15 ps later in every cycle, from
* 340 ps before the edge down to 10 ps. The last cycle it still captures
* gives its setup time at this corner, or 10 ps as a bound.
vprobe probe_s 0 PWL(
+ 0 0 0.640n 0 0.680n {vdd} 2.655n {vdd} 2.695n 0 4.670n 0 4.710n {vdd} 6.685n {vdd} 6.725n 0
+ 8.700n 0 8.740n {vdd} 10.715n {vdd} 10.755n 0 12.730n 0 12.770n {vdd} 14.745n {vdd}
+ 14.785n 0 16.760n 0 16.800n {vdd} 18.775n {vdd} 18.815n 0 20.790n 0 20.830n {vdd}
+ 22.805n {vdd} 22.845n 0 24.820n 0 24.860n {vdd} 26.835n {vdd} 26.875n 0 28.850n 0
+ 28.890n {vdd} 30.865n {vdd} 30.905n 0 32.880n 0 32.920n {vdd} 34.895n {vdd} 34.935n 0
+ 36.910n 0 36.950n {vdd} 38.925n {vdd} 38.965n 0 40.940n 0 40.980n {vdd} 42.955n {vdd}
+ 42.995n 0 44.970n 0 45.010n {vdd} 46.985n {vdd} 47.025n 0
+ )
rprobe probe_s probe_d 1k
xprobe probe_d clk0 probe_q vdd_ld 0 demux_dff

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.option klu

.control
save vdd_dm clk0 clk250 i(vdd_dm) i(vdd_tb) probe_d probe_q
save d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
save t2_p0 t1_p0 t0_p0 b1_p0 b0_p0
save t2_p1 t1_p1 t0_p1 b1_p1 b0_p1
save t2_p2 t1_p2 t0_p2 b1_p2 b0_p2
save t2_p3 t1_p3 t0_p3 b1_p3 b0_p3
save xdm.ck0 xdm.ck90 xdm.ck180 xdm.divp xdm.divn xdm.p0b1d xdm.p0b0d
save xdm.q1_p0b1 xdm.q1_p0b0 xdm.q1_p1b1 xdm.q1_p1b0 xdm.q1_p2b1 xdm.q1_p2b0 xdm.q1_p3b1 xdm.q1_p3b0
save xdm.q2_p0b1 xdm.q2_p0b0 xdm.q2_p1b1 xdm.q2_p1b0 xdm.q2_p2b1 xdm.q2_p2b0 xdm.q2_p3b1 xdm.q2_p3b0
save xdm.w_p0b1 xdm.w_p0b0 xdm.w_p1b1 xdm.w_p1b0 xdm.w_p2b1 xdm.w_p2b0 xdm.w_p3b1 xdm.w_p3b0
save xdm.h_p0b1 xdm.h_p0b0 xdm.h_p1b1 xdm.h_p1b0 xdm.h_p2b1 xdm.h_p2b0 xdm.h_p3b1 xdm.h_p3b0

* sent levels, symbol 0 sampled on the first clk0 edge
compose sym values 3 3 3 2 0 0 1 0 0 1 2 0 1 1 0 1 3 2 1 0 1 1 2 1 3 1 1 0 3 3 2 2 0 1 3 0 1
+ 0 2 1 2 3 1 1 2 3 3 1 2 0 3 1 0 2 3 2 3 2 1 2 1 1 1 1 3 3 3 0 0 0 2 0 0 3 0 0 2 2 0 3 3 0
+ 2 0 2 3 0 3 2 2 2 1 3 3 1 0
let nsym = length(sym)

* transfers: data net and the clock net that captures it
set dnet = ( xdm.p0b1d xdm.p0b0d b1_p1 b0_p1 b1_p2 b0_p2 b1_p3 b0_p3 xdm.q1_p0b1 xdm.q1_p0b0
+ xdm.q1_p1b1 xdm.q1_p1b0 xdm.q1_p2b1 xdm.q1_p2b0 xdm.q1_p3b1 xdm.q1_p3b0 xdm.q2_p0b1
+ xdm.q2_p0b0 xdm.q2_p1b1 xdm.q2_p1b0 xdm.q2_p2b1 xdm.q2_p2b0 xdm.q2_p3b1 xdm.q2_p3b0
+ xdm.w_p0b1 xdm.w_p0b0 xdm.w_p1b1 xdm.w_p1b0 xdm.w_p2b1 xdm.w_p2b0 xdm.w_p3b1 xdm.w_p3b0
+ xdm.w_p0b1 xdm.w_p0b0 xdm.w_p1b1 xdm.w_p1b0 xdm.w_p2b1 xdm.w_p2b0 xdm.w_p3b1 xdm.w_p3b0
+ xdm.h_p0b1 xdm.h_p0b0 xdm.h_p1b1 xdm.h_p1b0 xdm.h_p2b1 xdm.h_p2b0 xdm.h_p3b1 xdm.h_p3b0
+ )
set cnet = ( ck0 ck0 ck0 ck0 ck90 ck90 ck180 ck180 ck0 ck0 ck0 ck0 ck0 ck0 ck90 ck90 ck0 ck0
+ ck0 ck0 ck0 ck0 ck0 ck0 divp divp divp divp divp divp divp divp divn divn divn divn divn
+ divn divn divn divn divn divn divn divn divn divn divn
+ )

let run = 0
while run lt 2
  if run eq 1
    alterparam data_delay=150p
    reset
  end
  tran 50p 48n

  * Crossings are found on the raw vectors here. The meas WHEN command with
  * a from= window was seen to return times before the window.
  let vh = 0.5*v(vdd_dm)[0]
  let npt = length(time)
  let t0 = time[0,npt-2]
  let dt = time[1,npt-1] - t0
  let dd = 400p
  if run eq 1
    let dd = 150p
  end

  * rising edges of the clocks
  set clocks = ( clk0 clk250 xdm.ck0 xdm.ck90 xdm.ck180 xdm.divp xdm.divn )
  set names = ( clk0 clk250 ck0 ck90 ck180 divp divn )
  foreach k 1 2 3 4 5 6 7
    set net = $clocks[$k]
    set name = $names[$k]
    let x = v($net)
    let x0 = x[0,npt-2]
    let x1 = x[1,npt-1]
    let rising = (x0 lt vh)*(x1 ge vh)
    let trise = rising*(t0 + (vh - x0)*dt/(x1 - x0 + (x1 eq x0))) + (1 - rising)
    let edges = vector(30)*0
    let count = 0
    let te = 0
    while count lt 30
      let te = vecmin(trise + (trise le te))
      if te ge 1
        break
      end
      let edges[count] = te
      let count = count + 1
    end
    let e_$name = edges
    let n_$name = count
  end

  * words, one on each clk250 rising edge after the pipeline has filled
  let tws = vector(16)*0
  let nw = 0
  let i = 0
  while i lt n_clk250
    if e_clk250[i] gt 12.5n
      let tws[nw] = e_clk250[i]
      let nw = nw + 1
    end
    let i = i + 1
  end

  let rx = vector(8*nw)*0
  let w = 0
  while w lt nw
    let tw = tws[w]
    meas tran s0 find v(d0) at=$&tw
    meas tran s1 find v(d1) at=$&tw
    meas tran s2 find v(d2) at=$&tw
    meas tran s3 find v(d3) at=$&tw
    meas tran s4 find v(d4) at=$&tw
    meas tran s5 find v(d5) at=$&tw
    meas tran s6 find v(d6) at=$&tw
    meas tran s7 find v(d7) at=$&tw
    meas tran s8 find v(d8) at=$&tw
    meas tran s9 find v(d9) at=$&tw
    meas tran s10 find v(d10) at=$&tw
    meas tran s11 find v(d11) at=$&tw
    meas tran s12 find v(d12) at=$&tw
    meas tran s13 find v(d13) at=$&tw
    meas tran s14 find v(d14) at=$&tw
    meas tran s15 find v(d15) at=$&tw
    let rx[8*w+0] = 2*(s1 gt vh) + (s0 gt vh)
    let rx[8*w+1] = 2*(s3 gt vh) + (s2 gt vh)
    let rx[8*w+2] = 2*(s5 gt vh) + (s4 gt vh)
    let rx[8*w+3] = 2*(s7 gt vh) + (s6 gt vh)
    let rx[8*w+4] = 2*(s9 gt vh) + (s8 gt vh)
    let rx[8*w+5] = 2*(s11 gt vh) + (s10 gt vh)
    let rx[8*w+6] = 2*(s13 gt vh) + (s12 gt vh)
    let rx[8*w+7] = 2*(s15 gt vh) + (s14 gt vh)
    let w = w + 1
  end

  * one symbol offset for all words
  let besterr = nw + 1
  let bestbase = 0
  let base = 0
  while base le nsym - 8*nw
    let err = 0
    let w = 0
    while w lt nw
      let bad = 0
      let j = 0
      while j lt 8
        if rx[8*w+j] ne sym[base+8*w+j]
          let bad = 1
        end
        let j = j + 1
      end
      let err = err + bad
      let w = w + 1
    end
    if err lt besterr
      let besterr = err
      let bestbase = base
    end
    let base = base + 4
  end
  let latency = tws[0] - e_clk0[bestbase/4]

  * last d change before each capture edge
  let tlast = vector(16)*0
  foreach bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
    let x = v($bit)
    let x0 = x[0,npt-2]
    let x1 = x[1,npt-1]
    let edge = ((x0 - vh)*(x1 - vh)) lt 0
    let tcross = edge*(t0 + (vh - x0)*dt/(x1 - x0 + (x1 eq x0))) + (1 - edge)
    let w = 0
    while w lt nw
      let tw = tws[w]
      let last = vecmax(tcross*(tcross lt tw)*(tcross gt tw - 3.9n))
      if last gt tlast[w]
        let tlast[w] = last
      end
      let w = w + 1
    end
  end
  let dtoclk = 1
  let w = 0
  while w lt nw
    if (tlast[w] gt 0) and (tws[w] - tlast[w] lt dtoclk)
      let dtoclk = tws[w] - tlast[w]
    end
    let w = w + 1
  end

  * setup window before, or hold window after, every capture edge
  let worst = 1
  foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48
    set clock = $cnet[$pair]
    set data = $dnet[$pair]
    let x = v($data)
    let x0 = x[0,npt-2]
    let x1 = x[1,npt-1]
    let edge = ((x0 - vh)*(x1 - vh)) lt 0
    let tcross = edge*(t0 + (vh - x0)*dt/(x1 - x0 + (x1 eq x0))) + (1 - edge)
    let edges = e_$clock
    let nedges = n_$clock
    let m = 0
    while m lt nedges
      let te = edges[m]
      if (te gt 13n) and (te lt 46n)
        if run eq 0
          let last = vecmax(tcross*(tcross lt te)*(tcross gt te - 1.9n))
          if (last gt 0) and (te - last lt worst)
            let worst = te - last
          end
        else
          let first = vecmin(tcross + (tcross le te) + (tcross ge te + 1.9n))
          if (first lt 1) and (first - te lt worst)
            let worst = first - te
          end
        end
      end
      let m = m + 1
    end
  end

  * decode delay, first thermometer edge to last output edge
  let tdecode = 0
  let k = 0
  foreach phase p0 p1 p2 p3
    let tfirst = vector(24)*0 + 1
    let tlast = vector(24)*0
    foreach node t2_$phase t1_$phase t0_$phase b1_$phase b0_$phase
      let x = v($node)
      let x0 = x[0,npt-2]
      let x1 = x[1,npt-1]
      let edge = ((x0 - vh)*(x1 - vh)) lt 0
      let tcross = edge*(t0 + (vh - x0)*dt/(x1 - x0 + (x1 eq x0))) + (1 - edge)
      let n = 3
      while n lt 22
        let tlo = 1n + 2n*n + 0.5n*k + dd - 0.15n
        let thi = tlo + 0.75n
        let first = vecmin(tcross + (tcross le tlo) + (tcross ge thi))
        let last = vecmax(tcross*(tcross gt tlo)*(tcross lt thi))
        if first lt tfirst[n]
          let tfirst[n] = first
        end
        if last gt tlast[n]
          let tlast[n] = last
        end
        let n = n + 1
      end
    end
    let n = 3
    while n lt 22
      if (tfirst[n] lt 1) and (tlast[n] - tfirst[n] gt tdecode)
        let tdecode = tlast[n] - tfirst[n]
      end
      let n = n + 1
    end
    let k = k + 1
  end

  meas tran idemux avg i(vdd_dm) from=13n to=47n
  meas tran idecode avg i(vdd_tb) from=13n to=47n

  if run eq 0
    * setup time of the probe flop
    let x = v(probe_d)
    let x0 = x[0,npt-2]
    let x1 = x[1,npt-1]
    let edge = ((x0 - vh)*(x1 - vh)) lt 0
    let tcross = edge*(t0 + (vh - x0)*dt/(x1 - x0 + (x1 eq x0))) + (1 - edge)
    let tsetup = -1
    let passing = 1
    let n = 0
    while n lt n_clk0
      let te = e_clk0[n]
      let tq = te + 1.2n
      if (passing eq 1) and (tq lt 48n)
        let tdata = vecmax(tcross*(tcross lt te)*(tcross gt te - 1n))
        meas tran qv find v(probe_q) at=$&tq
        let want = 1 - (n - 2*floor(n/2))
        if ((qv gt vh) eq want) and (tdata gt 0)
          let tsetup = te - tdata
        else
          let passing = 0
        end
      end
      let n = n + 1
    end

    let errors = besterr
    let latency_ns = latency*1e9
    let latency_ui = latency/500p
    let setup_margin_ps = (worst - tsetup)*1e12
    let flop_setup_ps = tsetup*1e12
    let d_to_clk250_ps = dtoclk*1e12
    let therm2bin_delay_ps = tdecode*1e12
    let demux_current_ma = -idemux*1e3
    let therm2bin_current_ma = -idecode*1e3
    echo "word_errors = $&errors"
    echo "words_compared = $&nw"
    echo "latency_ns = $&latency_ns"
    echo "latency_ui = $&latency_ui"
    echo "setup_margin_ps = $&setup_margin_ps"
    echo "flop_setup_ps = $&flop_setup_ps"
    echo "d_to_clk250_ps = $&d_to_clk250_ps"
    echo "therm2bin_delay_ps = $&therm2bin_delay_ps"
    echo "demux_current_ma = $&demux_current_ma"
    echo "therm2bin_current_ma = $&therm2bin_current_ma"
  else
    let errors = besterr
    let latency_ns = latency*1e9
    let hold_slack_ps = worst*1e12
    echo "word_errors_fast = $&errors"
    echo "words_compared_fast = $&nw"
    echo "latency_ns_fast = $&latency_ns"
    echo "hold_slack_ps = $&hold_slack_ps"
  end
  let run = run + 1
end
.endc

.end
