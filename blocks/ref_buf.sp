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

* line path, gated by en
xla   rxb    rxa  vdd vss ref_buf_inv wn=1.5 wp=3
xgate rxa    en   refan vdd vss ref_buf_nand2 wn=3 wp=3
xdrva refan  refa vdd vss ref_buf_inv wn=3 wp=6

* divider path, always on
xdrvb rxb    refb vdd vss ref_buf_inv wn=1 wp=2

* wires
cw_refa refa vss 10f    $ 100 um met2 to the delay line input
cw_refb refb vss 5f     $ 50 um met1 to the divider
.ends ref_buf
