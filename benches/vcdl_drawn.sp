vcdl drawn bench: full-rate short end and both long ends with the real tap loads
* ============================================================================
* vcdl_drawn.sp    band ends of the line, block alone
* ============================================================================

.include ../blocks/vcdl.sp
.include ../blocks/pfd.sp
.include ../blocks/clock_gen.sp

* supplies and static controls
vsup     vdd      0        {vdd}
vrate    rate     0        {vdd}
vpre     preset   0        0
ven      en       0        {vdd}

* control voltage at the fast end, through the loop's 10 kohm and 2.2 pF
vctl     vctls    0        {vdd}
rctl     vctls    vctrl    10k
cloop    vctrl    0        2.2p

* reference clock, 500 MHz, through the two-inverter driver of the band bench
vclk     clk      0        pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
rsrc     clk      clkr     100
xd1p     drv      clkr     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xd1n     drv      clkr     0      0    sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd2p     line     drv      vdd    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
xd2n     line     drv      0      0    sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58

* device under test
xdut     line rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd 0 vcdl
* tap routes, as in the DLL
cw_tap0  tap0     0        5f                                                       $ 40 um met2 to the PFD; the drawn line holds its dummy pulse input's branch
cw_tap1  tap1     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap2  tap2     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap3  tap3     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap4  tap4     0        10f                                                      $ two 40 um met2 branches, to the PFD and the clock generator

* next stages, as in the DLL
xpfd     tap0 tap4 en up dn upb dnb vdd 0 pfd
xgen     tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd 0 clock_gen

.control
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* Edge 5 is read once the line has filled; edges 5 and 6 must agree within
* 20 ps, or the figure prints as 1000 ns and fails its row. The 10 ps step
* moves the figure by under 3 ps.
tran 10p 16n
let first = -1
let second = -2
meas tran first  trig v(tap0) val=$half rise=5 targ v(tap4) val=$half rise=5
meas tran second trig v(tap0) val=$half rise=6 targ v(tap4) val=$half rise=6
let figure = 1e3
if abs(second - first) < 20p
  let figure = first * 1e9
end
echo "full_rate_min_ns = $&figure"

* long ends
* One rising and one falling edge, each through an empty line at vctrl =
* 0.45 V, the smaller taken, with the stop times and failed value of the
* band bench; a delay past the stop prints -1 and fails its row.
alter vctl dc = 0.45
foreach case 1 2
  if $case = 1
    set name = full_rate_max_ns
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 10n 60n ]
    set tstop = 17.4n
  else
    set name = half_rate_max_ns
    alter vrate dc = 0
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 14n 120n ]
    set tstop = 26.4n
  end
  tran 10p $tstop
  let first = -1
  let second = -2
  meas tran first  trig v(tap0) val=$half rise=1 targ v(tap4) val=$half rise=1
  meas tran second trig v(tap0) val=$half fall=1 targ v(tap4) val=$half fall=1
  let figure = -1
  if first > 0 & second > 0
    let figure = first * 1e9
    if second < first
      let figure = second * 1e9
    end
  end
  echo "$name = $&figure"
end

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
