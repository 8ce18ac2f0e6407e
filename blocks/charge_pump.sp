* ============================================================================
* charge_pump.sp    DLL charge pump with matched up and down currents
* ============================================================================

* ----------------------------------------------------------------------------
* Op-amp, complementary input pairs
* ----------------------------------------------------------------------------
* An n-pair and a p-pair stage drive one output in parallel, so the input
* range reaches from 0.45 V to vdd-0.3 V. The + input is on the mirror side.
.subckt charge_pump_ota inp inn out vbng vbpt vdd vss

* n pair with p mirror
xtn   tn   vbng vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 20 uA tail
xn1   dn1  inp  tn   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low Vov for input range
xn2   out  inn  tn   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl1  dn1  dn1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ short l keeps the diode drop low
xpl2  out  dn1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p pair with n mirror, own well
xtp   tp   vbpt vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, mirrors the local reference
xp1   dp1  inp  tp   tp   sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ well tied to source for input range
xp2   out  inn  tp   tp   sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnl1  dp1  dp1  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2  out  dp1  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends charge_pump_ota

* ----------------------------------------------------------------------------
* Switches and gate buffers
* ----------------------------------------------------------------------------
* Each switch pair steers its source current between vctrl and the op-amp 1
* output. The common node follows the gates, so the hand-over happens at
* the crossing of the two gate signals and the source never floats.
.subckt charge_pump_nsw d g s vss w=1.68
xm d g s vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends charge_pump_nsw

.subckt charge_pump_psw d g s vdd w=12
xm d g s vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends charge_pump_psw

.subckt charge_pump_inv a y vdd vss wn=0.6 wp=1.2
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends charge_pump_inv

* ----------------------------------------------------------------------------
* Unit current sources, 20 uA each
* ----------------------------------------------------------------------------
.subckt charge_pump_nunit d g vss
xm d g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ bias unit
.ends charge_pump_nunit

.subckt charge_pump_punit d g vdd
xm d g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58           $ low Vov for headroom at the top of vctrl
.ends charge_pump_punit

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb en rate vctrl vbn vdd vss

* enable
xenb  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenbp enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate vbn  en   vbng vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ passes the bias, no dc current
xgoff vbng enb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpoff vbp  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, op-amp 2 inputs still load vbp when off
xtoff vbpt en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xooff ob1  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* p tail reference
xref  vbpt vbng vss  charge_pump_nunit
xrefp vbpt vbpt vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode for the p tails

* down source, 4 units
xdn1  ydn  vbng vss  charge_pump_nunit
xdn2  ydn  vbng vss  charge_pump_nunit
xdn3  ydn  vbng vss  charge_pump_nunit
xdn4  ydn  vbng vss  charge_pump_nunit

* up source, 4 units
xup1  xup  vbp  vdd  charge_pump_punit
xup2  xup  vbp  vdd  charge_pump_punit
xup3  xup  vbp  vdd  charge_pump_punit
xup4  xup  vbp  vdd  charge_pump_punit

* Local buffers give the switch gates fast edges. Each pair is driven by
* two equal buffers, so its crossing delay is the same on both edges.
xbu1  up   up1  vdd vss charge_pump_inv
xbu2  up1  gup  vdd vss charge_pump_inv wn=1.5 wp=3
xbub1 upb  upb1 vdd vss charge_pump_inv
xbub2 upb1 gupb vdd vss charge_pump_inv wn=1.5 wp=3
xbd1  dn   dn1  vdd vss charge_pump_inv
xbd2  dn1  gdn  vdd vss charge_pump_inv wn=1.5 wp=3
xbdb1 dnb  dnb1 vdd vss charge_pump_inv
xbdb2 dnb1 gdnb vdd vss charge_pump_inv wn=1.5 wp=3

* switches
xsu   vctrl gupb xup  vdd  charge_pump_psw
xsub  vbuf  gup  xup  vdd  charge_pump_psw
xsd   vctrl gdn  ydn  vss  charge_pump_nsw
xsdb  vbuf  gdnb ydn  vss  charge_pump_nsw

* replica, one unit each side
xrdn  yrep vbng vss  charge_pump_nunit
xrup  xrep vbp  vdd  charge_pump_punit
xrsd  rep  vdd  yrep vss  charge_pump_nsw w=0.42
xrsu  rep  vss  xrep vdd  charge_pump_psw w=3

* Op-amp 1 holds the idle switch nodes at vctrl. It has a second stage
* because a few mV of offset between vbuf and vctrl already moves the
* switch nodes at every hand-over and shows up as a static phase offset.
xbuf  vbuf  vctrl ob1  vbng vbpt vdd vss charge_pump_ota
xbo   vbuf  ob1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32 l=0.18 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4x the first-stage load at 4x its current
xbs1  vbuf  vbng  vss  charge_pump_nunit
xbs2  vbuf  vbng  vss  charge_pump_nunit
xcb   ob1   cbz   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                          $ 0.5 pF Miller
xrb   cbz   vbuf  vss  sky130_fd_pr__res_high_po w=0.35 l=4                                      $ about 4 kohm, above 1/gm of the output stage
xcbuf vbuf  vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                           $ 0.3 pF, carries the pulse charge

* Op-amp 2 servoes the replica node to vctrl through the up gate.
* The replica source is its second stage, so it is Miller compensated
* with a nulling resistor.
xtrim rep  vctrl vbp  vbng vbpt vdd vss charge_pump_ota
xcc   vbp  ccz   sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                           $ 0.45 pF Miller
xrz   ccz  rep   vss  sky130_fd_pr__res_high_po w=0.35 l=10                                      $ about 10 kohm, zero into the left half plane

* loop filter
* The half band's delay slope is four to five times the full band's, so at
* half rate a share of the loop capacitor joins the first and holds the loop
* gain a cycle under 0.25. The share's top plate sits on vctrl and its bottom
* plate is switched: an nfet to vss whose gate swings the full supply
* whatever vctrl is, so the share joins the loop at every vctrl (a pass gate
* in vctrl's path was off from about 0.85 to 1.05 V at ss -40 C, where the
* half-rate loop locks; design review, DR-51). At full rate a pass gate ties
* the bottom plate to vctrl, so the share holds no charge, its plate can never
* fall below vss and its switch never conducts from its drain (DR-67). A
* pfet alone was too weak at ss -40 C with vctrl near 0.9 V: the plate
* followed vctrl's step at the rate change down to -52 mV.
xcf1  vctrl vss  sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5                                       $ 1.1 pF
xcf2  vctrl vss  sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5                                       $ 2.2 pF in all, holds the full-rate gain under 0.25 at ff -40 C with the line sized for its drawing
xrinv rateb rate vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrinp rateb rate vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfh1 vctrl cfb  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5                                       $ 1.4 pF, top plate on vctrl
xcfh2 vctrl cfb  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5                                       $ 1.4 pF, 2.8 pF share and 5.0 pF in all at half rate
xshn  cfb   rateb vss vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ half rate: about 0.2 kohm, well inside a 4 ns period
xshtn cfb   rate  vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ full rate: plate tied to vctrl, strong from a plate near vss
xshtp cfb   rateb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ and at the top of vctrl
cw_cfb cfb  vss  30f   $ the two met3 bottom plates over the field, about 28 x 29 um each

* wires
cw_vctrl vctrl vss 10f   $ 100 um met2 to the delay line
.ends charge_pump
