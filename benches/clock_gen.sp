clock_gen and phase_buf: duty, spacing and delay of the four phases
.param fref_mhz=500 duty_pct=50

* A name=value pair given to the wrapper does not replace these defaults,
* because ngspice keeps the last .param; edit this line for other cases.

* ============================================================================
* Sources
* ============================================================================

.param period = {1u/fref_mhz}
.param edge   = 60p
.param width  = {duty_pct/100*period - edge}
.param start  = 200p

.include ../blocks/clock_gen.sp
.include ../blocks/phase_buf.sp

vcg  vdd_cg  0 {vdd}
vpb  vdd_pb  0 {vdd}
vld  vdd_ld  0 {vdd}

* carries the rate into .control, which cannot read a .param
vref fref    0 {fref_mhz}

* taps, a quarter period apart
vt4 t4 0 pulse(0 {vdd} {start}              {edge} {edge} {width} {period})
vt1 t1 0 pulse(0 {vdd} {start+0.25*period}  {edge} {edge} {width} {period})
vt2 t2 0 pulse(0 {vdd} {start+0.5*period}   {edge} {edge} {width} {period})
vt3 t3 0 pulse(0 {vdd} {start+0.75*period}  {edge} {edge} {width} {period})

* VCDL tap buffer output resistance
rt1 t1 tap1 300
rt2 t2 tap2 300
rt3 t3 tap3 300
rt4 t4 tap4 300

* ============================================================================
* Clock generator and phase buffers
* ============================================================================

xcg tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd_cg 0 clock_gen

xb0   clk0   vdd_ld out0   vdd_pb 0 phase_buf
xb90  clk90  vdd_ld out90  vdd_pb 0 phase_buf
xb180 clk180 vdd_ld out180 vdd_pb 0 phase_buf
xb270 clk270 vdd_ld out270 vdd_pb 0 phase_buf

* ============================================================================
* Loads
* ============================================================================

.subckt bench_load clk vdd vss
* slicer tails
xt1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge and DAC switches
xp1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* demux flop clock pins
xf1 clk f1 vdd vss bench_inv
xf2 f1  f2 vdd vss bench_inv
xf3 clk f3 vdd vss bench_inv
xf4 f3  f4 vdd vss bench_inv
xf5 clk f5 vdd vss bench_inv
xf6 f5  f6 vdd vss bench_inv
xf7 clk f7 vdd vss bench_inv
xf8 f7  f8 vdd vss bench_inv
.ends bench_load

.subckt bench_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

xl0   out0   vdd_ld 0 bench_load
xl90  out90  vdd_ld 0 bench_load
xl180 out180 vdd_ld 0 bench_load
xl270 out270 vdd_ld 0 bench_load

* ============================================================================
* Measurements
* ============================================================================

.control
op
let per   = 1e-6/v(fref)
let vth   = 0.5*v(vdd_cg)
let tstop = 200p + 7*per
let tmax  = per/500
set period = "$&per"
set vhalf  = "$&vth"
tran 1p $&tstop 0 $&tmax
let per = $period
let vth = $vhalf

* cycle 4 onwards, when every latch has been set and reset
let tbegin = 200p + 4*per - per/8
meas tran t_tap when v(tap4)=$&vth rise=1 td=$&tbegin
meas tran r0 when v(out0)=$&vth rise=1 td=$&t_tap
meas tran f0 when v(out0)=$&vth fall=1 td=$&r0
meas tran r90 when v(out90)=$&vth rise=1 td=$&r0
meas tran f90 when v(out90)=$&vth fall=1 td=$&r90
meas tran r180 when v(out180)=$&vth rise=1 td=$&r90
meas tran f180 when v(out180)=$&vth fall=1 td=$&r180
meas tran r270 when v(out270)=$&vth rise=1 td=$&r180
meas tran f270 when v(out270)=$&vth fall=1 td=$&r270
meas tran r360 when v(out0)=$&vth rise=1 td=$&r270

let duty_clk0_pct       = 100*(f0-r0)/per
let duty_clk90_pct      = 100*(f90-r90)/per
let duty_clk180_pct     = 100*(f180-r180)/per
let duty_clk270_pct     = 100*(f270-r270)/per
let spacing_0_90_deg    = 360*(r90-r0)/per
let spacing_90_180_deg  = 360*(r180-r90)/per
let spacing_180_270_deg = 360*(r270-r180)/per
let spacing_270_0_deg   = 360*(r360-r270)/per
let duty  = vector(4)
let space = vector(4)
let duty[0]  = duty_clk0_pct
let duty[1]  = duty_clk90_pct
let duty[2]  = duty_clk180_pct
let duty[3]  = duty_clk270_pct
let space[0] = spacing_0_90_deg
let space[1] = spacing_90_180_deg
let space[2] = spacing_180_270_deg
let space[3] = spacing_270_0_deg

let v10 = 0.2*vth
let v90 = 1.8*vth
meas tran er10 when v(out0)=$&v10 rise=1 td=$&t_tap
meas tran er90 when v(out0)=$&v90 rise=1 td=$&t_tap
meas tran ef90 when v(out0)=$&v90 fall=1 td=$&r0
meas tran ef10 when v(out0)=$&v10 fall=1 td=$&r0

let t0 = 200p + 3*per
let t1 = 200p + 7*per
meas tran i_cg avg i(vcg) from=$&t0 to=$&t1
meas tran i_pb avg i(vpb) from=$&t0 to=$&t1

let duty_error_pct  = vecmax(abs(duty - 50))
let phase_error_deg = vecmax(abs(space - 90))
let delay_ps        = 1e12*(r0 - t_tap)
let edge_ps         = 1e12*max(er90 - er10, ef10 - ef90)
let clock_gen_ma    = -1e3*i_cg
let phase_buf_ma    = -1e3*i_pb
echo "duty_clk0_pct = $&duty_clk0_pct"
echo "duty_clk90_pct = $&duty_clk90_pct"
echo "duty_clk180_pct = $&duty_clk180_pct"
echo "duty_clk270_pct = $&duty_clk270_pct"
echo "spacing_0_90_deg = $&spacing_0_90_deg"
echo "spacing_90_180_deg = $&spacing_90_180_deg"
echo "spacing_180_270_deg = $&spacing_180_270_deg"
echo "spacing_270_0_deg = $&spacing_270_0_deg"
echo "duty_error_pct = $&duty_error_pct"
echo "phase_error_deg = $&phase_error_deg"
echo "delay_ps = $&delay_ps"
echo "edge_ps = $&edge_ps"
echo "clock_gen_ma = $&clock_gen_ma"
echo "phase_buf_ma = $&phase_buf_ma"
.endc

.end
