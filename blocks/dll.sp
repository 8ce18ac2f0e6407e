* ============================================================================
* dll.sp    DLL duty-cycle and phase corrector with phase buffers
* ============================================================================
.include ref_buf.sp
.include ref_div.sp
.include vcdl.sp
.include pfd.sp
.include charge_pump.sp
.include clock_gen.sp
.include phase_buf.sp
.include slip_detect.sp
.include harmonic_detect.sp

.subckt dll refclk en rate preset clken vbn ck0 ck90 ck180 ck270 wclk vctrl vdd vss slip

* reference and word clock
xref  refclk en refa refb vdd vss ref_buf
xdiv  refb wclk vdd vss ref_div

* loop
* The pump follows clken (the slice's idle gate), not en. Its op-amps need up
* to 19 ns to settle after enable, so they must be awake before a restart
* releases the PFD; the PFD holds up and dn low until then.
xline refa rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd vss vcdl
* tap routes, drawn outside the line
cw_tap0  tap0     vss        5f                                                       $ 40 um met2 to the PFD; the drawn line holds its dummy pulse input's branch
cw_tap1  tap1     vss        5f                                                       $ 40 um met2 to the clock generator
cw_tap2  tap2     vss        5f                                                       $ 40 um met2 to the clock generator
cw_tap3  tap3     vss        5f                                                       $ 40 um met2 to the clock generator
cw_tap4  tap4     vss        10f                                                      $ two 40 um met2 branches, to the PFD and the clock generator
xpfd  tap0 tap4 en up dn upb dnb vdd vss pfd
xcp   up upb dn dnb clken rate vctrl vbn vdd vss charge_pump
xslip vctrl en window vdd vss slip_detect
xharm tap0 tap1 tap2 tap3 tap4 en harmonic vdd vss harmonic_detect

* slip flag, either detector
xslp1 slipm window   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74
xslp2 slipb harmonic slipm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74
xsln1 slipb window   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsln2 slipb harmonic vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslpo slip  slipb    vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xslno slip  slipb    vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
cw_slip slip vss 20f    $ 200 um met2 to the control domain

* four phases
xgen  tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd vss clock_gen
xbuf0 clk0 clken ck0 vdd vss phase_buf
xbuf1 clk90 clken ck90 vdd vss phase_buf
xbuf2 clk180 clken ck180 vdd vss phase_buf
xbuf3 clk270 clken ck270 vdd vss phase_buf
.ends dll
