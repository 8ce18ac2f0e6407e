* ============================================================================
* phase_buf.sp    gated clock buffer for one sampling phase
* ============================================================================

.subckt phase_buf_inv in out vdd vss wn=0.5 wp=1.2
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_buf_inv

.subckt phase_buf in en out vdd vss

* enable gate, clock on the nfet next to the output
xna  gb  in  mid vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnb  mid en  vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpa  gb  in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xpb  gb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* tapered drivers
xi1  gb  g1  vdd vss phase_buf_inv wn=1.2 wp=2.9
xi2  g1  g2  vdd vss phase_buf_inv wn=3   wp=7.2
xi3  g2  out vdd vss phase_buf_inv wn=8.5 wp=20

* 150 um met2 to the slicers and demux flops
cw_out out vss 30f
.ends phase_buf
