* ============================================================================
* thr_dac.sp    6-bit current DAC into the slicer integration nodes
* ============================================================================

* One bit: n units of a source that never switches off and a code switch to
* each side. The drain node follows up or un through its switch, so its
* capacitance adds to the charge the DAC draws, and equal units share it alike.
.subckt thr_dac_cell t tb up un bias foot vss n=1
xs    cb    bias  foot  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26 m={n} mult={n}  $ long and at high overdrive, for unit matching
xwp   up    tb    cb    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n} mult={n}  $ one minimum switch a unit, so every unit adds the same capacitance
xwn   un    t     cb    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n} mult={n}  $ matched to xwp
.ends thr_dac_cell

.subckt thr_dac_inv a y vdd vss
xp    y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum load on the input
xn    y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum load on the input
.ends thr_dac_inv

.subckt thr_dac t5 t4 t3 t2 t1 t0 clk en dp dn vbn vdd vss

* reference
* The fixed part comes from vbn. The long nfet with its gate at en adds a part that
* follows the slicer pair's gm over process, supply and temperature, which holds
* the step near 8 mV at all three corners.
xra   pref  vbn   ra    vss  sky130_fd_pr__nfet_01v8      w=1.62 l=0.5  ad=0.47 as=0.47 pd=3.82 ps=3.82  $ about 6 uA from vbn
xre   ra    en    vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, drop under 1 mV
xrt   pref  en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=7.7  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 5 uA at tt, 3 uA at ss, 9 uA at ff
xp1   pref  pref  vdd   vdd  sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, sets the DAC gain spread
xp2   bias  pref  vdd   vdd  sky130_fd_pr__pfet_01v8      w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2  $ 1:3, so the reference branch draws a quarter of the cells' bias
xd    bias  bias  vss   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26 m=20 mult=20  $ 20 cell units, 1.1 uA a unit at tt

* steering reference
xp3   vr    pref  vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the reference branch
xdr   vr    vr    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow and long, so vr sits well above the cells' bias
xcr   vss   vr    vss   vss  sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 35 fF against the dump gates' kick

* code inverters
xi0   t0   t0b   vdd  vss  thr_dac_inv
xi1   t1   t1b   vdd  vss  thr_dac_inv
xi2   t2   t2b   vdd  vss  thr_dac_inv
xi3   t3   t3b   vdd  vss  thr_dac_inv
xi4   t4   t4b   vdd  vss  thr_dac_inv
xi5   t5   t5b   vdd  vss  thr_dac_inv

* clock inverter
* Its trip point sits near 0.6 V, so xeq lets go of up and un before the clock
* reaches vr and the steering begins.
xcp   clkb  clk   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, low trip point
xcn   clkb  clk   vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong, falls within 10 ps

* binary cells
* A set bit sends its current to dn, which raises the threshold.
xb0   t0   t0b  up  un  bias  foot  vss  thr_dac_cell n=1
xb1   t1   t1b  up  un  bias  foot  vss  thr_dac_cell n=2
xb2   t2   t2b  up  un  bias  foot  vss  thr_dac_cell n=4
xb3   t3   t3b  up  un  bias  foot  vss  thr_dac_cell n=8
xb4   t4   t4b  up  un  bias  foot  vss  thr_dac_cell n=16
xb5   t5   t5b  up  un  bias  foot  vss  thr_dac_cell n=32
xoff  foot en   vss vss sky130_fd_pr__nfet_01v8      w=10   l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ whole DAC current at under 10 mV

* clock steering
* In reset the current is dumped through gates held at vr, so up and un sit
* near 0.5 V, where xep and xen start to conduct as the clock passes vr, while
* the slicer's tail conducts. Gates at the clock level would keep the steering
* nodes near vdd - Vth and the DAC current would arrive after the decision had
* begun. Each node's swing draws a few fC from dp or dn, so xeq ties up and un
* together in reset. Without it the dump devices' mismatch set the two swings
* apart and added about 6 mV of offset sigma.
xep   dp    clk   up    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ lvt, carries the whole DAC current from up near 0.5 V
xen   dn    clk   un    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matched to xep
xdp   vdd   vr    up    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as xep, so the current moves over as clk passes vr
xdn   vdd   vr    un    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matched to xdp
xeq   up    clkb  un    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ evens up and un in reset, off before the steering

* wire loads
cw_bias  bias  vss 5f  $ 40 um met1 across the cells
cw_up    up    vss 3f  $ 25 um met1
cw_un    un    vss 3f  $ 25 um met1

.ends thr_dac
