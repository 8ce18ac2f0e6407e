* ============================================================================
* thr_dac.sp    6-bit current DAC into the slicer integration nodes
* ============================================================================

* One bit: a current source on each side, the code picks which one is biased.
* Both copies stay on up and un, so their capacitance never depends on the code.
.subckt thr_dac_cell t tb up un bias foot vss n=1
xsp   up    gp    foot  vss  sky130_fd_pr__nfet_01v8  w=0.44 l=0.5  ad=0.13 as=0.13 pd=1.46 ps=1.46 m={n} mult={n}  $ unit 2 uA at tt
xsn   un    gn    foot  vss  sky130_fd_pr__nfet_01v8  w=0.44 l=0.5  ad=0.13 as=0.13 pd=1.46 ps=1.46 m={n} mult={n}  $ matched to xsp
xpp   bias  tb    gp    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}           $ scaled with n, equal gate RC per unit
xzp   gp    t     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}           $ holds the idle copy off
xpn   bias  t     gn    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}           $ as xpp
xzn   gn    tb    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}           $ as xzp
.ends thr_dac_cell

.subckt thr_dac_inv a y vdd vss
xp    y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static code level
xn    y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code level
.ends thr_dac_inv

.subckt thr_dac t5 t4 t3 t2 t1 t0 clk en dp dn vbn vdd vss

* reference
* The fixed part comes from vbn. The long nfet with its gate at en adds a part that
* follows the slicer pair's gm over process, supply and temperature, which holds
* the step near 7.5 mV at all three corners. The split was set by simulation.
xra   pref  vbn   ra    vss  sky130_fd_pr__nfet_01v8  w=1.62 l=0.5  ad=0.47 as=0.47 pd=3.82 ps=3.82  $ about 6 uA from vbn
xre   ra    en    vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, drop under 1 mV
xrt   pref  en    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=7.7  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 5 uA at tt, 3 uA at ss, 9 uA at ff
xp1   pref  pref  vdd   vdd  sky130_fd_pr__pfet_01v8  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, sets the DAC gain spread
xp2   bias  pref  vdd   vdd  sky130_fd_pr__pfet_01v8  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2  $ 1:2 halves the reference branch
xd    bias  bias  vss   vss  sky130_fd_pr__nfet_01v8  w=0.44 l=0.5  ad=0.13 as=0.13 pd=1.46 ps=1.46 m=10 mult=10  $ ten cell units for matching, 6.4:1 to the cells

* code inverters
xi0   t0  t0b  vdd  vss  thr_dac_inv
xi1   t1  t1b  vdd  vss  thr_dac_inv
xi2   t2  t2b  vdd  vss  thr_dac_inv
xi3   t3  t3b  vdd  vss  thr_dac_inv
xi4   t4  t4b  vdd  vss  thr_dac_inv
xi5   t5  t5b  vdd  vss  thr_dac_inv
xic   clk clkb vdd  vss  thr_dac_inv

* binary cells
* A set bit sends its current to dn, which raises the threshold. The extra unit on
* dp puts zero threshold at code 32.
xb0   t0   t0b  up  un  bias  foot  vss  thr_dac_cell n=1
xb1   t1   t1b  up  un  bias  foot  vss  thr_dac_cell n=2
xb2   t2   t2b  up  un  bias  foot  vss  thr_dac_cell n=4
xb3   t3   t3b  up  un  bias  foot  vss  thr_dac_cell n=8
xb4   t4   t4b  up  un  bias  foot  vss  thr_dac_cell n=16
xb5   t5   t5b  up  un  bias  foot  vss  thr_dac_cell n=32
xbx   vss  vdd  up  un  bias  foot  vss  thr_dac_cell n=1
xoff  foot en   vss vss sky130_fd_pr__nfet_01v8  w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 170 uA at under 10 mV

* clock steering
* The cells never switch off, so vbn and the bias node see no clock kick. While
* clk is low the current is dumped to vdd.
xep   dp   clk   up  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small drain load on dp
xen   dn   clk   un  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xep
xdp   vdd  clkb  up  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same size keeps up steady at the switch-over
xdn   vdd  clkb  un  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xdp

* wire loads
cw_bias  bias  vss 5f  $ 40 um met1 across the cells
cw_up    up    vss 3f  $ 25 um met1
cw_un    un    vss 3f  $ 25 um met1

.ends thr_dac
