* ============================================================================
* ref_div.sp    always-on divide-by-4 of the reference
* ============================================================================

.subckt ref_div_inv a y vdd vss wn=0.6 wp=1.2
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ref_div_inv

* transmission gate, on when n is high
.subckt ref_div_tg a y n p vdd vss
xmn y n a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp y p a vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends ref_div_tg

* clocked inverter, drives when n is high
.subckt ref_div_cinv a y n p vdd vss
xmn1 y   n mn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xmn2 mn  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp1 y   p mp  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp2 mp  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ref_div_cinv

* Static master-slave toggle flop. Every internal node is driven or kept,
* so it divides from whatever state it powers up in.
.subckt ref_div_tff clk q vdd vss
xck   clk  ckb  vdd vss ref_div_inv
xcki  ckb  cki  vdd vss ref_div_inv

* master, open while clk is low
xmtg  d    m    ckb cki vdd vss ref_div_tg
xminv m    mb   vdd vss ref_div_inv
xmkp  mb   m    cki ckb vdd vss ref_div_cinv

* slave, open while clk is high
xstg  mb   s    cki ckb vdd vss ref_div_tg
xsinv s    q    vdd vss ref_div_inv
xskp  q    s    ckb cki vdd vss ref_div_cinv

* toggle feedback
xfb   q    d    vdd vss ref_div_inv
.ends ref_div_tff

.subckt ref_div in wclk vdd vss
xdiv2 in   half vdd vss ref_div_tff
xdiv4 half quar vdd vss ref_div_tff

* output driver
xob   quar quarb vdd vss ref_div_inv
xo    quarb wclk vdd vss ref_div_inv wn=1.5 wp=3

* wires
cw_wclk wclk vss 20f    $ 200 um met2 to the control logic
.ends ref_div
