* ============================================================================
* therm2bin.sp    thermometer to binary decode of one phase
* ============================================================================

.subckt therm2bin t2 t1 t0 b1 b0 vdd vss

* input inverters
* t1 and t0 get a second inverter each so that the complement of every
* input drives only one AOI gate. A shared, loaded complement made the
* xor wait for it and cost about 40 ps at ss.
xn_t2  t2b t2  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates
xp_t2  t2b t2  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges
xn_t1  t1b t1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x gate and b1 buffer
xp_t1  t1b t1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges
xn_t1c t1c t1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ xn gate
xp_t1c t1c t1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges
xn_t0  t0b t0  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x gate
xp_t0  t0b t0  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges
xn_t0c t0c t0  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ xn gate
xp_t0c t0c t0  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges

* x = t0 xor t1
xn_x1  x   t0  nx1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xn_x2  nx1 t1  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xn_x3  x   t0b nx2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xn_x4  nx2 t1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xp_x1  px  t0  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack
xp_x2  px  t1  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack
xp_x3  x   t0b px  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack
xp_x4  x   t1b px  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack

* xn = t0 xnor t1
xn_y1  xn  t0  ny1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xn_y2  ny1 t1c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xn_y3  xn  t0c ny2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xn_y4  ny2 t1  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-high stack, 3x unit
xp_y1  py  t0  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack
xp_y2  py  t1c vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack
xp_y3  xn  t0c py  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack
xp_y4  xn  t1  py  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2-high stack, 2x the n stack

* b0 = x xor t2
* A pass-gate mux picks x or xn, so b0 follows whichever AOI settles
* first instead of waiting for both, as a third AOI gate would (60 ps at ss).
xn_z1  x   t2b b0  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 fF at b0
xp_z1  x   t2  b0  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges
xn_z2  xn  t2  b0  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 fF at b0
xp_z2  xn  t2b b0  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n for equal edges

* b1 = t1
xn_b1  b1  t1b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ flop input and 25 um of wire
xp_b1  b1  t1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n for equal edges

* wire loads
cw_x  x  vss 0.5f $ 5 um met1
cw_xn xn vss 0.5f $ 5 um met1
cw_b1 b1 vss 3f   $ 25 um met2 to the demux
cw_b0 b0 vss 3f   $ 25 um met2 to the demux

.ends therm2bin
