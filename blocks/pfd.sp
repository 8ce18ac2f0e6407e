* ============================================================================
* pfd.sp    DLL phase-frequency detector with first-edge mask
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt pfd_inv a y vdd vss wn=0.6 wp=1.2
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

* input a sits next to the rail, b next to the output
.subckt pfd_nor2 a b y vdd vss wn=0.6 wp=2.4
xmna y   a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y   b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nor2

.subckt pfd_nand2 a b y vdd vss wn=1.2 wp=1.2
xmna y   a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss wn=1.8 wp=1.2
xmna y    a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc mid2 c vss  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y    a vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y    b vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc y    c vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand3

* always-on transmission gate, matches one inverter delay
.subckt pfd_pass a y vdd vss wn=0.6 wp=1.2
xmn y vdd a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y vss a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_pass

* ----------------------------------------------------------------------------
* Flip-flop, D tied high
* ----------------------------------------------------------------------------
* Master and slave are NOR set-reset latches with reset dominant. The master
* is set while the clock is low, so reset released with the clock high keeps
* q low until the next rising edge. Only the inverted clock is used.
.subckt pfd_flop ckb rst q vdd vss
* master
xmb   ckb  m    mb   vdd vss pfd_nor2
xm    rst  mb   m    vdd vss pfd_nor2

* slave
xset  ckb  mb   set  vdd vss pfd_nor2 wn=0.8 wp=3.2
xqb   set  q    qb   vdd vss pfd_nor2 wn=0.8 wp=3.2
xq    rst  qb   q    vdd vss pfd_nor2 wn=0.8 wp=3.2
.ends pfd_flop

* ----------------------------------------------------------------------------
* Complementary output pair
* ----------------------------------------------------------------------------
* The cross-coupled pair pulls the two outputs to cross at mid-supply on
* both edges, which keeps the charge-pump hand-over symmetric.
.subckt pfd_outpair q out outb vdd vss
xbuf  q    qi   vdd vss pfd_inv  wn=0.8 wp=1.6
xdrv  qi   out  vdd vss pfd_inv  wn=1.5 wp=3.0
xpass q    qp   vdd vss pfd_pass wn=0.8 wp=1.6
xdrvb qp   outb vdd vss pfd_inv  wn=1.5 wp=3.0
xcc1  out  outb vdd vss pfd_inv  wn=1.0 wp=2.0
xcc2  outb out  vdd vss pfd_inv  wn=1.0 wp=2.0
.ends pfd_outpair

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
.subckt pfd ref fb en up dn upb dnb vdd vss

* input buffers
xinr  ref  ckr  vdd vss pfd_inv wn=1.0 wp=2.0
xinf  fb   ckf  vdd vss pfd_inv wn=1.0 wp=2.0
xenb  en   enb  vdd vss pfd_inv

* phase flops
xffr  ckr  rstr qu   vdd vss pfd_flop
xfff  ckf  rstf qd   vdd vss pfd_flop

* The mask flop arms the reference flop one reference edge after en rises.
* Its twin on fb is a dummy that keeps the two input loads equal.
xmask ckr  enb  armed   vdd vss pfd_flop
xdum  ckf  enb  dummyq  vdd vss pfd_flop

* shared reset
xpd   qu   qd   pd   vdd vss pfd_nand2
xpd1  pd   pd1  vdd vss pfd_inv
xpd2  pd1  pd2  vdd vss pfd_inv wn=1.2 wp=2.4
xrstr pd2  en armed rstr vdd vss pfd_nand3
xrstf pd2  en vdd   rstf vdd vss pfd_nand3

* outputs to the charge pump switches
xoutu qu up upb vdd vss pfd_outpair
xoutd qd dn dnb vdd vss pfd_outpair

* wires
cw_up  up  vss 4f    $ 40 um met1 to the charge pump
cw_upb upb vss 4f    $ 40 um met1 to the charge pump
cw_dn  dn  vss 4f    $ 40 um met1 to the charge pump
cw_dnb dnb vss 4f    $ 40 um met1 to the charge pump
.ends pfd
