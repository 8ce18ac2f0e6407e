* ============================================================================
* vcdl.sp    current-starved delay line with five matched taps
* ============================================================================

* ----------------------------------------------------------------------------
* Bias: floor reference and PMOS replica
* ----------------------------------------------------------------------------

* The floor current keeps the long end of the band finite, so a 50% clock
* still passes the line at vctrl = 0.45 V. The reference resistor sets it,
* which spreads far less over the corners than a device gated from vdd.
.subckt vcdl_bias vctrl vbf vbp vdd vss

* The drawn stages couple about 0.3 fF each into vbf and vbp. The bias nodes
* settle over a few ns, so at half rate their ripple is locked to the period
* and every stage switches on its own part of it; with 130 fF of decoupling
* the drawn line's tap spacings spread by up to 38 ps of the 1 ns at tt.

* floor reference
xrref    vdd     vbf      vss  sky130_fd_pr__res_high_po w=0.35 l=160                                  $ about 160 kohm, 7 uA at tt
xmref    vbf     vbf      vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ diode, l matches the floor devices
xmcbf    vss     vbf      vss    vss  sky130_fd_pr__nfet_01v8 w=8     l=5     ad=2.32    as=2.32    pd=16.58  ps=16.58  m=3 $ about 1 pF against stage kickback

* replica of one stage's N side
xmrn     vbp     vctrl    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.55  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ same as mns
xmrf     vbp     vbf      vss    vss  sky130_fd_pr__nfet_01v8 w=1.1   l=1     ad=0.319   as=0.319   pd=2.78   ps=2.78   $ same as mnf
xmrp     vbp     vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.35  ad=0.725   as=0.725   pd=5.58   ps=5.58   $ stage mps is 10% wider for the switch drop
xmcbp    vdd     vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 w=8     l=5     ad=2.32    as=2.32    pd=16.58  ps=16.58  m=3 $ about 1 pF against stage kickback
.ends vcdl_bias

* ----------------------------------------------------------------------------
* Starved inverter
* ----------------------------------------------------------------------------

* No wire loads are estimated in this file: the benches simulate the
* extracted layout of the line (layout/vcdl.tcl).
*
* The a devices run at both rates, the b devices at full rate only, so
* full rate carries 2.2 times the half-rate current.
.subckt vcdl_starve a st ps ns vctrl vbf vbp vctrlb vbfb vbpb vdd vss

* pull-up
xmps     ps      vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.76  l=0.35  ad=0.8004  as=0.8004  pd=6.1    ps=6.1    $ twice, for the drawn load on st
xmpsb    ps      vbpb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.312 l=0.35  ad=0.9605  as=0.9605  pd=7.204  ps=7.204  $ rate b share
xmpsw    st      a        ps     vdd  sky130_fd_pr__pfet_01v8 w=2.8   l=0.15  ad=0.812   as=0.812   pd=6.18   ps=6.18   $ twice, drops under 0.1 V at the vdd end

* pull-down
xmnsw    st      a        ns     vss  sky130_fd_pr__nfet_01v8 w=1.2   l=0.15  ad=0.348   as=0.348   pd=2.98   ps=2.98   $ twice, drops under 0.1 V at the vdd end
xmns     ns      vctrl    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.55  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice, for the drawn load on st
xmnf     ns      vbf      vss    vss  sky130_fd_pr__nfet_01v8 w=1.1   l=1     ad=0.319   as=0.319   pd=2.78   ps=2.78   $ floor, narrowed for the drawn starved nodes' charge sharing
xmnsb    ns      vctrlb   vss    vss  sky130_fd_pr__nfet_01v8 w=1.008 l=0.55  ad=0.2923  as=0.2923  pd=2.596  ps=2.596  $ rate b share
xmnfb    ns      vbfb     vss    vss  sky130_fd_pr__nfet_01v8 w=1.44  l=1     ad=0.4176  as=0.4176  pd=3.46   ps=3.46   $ rate b share

.ends vcdl_starve

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------

