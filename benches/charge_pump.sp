charge_pump bench: up and down currents into a held vctrl
* ============================================================================
* charge_pump.sp    up and down currents at three vctrl levels
* ============================================================================
.include ../blocks/charge_pump.sp

* supply and bias
vsup  vdd   0 {vdd}
ibias vdd   vbn 20u
xbias vbn   vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven   en    0 {vdd}

* switch drive: up alone, down alone, both
vup   upsrc  0 pwl(0 {vdd} 30n {vdd} 30.04n 0   60n 0       60.04n {vdd})
vupb  upbsrc 0 pwl(0 0      30n 0      30.04n {vdd} 60n {vdd} 60.04n 0)
vdn   dnsrc  0 pwl(0 0      30n 0      30.04n {vdd} 90n {vdd})
vdnb  dnbsrc 0 pwl(0 {vdd} 30n {vdd} 30.04n 0     90n 0)
rup   upsrc  up  200
rupb  upbsrc upb 200
rdn   dnsrc  dn  200
rdnb  dnbsrc dnb 200

* three pumps, vctrl held
vlow  vlow  0 0.45
vmid  vmid  0 0.9
vhigh vhigh 0 {vdd-0.3}
xlow  up upb dn dnb en vdd vlow  vbn vdd 0 charge_pump
xmid  up upb dn dnb en vdd vmid  vbn vdd 0 charge_pump
xhigh up upb dn dnb en vdd vhigh vbn vdd 0 charge_pump

.tran 20p 90n
.control
run
meas tran iup_low   avg i(vlow)  from=20n to=30n
meas tran idn_low   avg i(vlow)  from=50n to=60n
meas tran inet_low  avg i(vlow)  from=80n to=90n
meas tran iup_mid   avg i(vmid)  from=20n to=30n
meas tran idn_mid   avg i(vmid)  from=50n to=60n
meas tran inet_mid  avg i(vmid)  from=80n to=90n
meas tran iup_high  avg i(vhigh) from=20n to=30n
meas tran idn_high  avg i(vhigh) from=50n to=60n
meas tran inet_high avg i(vhigh) from=80n to=90n
meas tran isup      avg i(vsup)  from=80n to=90n
let iup_ua = iup_mid*1e6
let iup_low_ua  = iup_low*1e6
let idn_low_ua  = -idn_low*1e6
let iup_high_ua = iup_high*1e6
let idn_high_ua = -idn_high*1e6
let idn_ua = -idn_mid*1e6
let m_low  = abs(iup_low + idn_low)/80u*100
let m_mid  = abs(iup_mid + idn_mid)/80u*100
let m_high = abs(iup_high + idn_high)/80u*100
let mismatch_pct = max(max(m_low, m_mid), m_high)
let net_low_ua  = inet_low*1e6
let net_mid_ua  = inet_mid*1e6
let net_high_ua = inet_high*1e6
let idd_ua = (-isup*1e6 - 20)/3
echo "iup_low_ua = $&iup_low_ua"
echo "idn_low_ua = $&idn_low_ua"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "iup_high_ua = $&iup_high_ua"
echo "idn_high_ua = $&idn_high_ua"
echo "mismatch_low_pct = $&m_low"
echo "mismatch_mid_pct = $&m_mid"
echo "mismatch_high_pct = $&m_high"
echo "mismatch_pct = $&mismatch_pct"
echo "net_low_ua = $&net_low_ua"
echo "net_mid_ua = $&net_mid_ua"
echo "net_high_ua = $&net_high_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
