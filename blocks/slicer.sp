* ============================================================================
* slicer.sp    StrongARM comparator with NAND SR output latch
* ============================================================================

.subckt slicer inp inn clk en q qb dp dn vdd vss

* input pair
xm1   dp    inp  tail  vss  sky130_fd_pr__nfet_01v8      w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1.4 um2, the largest offset share; wider raises gm over the latch
xm2   dn    inn  tail  vss  sky130_fd_pr__nfet_01v8      w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ matched to xm1

* clocked tail
xm3   tail  clk  foot  vss  sky130_fd_pr__nfet_01v8      w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ pulls tail under 0.1 V within 40 ps at ss
xm4   foot  en   vss   vss  sky130_fd_pr__nfet_01v8      w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58  $ static, wider so it adds little to xm3

* cross-coupled latch
xm5   latp  latn dp    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ lvt starts regeneration while dp is high; 0.9 um2, second offset share
xm6   latn  latp dn    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ matched to xm5
xm7   latp  latn vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small to keep latch node load low
xm8   latn  latp vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matched to xm7

* precharge
xm9   latp  clk  vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26   $ 1 ns reset is ample
xm10  latn  clk  vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26   $ matched to xm9
xm11  dp    clk  vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ restores dp and its cap within the reset, so no decision carries over
xm12  dn    clk  vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matched to xm11

* integration caps
* About 12 fF on each integration node lengthens the integration, so the latch
* devices and the DAC's charge errors refer to the input at a smaller share.
xc1   vss   dp   vss   vss  sky130_fd_pr__nfet_01v8      w=1.5  l=1    ad=0.44  as=0.44  pd=3.58  ps=3.58   $ gate on dp, on while dp is above 0.5 V
xc2   vss   dn   vss   vss  sky130_fd_pr__nfet_01v8      w=1.5  l=1    ad=0.44  as=0.44  pd=3.58  ps=3.58   $ matched to xc1

* SR latch, q side
* The latch node drives the bottom nfet of each stack, where the drain stays low in
* either held state.
xm13  q     latp vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26   $ small, its Miller load sets the hysteresis
xm14  q     qb   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ raises q once xm25 has pulled qb down
xm15  q     qb   sq    vss  sky130_fd_pr__nfet_01v8      w=0.6  l=0.15 ad=0.17  as=0.17  pd=1.78  ps=1.78   $ weak stack moves the trip point up
xm16  sq    latp vss   vss  sky130_fd_pr__nfet_01v8      w=0.6  l=0.15 ad=0.17  as=0.17  pd=1.78  ps=1.78   $ matched to xm15

* SR latch, qb side
xm17  qb    latn vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26   $ mirror of xm13
xm18  qb    q    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ mirror of xm14
xm19  qb    q    sqb   vss  sky130_fd_pr__nfet_01v8      w=0.6  l=0.15 ad=0.17  as=0.17  pd=1.78  ps=1.78   $ mirror of xm15
xm20  sqb   latn vss   vss  sky130_fd_pr__nfet_01v8      w=0.6  l=0.15 ad=0.17  as=0.17  pd=1.78  ps=1.78   $ mirror of xm16

* direct reset
* Each latch node also pulls the opposite output low through an inverter. Without
* it q falls only after qb has risen, and the falling decision took 500 ps at ss.
* The inverters load both latch nodes alike in either held state, so the set
* pfets xm13 and xm17 can stay small.
xm21  rp    latp vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58   $ high trip point, fires early
xm22  rp    latp vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ minimum
xm23  rn    latn vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58   $ mirror of xm21
xm24  rn    latn vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ mirror of xm22
xm25  qb    rp   vss   vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ twice xm18, wins the flip
xm26  q     rn   vss   vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ mirror of xm25

* wire loads
cw_dp  dp  vss 3f   $ 20 um met1 to the DAC
cw_dn  dn  vss 3f   $ 20 um met1 to the DAC
cw_q   q   vss 4f   $ 30 um met1 to therm2bin
cw_qb  qb  vss 4f   $ 30 um met1 to therm2bin

.ends slicer