* Three inversions a stage, so consecutive stages take the slow edge on
* opposite sides and every even tap keeps the input duty. The two static
* inverters give the next starved inverter a sharp input, so its N and P
* sides never fight.
.subckt vcdl_stage a yb vctrl vbf vbp vctrlb vbfb vbpb vdd vss
xstarve  a       st       ps ns vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_starve
xmtp     m       st       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58   $ 2.5x, threshold near vdd/2 on the slow node
xmtn     m       st       vss    vss  sky130_fd_pr__nfet_01v8 w=1.05  l=0.15  ad=0.3045  as=0.3045  pd=2.68   ps=2.68   $ 2.5x, drives m and its wire
xmop     yb      m        vdd    vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ 2.5x, next stage, tap buffer and wire
xmon     yb      m        vss    vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15  ad=0.609   as=0.609   pd=4.78   ps=4.78   $ 2.5x, next stage, tap buffer and wire

* swing completion
* Once m has flipped, the starved side that just switched is bypassed to
* its rail until the next input edge opens its switch. Without it st is
* still creeping along the triode tail of the starved device when a short
* pulse ends, the next edge starts from a head start, and a 30% pulse at
* half rate shrinks stage by stage until the line drops it.
xmkp     ps      m        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice with the starved side, cut off by the switch
xmkn     ns      m        vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice with the starved side, cut off by the switch
.ends vcdl_stage

* ----------------------------------------------------------------------------
* Tap buffer and stand-in loads
* ----------------------------------------------------------------------------

.subckt vcdl_tap a y vdd vss
xm1p     mid     a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ small, loads the stage lightly
xm1n     mid     a        vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xm2p     y       mid      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62   ps=5.62   $ four minimum inverters and 40 um wire
xm2n     y       mid      vss    vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1    $ four minimum inverters and 40 um wire
.ends vcdl_tap

* two minimum inverters, stand-in next-stage load for the band bench
.subckt vcdl_load a vdd vss
xm1p     o1      a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum inverter
xm1n     o1      a        vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum inverter
xm2p     o2      a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum inverter
xm2n     o2      a        vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum inverter
.ends vcdl_load

* dummy PFD input: its input inverter and the two flop clock gates behind it
.subckt vcdl_dumpfd a vdd vss
xmp      o       a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as the PFD input inverter
xmn      o       a        vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as the PFD input inverter
xmlp     o2      o        vdd    vdd  sky130_fd_pr__pfet_01v8 w=11.2  l=0.15  ad=3.248   as=3.248   pd=23.56  ps=23.56  $ gates of two flop clock inputs
xmln     o2      o        vss    vss  sky130_fd_pr__nfet_01v8 w=2.8   l=0.15  ad=0.812   as=0.812   pd=6.18   ps=6.18   $ gates of two flop clock inputs
.ends vcdl_dumpfd

* dummy pulse generator input: first delay inverter and the pulse NAND
.subckt vcdl_dumpulse a vdd vss
xmdp     d1      a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.3   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as the first delay inverter
xmdn     d1      a        vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as the first delay inverter
xmd2p    d2      d1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.3   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ second delay inverter as load
xmd2n    d2      d1       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ second delay inverter as load
xmgpa    pb      a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.4   l=0.15  ad=0.696   as=0.696   pd=5.38   ps=5.38   $ as the pulse NAND
xmgpb    pb      vdd      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.4   l=0.15  ad=0.696   as=0.696   pd=5.38   ps=5.38   $ as the pulse NAND, held off
xmgna    pb      a        mid    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as the pulse NAND
xmgnb    mid     vdd      vss    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ held on, as d3 before a rising edge
xmlp     o       pb       vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.4   l=0.15  ad=1.856   as=1.856   pd=13.38  ps=13.38  $ inverter and pass gate behind the NAND
xmln     o       pb       vss    vss  sky130_fd_pr__nfet_01v8 w=2.8   l=0.15  ad=0.812   as=0.812   pd=6.18   ps=6.18   $ inverter and pass gate behind the NAND
.ends vcdl_dumpulse

.subckt vcdl_inv a y vdd vss
xmp      y       a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum
xmn      y       a        vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
.ends vcdl_inv

* ----------------------------------------------------------------------------
* Delay line
* ----------------------------------------------------------------------------

.subckt vcdl in rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd vss

* control inverters
xrinv    rate    rateb    vdd vss vcdl_inv
xpinv    preset  presetb  vdd vss vcdl_inv

