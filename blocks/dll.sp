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

.subckt dll refclk en rate preset clken vbn ck0 ck90 ck180 ck270 wclk vctrl vdd vss slip

* reference and word clock
xref  refclk en refa refb vdd vss ref_buf
xdiv  refb wclk vdd vss ref_div

* loop
* The pump follows clken (the slice's idle gate), not en. Its op-amps need up
* to 19 ns to settle after enable, so they must be awake before a restart
* releases the PFD; the PFD holds up and dn low until then.
xline refa rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd vss vcdl
xpfd  tap0 tap4 en up dn upb dnb vdd vss pfd
xcp   up upb dn dnb clken rate vctrl vbn vdd vss charge_pump
xslip vctrl en slip vdd vss slip_detect

* four phases
xgen  tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd vss clock_gen
xbuf0 clk0 clken ck0 vdd vss phase_buf
xbuf1 clk90 clken ck90 vdd vss phase_buf
xbuf2 clk180 clken ck180 vdd vss phase_buf
xbuf3 clk270 clken ck270 vdd vss phase_buf
.ends dll
