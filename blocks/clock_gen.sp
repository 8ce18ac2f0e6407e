* ============================================================================
* clock_gen.sp    four-phase 50% clock generator from DLL taps
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

* unit inverter, pfet 2.4x for equal rise and fall
.subckt clock_gen_inv in out vdd vss wn=1 wp=2.4
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_gen_inv

* long-channel inverter, sets the pulse width only
.subckt clock_gen_dly in out vdd vss wn=0.42 wp=1 len=0.3
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_gen_dly

* series nfets doubled; input a is the late one, next to the output
.subckt clock_gen_nand a b out vdd vss wn=2 wp=2.4
xna  out a   mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb  mid b   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa  out a   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb  out b   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_gen_nand

* series pfets doubled; input a is the late one, next to the output
.subckt clock_gen_nor a b out vdd vss wn=1 wp=4.8
xna  out a   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb  out b   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa  out a   mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb  mid b   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_gen_nor

* ----------------------------------------------------------------------------
* Rising-edge pulse generator and single-to-differential converter
* ----------------------------------------------------------------------------

.subckt clock_gen_pulse tap s sb vdd vss

* delayed inverse of the tap, about 200 ps at tt
xd1 tap  d1   vdd vss clock_gen_dly
xd2 d1   d2   vdd vss clock_gen_dly
xd3 d2   d3   vdd vss clock_gen_dly

* low pulse on the rising edge
xpg tap d3 pb vdd vss clock_gen_nand

* inverting branch, fanout 2 per stage into two latch pairs
xa1 pb   pa   vdd vss clock_gen_inv  wn=1.4 wp=3.2
xa2 pa   sb   vdd vss clock_gen_inv  wn=2.8 wp=6.4

* pass gate stands in for one inverter delay
xtn pb   vdd  pt  vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xtp pb   vss  pt  vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xb1 pt   s    vdd vss clock_gen_inv  wn=2.8 wp=6.4

* weak cross-couple aligns s and sb
xk1 s    sb   vdd vss clock_gen_inv  wn=0.84 wp=2
xk2 sb   s    vdd vss clock_gen_inv  wn=0.84 wp=2

* 40 um met1 to the set and reset latches
cw_s  s  vss 6f
cw_sb sb vss 6f
.ends clock_gen_pulse

* ----------------------------------------------------------------------------
* NAND and NOR SR latches, interpolator, latched comparator
* ----------------------------------------------------------------------------

.subckt clock_gen_phase s sb r rb clk vdd vss

* NAND latch, active-low set and reset
xan1 qbn sb  qn  vdd vss clock_gen_nand
xan2 qn  rb  qbn vdd vss clock_gen_nand

* NOR latch, active-high set and reset
xon1 qbo r   qo  vdd vss clock_gen_nor
xon2 qo  s   qbo vdd vss clock_gen_nor

* interpolator, equal halves so the two latch edges average
xiq1 qn  xq  vdd vss clock_gen_inv
xiq2 qo  xq  vdd vss clock_gen_inv
xib1 qbn xqb vdd vss clock_gen_inv
xib2 qbo xqb vdd vss clock_gen_inv

* comparator, keeper at half the driver so it sharpens without holding
xcq  xq  yq  vdd vss clock_gen_inv  wn=2 wp=4.8
xcb  xqb yqb vdd vss clock_gen_inv  wn=2 wp=4.8
xkq  yq  yqb vdd vss clock_gen_inv
xkb  yqb yq  vdd vss clock_gen_inv

* output driver, dummy on yqb keeps the comparator balanced
xo1  yq  z   vdd vss clock_gen_inv  wn=2 wp=4.8
xo2  z   clk vdd vss clock_gen_inv  wn=4 wp=9.6
xod  yqb zd  vdd vss clock_gen_inv  wn=2 wp=4.8

* 60 um met2 to the phase buffer
cw_clk clk vss 10f
.ends clock_gen_phase

* ----------------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------------

.subckt clock_gen tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd vss

* 30 um met1 from the block edge
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f

xp1 tap1 s1 sb1 vdd vss clock_gen_pulse
xp2 tap2 s2 sb2 vdd vss clock_gen_pulse
xp3 tap3 s3 sb3 vdd vss clock_gen_pulse
xp4 tap4 s4 sb4 vdd vss clock_gen_pulse

* set by tap k, reset by tap k+2
xc0   s4 sb4 s2 sb2 clk0   vdd vss clock_gen_phase
xc90  s1 sb1 s3 sb3 clk90  vdd vss clock_gen_phase
xc180 s2 sb2 s4 sb4 clk180 vdd vss clock_gen_phase
xc270 s3 sb3 s1 sb1 clk270 vdd vss clock_gen_phase
.ends clock_gen
