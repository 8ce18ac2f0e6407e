vcdl drawn bench: shortest full-rate line delay with the real tap loads
* ============================================================================
* vcdl_drawn.sp    full-rate short end of the line, block alone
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

* next stages, as in the DLL
xpfd     tap0 tap4 en up dn upb dnb vdd 0 pfd
xgen     tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd 0 clock_gen

.control
op
let half = v(vdd) / 2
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

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
