* ============================================================================
* ctle.sp    single-stage CTLE with switched degeneration
* ============================================================================

.subckt ctle inp inn outp outn c2 c1 c0 en null vbn vdd vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------

* loads, four 2.4k units in parallel each side
* 600 ohm: 1 mA sets the output 0.6 V under vdd at tt
xrlp0 vdd outp vss sky130_fd_pr__res_high_po w=2 l=13.53
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=2 l=13.53
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=2 l=13.53
xrlp3 vdd outp vss sky130_fd_pr__res_high_po w=2 l=13.53
xrln0 vdd outn vss sky130_fd_pr__res_high_po w=2 l=13.53
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=2 l=13.53
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=2 l=13.53
xrln3 vdd outn vss sky130_fd_pr__res_high_po w=2 l=13.53

* input pair, 32 two-finger cells, shared source
* 128 um in weak inversion lowers vgs for tail headroom at ss
xm1   outp inn sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 m=32
xm2   outn inp sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 m=32

* degeneration
* 3.3k with the tails' output conductance sets the 0.45 low-frequency gain
xrs   sp sn vss sky130_fd_pr__res_high_po w=2 l=18.8

* split tail, 32 two-finger cells, shared drain
* 80 um: 50 mV above vdsat at the outer level at ss, small drain cap
xmtp  sp g vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 m=32
xmtn  sn g vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 m=32

* source wiring
* 30 um met1 from the pair to Rs and the cap array
cw_sp sp vss 5f
cw_sn sn vss 5f

* ----------------------------------------------------------------------------
* Switched degeneration capacitor
* ----------------------------------------------------------------------------

* The caps go from each source to ground through the switch, so the switch
* source sits at vss and sees the full gate drive. Each 5.5 um unit is
* 64 fF, 32 fF across Rs.

* bit 0, one unit each side
* switch: 400 ohm, well under the 2.5 kohm of one unit at 1 GHz
xcp00 sp kp0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn00 sn kn0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xmkp0 kp0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmkn0 kn0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bit 1, two units each side
* switch scaled with the cap
xcp10 sp kp1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcp11 sp kp1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn10 sn kn1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn11 sn kn1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xmkp1 kp1 c1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkn1 kn1 c1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 2, four units each side
* switch scaled with the cap
xcp20 sp kp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcp21 sp kp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcp22 sp kp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcp23 sp kp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn20 sn kn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn21 sn kn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn22 sn kn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn23 sn kn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xmkp2 kp2 c2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkn2 kn2 c2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Input null switch
* ----------------------------------------------------------------------------

* null inverter
* drives 60 um of pfet gate, static control
xnip  nullb null vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnin  nullb null vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The inputs sit near 1.2 V, where an nfet alone barely turns on, so the
* shunt is a transmission gate. It only has to hold the inputs together
* while the far end idles, because the pads are AC coupled.
* 150 ohm on at 1.2 V, 20 fF a side when off
xmnn  inp null inn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnp  inp nullb inn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* input wiring
* 20 um met2 from the termination
cw_inp inp vss 3f
cw_inn inn vss 3f

* ----------------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------------

* A tail current fixed by vbn would move the output common mode with the
* poly spread (1.05 V at ss, 1.36 V at ff). The replica instead sets the tail
* to (vdd - vcm)/RL, so the output common mode follows the input common mode.

* common-mode sense
* 10k each, no DC load on the pads
xrcp  inp cms vss sky130_fd_pr__res_high_po w=0.5 l=14.4
xrcn  inn cms vss sky130_fd_pr__res_high_po w=0.5 l=14.4
* 0.5 pF, filters the sense to about 60 MHz
xccm  cms vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* replica half circuit, one cell of each main device
* 8 units in series: 32 x RL for 1/32 of the half current
xrr0  vdd x0  vss sky130_fd_pr__res_high_po w=2 l=13.53
xrr1  x0  x1  vss sky130_fd_pr__res_high_po w=2 l=13.53
xrr2  x1  x2  vss sky130_fd_pr__res_high_po w=2 l=13.53
xrr3  x2  x3  vss sky130_fd_pr__res_high_po w=2 l=13.53
xrr4  x3  x4  vss sky130_fd_pr__res_high_po w=2 l=13.53
xrr5  x4  x5  vss sky130_fd_pr__res_high_po w=2 l=13.53
xrr6  x5  x6  vss sky130_fd_pr__res_high_po w=2 l=13.53
xrr7  x6  xr  vss sky130_fd_pr__res_high_po w=2 l=13.53
* one pair cell
xmpr  xr cms sr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
* one tail cell
xmtr  sr g vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16

* error amplifier, xr against cms
* long pair for gain, 10 uA each side
xmo1  oa cms ot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2  pg xr  ot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide loads keep pg near 0.75 V, so the pair stays saturated
xmo3  oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo4  pg oa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* enable switch
xmo5  ot en ob vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit mirror of vbn: 20 uA
xmo6  ob vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop, 1.8 pF to vdd
xcc   pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail gate driver
* pg near 0.75 V for the 30 uA diode current
xmp   g pg vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
* one tail cell as diode, holds g low-impedance
xmd   g g vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
* tail gate bus
* 60 um met1 along the tail fingers
cw_g  g vss 10f

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* enable inverter
* minimum inverter, static control
xmip  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* en low: driver off, tail gate grounded
* small switches, static
xme1  pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme2  g enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ctle
