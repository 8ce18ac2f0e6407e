pfd bench: up and down widths at three phase errors, reset width, first-edge mask
* ============================================================================
* pfd.sp    detector into the charge pump switches at +-50 ps and 0
* ============================================================================
.include ../blocks/pfd.sp
.include ../blocks/charge_pump.sp

* supplies and bias
vsup  vdd   0 {vdd}
vpfd  vddp  0 {vdd}
ibias vdd   vbn 20u
xbias vbn   vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vholda vctrla 0 0.9
vholdb vctrlb 0 0.9
vholdc vctrlc 0 0.9

* clocks, 500 MHz with 40 ps edges from 500 ohm tap drivers
vref  refsrc   0 pulse(0 {vdd} 1n     40p 40p 960p 2n)
vlate latesrc  0 pulse(0 {vdd} 1.05n  40p 40p 960p 2n)
vfb   fbsrc    0 pulse(0 {vdd} 1n     40p 40p 960p 2n)
vearl earlysrc 0 pulse(0 {vdd} 0.95n  40p 40p 960p 2n)
rrefa refsrc   ref_a 500
rrefb refsrc   ref_b 500
rrefc refsrc   ref_c 500
rfba  latesrc  fb_a  500
rfbb  fbsrc    fb_b  500
rfbc  earlysrc fb_c  500

* enable between reference edges, so the edge at 5 ns is the masked one
ven   ensrc 0 pwl(0 0 4.5n 0 4.54n {vdd})
ren   ensrc en 1k

* The pumps are enabled from the start, because op-amp 2 needs tens of ns
* after its enable to bring the up bias down from vdd.
vcpen cpen 0 {vdd}

* ref leading (a), in phase (b), ref lagging (c)
xpa   ref_a fb_a en upa dna upba dnba vddp 0 pfd
xpb   ref_b fb_b en upb dnb upbb dnbb vddp 0 pfd
xpc   ref_c fb_c en upc dnc upbc dnbc vddp 0 pfd
xcpa  upa upba dna dnba cpen vdd vctrla vbn vdd 0 charge_pump
xcpb  upb upbb dnb dnbb cpen vdd vctrlb vbn vdd 0 charge_pump
xcpc  upc upbc dnc dnbc cpen vdd vctrlc vbn vdd 0 charge_pump

.tran 2p 42n
.control
run
meas tran vs     find v(vdd) at=1n
meas tran ua     integ v(upa) from=21n to=41n
meas tran da     integ v(dna) from=21n to=41n
meas tran ub     integ v(upb) from=21n to=41n
meas tran db     integ v(dnb) from=21n to=41n
meas tran uc     integ v(upc) from=21n to=41n
meas tran dc     integ v(dnc) from=21n to=41n
meas tran qnet   integ i(vholdb) from=21n to=41n
meas tran maska  max v(upa) from=4.5n to=6.9n
meas tran maskb  max v(upb) from=4.5n to=6.9n
meas tran maskc  max v(upc) from=4.5n to=6.9n
meas tran ipfd   avg i(vpfd) from=21n to=41n
let up_minus_dn_ps_lead = (ua - da)/vs/10*1e12
let up_minus_dn_ps_zero = (ub - db)/vs/10*1e12
let up_minus_dn_ps_lag  = (uc - dc)/vs/10*1e12
let reset_width_ps      = (ub + db)/2/vs/10*1e12
let pump_offset_ps      = qnet/10/80u*1e12
let mask_ok = (maska lt vs/2) * (maskb lt vs/2) * (maskc lt vs/2)
let pfd_current_ua = -ipfd/3*1e6
echo "up_minus_dn_ps_lead = $&up_minus_dn_ps_lead"
echo "up_minus_dn_ps_zero = $&up_minus_dn_ps_zero"
echo "up_minus_dn_ps_lag = $&up_minus_dn_ps_lag"
echo "reset_width_ps = $&reset_width_ps"
echo "pump_offset_ps = $&pump_offset_ps"
echo "mask_ok = $&mask_ok"
echo "pfd_current_ua = $&pfd_current_ua"
.endc
.end
