* ============================================================================
* ref_buf.sp    reference clock receiver with gated line output
* ============================================================================

.subckt ref_buf_inv a y vdd vss wn=1 wp=2
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ref_buf_inv

.subckt ref_buf_nand2 a b y vdd vss wn=2 wp=2
xmna y   a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ref_buf_nand2

.subckt ref_buf refclk en refa refb vdd vss

* receiver
xrx   refclk rxb  vdd vss ref_buf_inv wn=1.5 wp=3

* enable latch
* en is taken only while refclk is low, so the line gate opens and closes
* between pulses. Gated directly, an en edge inside a high phase cut a
* runt pulse that the line partly swallowed and the PFD then paired with
* a missing feedback edge. The input stage closes on refclk and rxb,
* ahead of rxa, which opens the gate.
xlp1  lp1    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum clocked inverter
xlp2  enx    refclk lp1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln2  enx    rxb    ln1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln1  ln1    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv  enx    enl    vdd vss ref_buf_inv wn=0.42 wp=0.84
xkp1  kp1    enl    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, clocked off while open
xkp2  enx    rxb    kp1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2  enx    refclk kn1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1  kn1    enl    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* line path, gated by the latched enable
xla   rxb    rxa  vdd vss ref_buf_inv wn=1.5 wp=3
xgate rxa    enl  refan vdd vss ref_buf_nand2 wn=3 wp=3
xdrva refan  refa vdd vss ref_buf_inv wn=3 wp=6

* divider path, always on
xdrvb rxb    refb vdd vss ref_buf_inv wn=1 wp=2

* wires
cw_refa refa vss 10f    $ 100 um met2 to the delay line input
cw_refb refb vss 5f     $ 50 um met1 to the divider
.ends ref_buf
