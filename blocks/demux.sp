* ============================================================================
* demux.sp    retime chain, deskew and 1:2 demux to 250 MHz
* ============================================================================

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------
.subckt demux_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
.ends demux_inv

* ----------------------------------------------------------------------------
* Static master-slave flip-flop, rising edge
* ----------------------------------------------------------------------------
.subckt demux_dff d clk q vdd vss

* local clock
xn_cb clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light pin load
xp_cb clkb clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xn_cp clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four gates
xp_cp clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges

* master, open while clk is low
xn_ma d  clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xp_ma d  clkp m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xn_mi m2 m1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one pass gate load
xp_mi m2 m1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xp_mf1 mp m2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xp_mf2 m1 clkb mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_mf2 m1 clkp mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_mf1 mn m2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave, open while clk is high
xn_sa m2 clkp s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xp_sa m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xn_si s2 s1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper load only
xp_si s2 s1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xp_sf1 sp s2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xp_sf2 s1 clkp sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_sf2 s1 clkb sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_sf1 sn s2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* output
xn_q q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one flop or buffer input
xp_q q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges

.ends demux_dff

* ----------------------------------------------------------------------------
* Flip-flop with asynchronous reset to q = 0
* ----------------------------------------------------------------------------
.subckt demux_dffr d clk rst q qb vdd vss

* local clock and reset
xn_cb clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light pin load
xp_cb clkb clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xn_cp clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four gates
xp_cp clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xn_rb rstb rst  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xp_rb rstb rst  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges

* master, m2 forced high by reset
xn_ma d  clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xp_ma d  clkp m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xn_mi1 m2 m1  mi  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack, 2x unit
xn_mi2 mi rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack, 2x unit
xp_mi1 m2 m1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, 2x n unit
xp_mi2 m2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, 2x n unit
xp_mf1 mp m2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xp_mf2 m1 clkb mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_mf2 m1 clkp mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_mf1 mn m2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave, s2 forced low by reset
xn_sa m2 clkp s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xp_sa m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xn_si1 s2 s1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum
xn_si2 s2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum
xp_si1 si s1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR stack, 4x n unit
xp_si2 s2 rst si  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR stack, 4x n unit
xp_sf1 sp s2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xp_sf2 s1 clkp sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_sf2 s1 clkb sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xn_sf1 sn s2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* outputs
xn_q  q  s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock buffer input
xp_q  q  s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xn_qb qb s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own d input only
xp_qb qb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges

.ends demux_dffr

* ----------------------------------------------------------------------------
* Demux
* ----------------------------------------------------------------------------
.subckt demux p0b1 p0b0 p1b1 p1b0 p2b1 p2b0 p3b1 p3b0 clk0 clk90 clk180 clk270
+ rst d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdd vss

* phase clock inputs
* The chain never uses clk270. Its input stage is kept so that all four
* phases see the same pin load.
xi_c0a   clk0   c0n    vdd vss demux_inv wn=0.84 wp=1.68  $ pin stage, equal on all phases
xi_c0b   c0n    ck0    vdd vss demux_inv wn=3.36 wp=6.72  $ 18 flops and 100 um of wire
xi_c90a  clk90  c90n   vdd vss demux_inv wn=0.84 wp=1.68  $ pin stage, equal on all phases
xi_c90b  c90n   ck90   vdd vss demux_inv wn=0.84 wp=1.68  $ 4 flops
xi_c180a clk180 c180n  vdd vss demux_inv wn=0.84 wp=1.68  $ pin stage, equal on all phases
xi_c180b c180n  ck180  vdd vss demux_inv wn=0.84 wp=1.68  $ 2 flops
xi_c270a clk270 c270n  vdd vss demux_inv wn=0.84 wp=1.68  $ pin stage, equal on all phases
xi_c270b c270n  c270d  vdd vss demux_inv wn=0.84 wp=1.68  $ dummy load
cw_ck0   ck0    vss 15f  $ 100 um met2 over 18 flops
cw_ck90  ck90   vss 4f   $ 25 um met2
cw_ck180 ck180  vss 3f   $ 20 um met2

* retime and deskew, phase 0
* Phase 0 is taken on the next clk0 edge, so its hold margin is the early
* end of the slicer and decode delay (150 ps) less the ck0 insertion delay.
* Two inverters on each bit add that margin back. The path keeps 1.3 ns of
* setup slack.
xi_p0b1a p0b1    p0b1n vdd vss demux_inv wn=0.42 wp=0.84  $ hold delay, minimum
xi_p0b1b p0b1n   p0b1d vdd vss demux_inv wn=0.42 wp=0.84  $ hold delay, minimum
xi_p0b0a p0b0    p0b0n vdd vss demux_inv wn=0.42 wp=0.84  $ hold delay, minimum
xi_p0b0b p0b0n   p0b0d vdd vss demux_inv wn=0.42 wp=0.84  $ hold delay, minimum
xr1_p0b1 p0b1d   ck0   q1_p0b1 vdd vss demux_dff
xr2_p0b1 q1_p0b1 ck0   q2_p0b1 vdd vss demux_dff
xr3_p0b1 q2_p0b1 ck0   w_p0b1  vdd vss demux_dff
xr1_p0b0 p0b0d   ck0   q1_p0b0 vdd vss demux_dff
xr2_p0b0 q1_p0b0 ck0   q2_p0b0 vdd vss demux_dff
xr3_p0b0 q2_p0b0 ck0   w_p0b0  vdd vss demux_dff

