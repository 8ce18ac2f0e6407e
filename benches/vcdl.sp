vcdl band bench: line delay tap0 to tap4 at both ends of both bands
* ============================================================================
* vcdl.sp    band edges of the delay line at both rates
* ============================================================================

.include ../blocks/vcdl.sp

* supplies and static controls
vsup     vdd      0        {vdd}
vctl     vctrl    0        {vdd}
vrate    rate     0        {vdd}
vpre     preset   0        0

* reference clock
* 30 ps edges through 100 ohm into a two-inverter driver, about as refclk
* leaves ref_buf. The loop below rewrites the period.
vclk     clk      0        pulse(0 1.8 0.2n 30p 30p 0.97n 2n)
rsrc     clk      clkr     100
xd1p     drv      clkr     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xd1n     drv      clkr     0      0    sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd2p     line     drv      vdd    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
xd2n     line     drv      0      0    sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58

* device under test
xdut     line rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd 0 vcdl

* next-stage loads
* tap0 drives one PFD input, tap4 one PFD input and one pulse generator,
* tap1 to tap3 one pulse generator each.
xpfd0    tap0     vdd 0    vcdl_load
xpfd4    tap4     vdd 0    vcdl_load
xpg4     tap4     vdd 0    vcdl_load
xpg1     tap1     vdd 0    vcdl_load
xpg2     tap2     vdd 0    vcdl_load
xpg3     tap3     vdd 0    vcdl_load

.control
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* four band edges
* Edge 5 is taken after the line has filled, and counted rising edges pair
* the same clock edge at tap0 and tap4 even when the delay exceeds a period.
* A failed or drifting measure prints a value that fails its row.
foreach case 1 2 3 4
  if $case = 1
    set name = full_rate_min_ns
    alter vrate dc = $supply
    alter vctl dc = $supply
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 0.97n 2n ]
    set tstop = 24n
    set failed = 1e3
  end
  if $case = 2
    set name = full_rate_max_ns
    alter vctl dc = 0.45
    set failed = -1
  end
  if $case = 3
    set name = half_rate_min_ns
    alter vrate dc = 0
    alter vctl dc = $supply
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 1.97n 4n ]
    set tstop = 44n
    set failed = 1e3
  end
  if $case = 4
    set name = half_rate_max_ns
    alter vctl dc = 0.45
    set failed = -1
  end
  tran 5p $tstop
  let edge5 = -1
  let edge6 = -2
  meas tran edge5 trig v(tap0) val=$half rise=5 targ v(tap4) val=$half rise=5
  meas tran edge6 trig v(tap0) val=$half rise=6 targ v(tap4) val=$half rise=6
  if abs(edge6 - edge5) < 20p
    let figure = edge5 * 1e9
  else
    let figure = $failed
  end
  echo "$name = $&figure"
end
.endc

.end