* preset to the fast end
* Two devices in series cut the off-state leakage into the loop capacitor.
xmpre1   pmid    presetb  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  $ 2.2 pF (5.0 pF at half rate) to vdd in a few ns
xmpre2   vctrl   presetb  pmid   vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  $ 2.2 pF (5.0 pF at half rate) to vdd in a few ns

* bias
xbias    vctrl   vbf      vbp vdd vss vcdl_bias

* full-rate share of the bias
* The b nodes reach their devices only through the pass gates, so each
* carries its own capacitor. Without them the stages' kickback rippled the b
* nodes three times as much as the main nodes and spread the tap spacings.
xmgcn    vctrlb  rate     vctrl  vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   $ low resistance to vctrl
xmgcp    vctrlb  rateb    vctrl  vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   $ low resistance to vctrl
xmgco    vctrlb  rateb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ b devices off at half rate
xmccb    vss     vctrlb   vss    vss  sky130_fd_pr__nfet_01v8 w=5     l=5     ad=1.45    as=1.45    pd=10.58  ps=10.58  $ about 200 fF
xmgfn    vbfb    rate     vbf    vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   $ low resistance to vbf
xmgfp    vbfb    rateb    vbf    vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   $ low resistance to vbf
xmgfo    vbfb    rateb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ b devices off at half rate
xmcbfb   vss     vbfb     vss    vss  sky130_fd_pr__nfet_01v8 w=6     l=5     ad=1.74    as=1.74    pd=12.58  ps=12.58  $ about 250 fF, above vbf for the wider b devices
xmgpn    vbpb    rate     vbp    vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   $ low resistance to vbp
xmgpp    vbpb    rateb    vbp    vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   $ low resistance to vbp
xmgpo    vbpb    rate     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ b devices off at half rate
xmcbpb   vdd     vbpb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=6     l=5     ad=1.74    as=1.74    pd=12.58  ps=12.58  $ about 250 fF, above vbp for the wider b devices

* input stage
* The input stage gives n0 the same edge as every later stage output, so
* the tap0 and tap4 buffers see equal slopes (DR-1). The inverter in front
* keeps the taps in phase with the input.
xmleadp  nin     in       vdd    vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ same as a stage output inverter
xmleadn  nin     in       vss    vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15  ad=0.609   as=0.609   pd=4.78   ps=4.78   $ same as a stage output inverter
xs0      nin     n0       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage

* eight stages
xs1       n0      n1       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage
xs2       n1      n2       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage
xs3       n2      n3       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage
xs4       n3      n4       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage
xs5       n4      n5       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage
xs6       n5      n6       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage
xs7       n6      n7       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage
xs8       n7      n8       vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage

* load of a ninth stage
xs9      n8      nend     vctrl vbf vbp vctrlb vbfb vbpb vdd vss vcdl_stage

* tap buffers
xbuf0    n0      tap0     vdd vss vcdl_tap
xbuf1    n2      tap1     vdd vss vcdl_tap
xbuf2    n4      tap2     vdd vss vcdl_tap
xbuf3    n6      tap3     vdd vss vcdl_tap
xbuf4    n8      tap4     vdd vss vcdl_tap

* dummy tap buffers
xdumin   nin     dumin    vdd vss vcdl_tap
xdum1    n1      dum1     vdd vss vcdl_tap
xdum3    n3      dum3     vdd vss vcdl_tap
xdum5    n5      dum5     vdd vss vcdl_tap
xdum7    n7      dum7     vdd vss vcdl_tap
xdumend  nend    dumend   vdd vss vcdl_tap

* tap dummies
* Outside the block tap0 drives the PFD reference input, tap4 the PFD
* feedback input and a pulse generator, tap1 to tap3 a pulse generator
* each. The dummies give every tap one of each, so the five buffers have
* the same delay and tap0 and tap4 reach the PFD with the same slope.
xdpul0   tap0    vdd vss vcdl_dumpulse
xdpfd1   tap1    vdd vss vcdl_dumpfd
xdpfd2   tap2    vdd vss vcdl_dumpfd
xdpfd3   tap3    vdd vss vcdl_dumpfd

.ends vcdl