* retime and deskew, phase 1
xr1_p1b1 p1b1    ck0   q1_p1b1 vdd vss demux_dff
xr2_p1b1 q1_p1b1 ck0   q2_p1b1 vdd vss demux_dff
xr3_p1b1 q2_p1b1 ck0   w_p1b1  vdd vss demux_dff
xr1_p1b0 p1b0    ck0   q1_p1b0 vdd vss demux_dff
xr2_p1b0 q1_p1b0 ck0   q2_p1b0 vdd vss demux_dff
xr3_p1b0 q2_p1b0 ck0   w_p1b0  vdd vss demux_dff

* retime and deskew, phase 2
xr1_p2b1 p2b1    ck90  q1_p2b1 vdd vss demux_dff
xr2_p2b1 q1_p2b1 ck0   q2_p2b1 vdd vss demux_dff
xr3_p2b1 q2_p2b1 ck0   w_p2b1  vdd vss demux_dff
xr1_p2b0 p2b0    ck90  q1_p2b0 vdd vss demux_dff
xr2_p2b0 q1_p2b0 ck0   q2_p2b0 vdd vss demux_dff
xr3_p2b0 q2_p2b0 ck0   w_p2b0  vdd vss demux_dff

* retime, phase 3
xr1_p3b1 p3b1    ck180 q1_p3b1 vdd vss demux_dff
xr2_p3b1 q1_p3b1 ck90  q2_p3b1 vdd vss demux_dff
xr3_p3b1 q2_p3b1 ck0   w_p3b1  vdd vss demux_dff
xr1_p3b0 p3b0    ck180 q1_p3b0 vdd vss demux_dff
xr2_p3b0 q1_p3b0 ck90  q2_p3b0 vdd vss demux_dff
xr3_p3b0 q2_p3b0 ck0   w_p3b0  vdd vss demux_dff

* divide by 2
* The divider toggles on the falling edge of clk0, so every demux edge sits
* half a cycle away from the chain's last stage.
xi_c0f ck0  ck0f vdd vss demux_inv wn=0.42 wp=0.84  $ one flop
xdiv   divb ck0f rst div divb vdd vss demux_dffr

* divided clock tree
xi_dv1 div   divn1 vdd vss demux_inv wn=0.42 wp=0.84  $ one stage
xi_dv2 divn1 divp  vdd vss demux_inv wn=1.26 wp=2.52  $ 8 flops and two inverters
xi_dv3 divp  divn  vdd vss demux_inv wn=1.26 wp=2.52  $ 16 flops and 80 um of wire
cw_divp divp vss 6f   $ 40 um met2
cw_divn divn vss 12f  $ 80 um met2

* older word, taken on the rising edge of clk250
xh_p0b1 w_p0b1 divp h_p0b1 vdd vss demux_dff
xh_p0b0 w_p0b0 divp h_p0b0 vdd vss demux_dff
xh_p1b1 w_p1b1 divp h_p1b1 vdd vss demux_dff
xh_p1b0 w_p1b0 divp h_p1b0 vdd vss demux_dff
xh_p2b1 w_p2b1 divp h_p2b1 vdd vss demux_dff
xh_p2b0 w_p2b0 divp h_p2b0 vdd vss demux_dff
xh_p3b1 w_p3b1 divp h_p3b1 vdd vss demux_dff
xh_p3b0 w_p3b0 divp h_p3b0 vdd vss demux_dff

* output register, loaded on the falling edge of clk250
xo_d0  h_p0b0 divn o0  vdd vss demux_dff
xo_d1  h_p0b1 divn o1  vdd vss demux_dff
xo_d2  h_p1b0 divn o2  vdd vss demux_dff
xo_d3  h_p1b1 divn o3  vdd vss demux_dff
xo_d4  h_p2b0 divn o4  vdd vss demux_dff
xo_d5  h_p2b1 divn o5  vdd vss demux_dff
xo_d6  h_p3b0 divn o6  vdd vss demux_dff
xo_d7  h_p3b1 divn o7  vdd vss demux_dff
xo_d8  w_p0b0 divn o8  vdd vss demux_dff
xo_d9  w_p0b1 divn o9  vdd vss demux_dff
xo_d10 w_p1b0 divn o10 vdd vss demux_dff
xo_d11 w_p1b1 divn o11 vdd vss demux_dff
xo_d12 w_p2b0 divn o12 vdd vss demux_dff
xo_d13 w_p2b1 divn o13 vdd vss demux_dff
xo_d14 w_p3b0 divn o14 vdd vss demux_dff
xo_d15 w_p3b1 divn o15 vdd vss demux_dff

* output drivers
xi_ca  divp   clk250n vdd vss demux_inv wn=0.84 wp=1.68  $ taper to the pad stage
xi_cb  clk250n clk250 vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d0a  o0  ob0  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d0b  ob0  d0  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d1a  o1  ob1  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d1b  ob1  d1  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d2a  o2  ob2  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d2b  ob2  d2  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d3a  o3  ob3  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d3b  ob3  d3  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d4a  o4  ob4  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d4b  ob4  d4  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d5a  o5  ob5  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d5b  ob5  d5  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d6a  o6  ob6  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d6b  ob6  d6  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d7a  o7  ob7  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d7b  ob7  d7  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d8a  o8  ob8  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d8b  ob8  d8  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d9a  o9  ob9  vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d9b  ob9  d9  vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d10a o10 ob10 vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d10b ob10 d10 vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d11a o11 ob11 vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d11b ob11 d11 vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d12a o12 ob12 vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d12b ob12 d12 vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d13a o13 ob13 vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d13b ob13 d13 vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d14a o14 ob14 vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d14b ob14 d14 vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic
xi_d15a o15 ob15 vdd vss demux_inv wn=0.42 wp=0.84  $ taper to the pad stage
xi_d15b ob15 d15 vdd vss demux_inv wn=1.26 wp=2.52  $ 20 fF at the logic

.ends demux
