vcdl band bench: line delay tap0 to tap4 at both ends of both bands
* ============================================================================
* vcdl.sp    band edges of the line at both rates
* ============================================================================

.include ../blocks/vcdl.sp
.include ../blocks/pfd.sp
.include ../blocks/clock_gen.sp

* supplies and static controls
vsup     vdd      0        {vdd}
vrate    rate     0        {vdd}
vpre     preset   0        0
ven      en       0        {vdd}

* control voltage
* 10 kohm into 2.2 pF, as the full-rate loop capacitor holds vctrl in the DLL, so
* the stages' kickback shows on vctrl as it does in the loop.
vctl     vctls    0        {vdd}
rctl     vctls    vctrl    10k
cloop    vctrl    0        2.2p

* reference clock
* 30 ps edges through 100 ohm into a two-inverter driver, about as refclk
* leaves ref_buf. The control block below rewrites the pulse.
vclk     clk      0        pulse(0 1.8 0.2n 30p 30p 0.97n 2n)
rsrc     clk      clkr     100
xd1p     drv      clkr     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xd1n     drv      clkr     0      0    sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd2p     line     drv      vdd    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
xd2n     line     drv      0      0    sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58

* device under test, its supply through an ammeter
vline    vdd      vddline  0
xdut     line rate vctrl preset tap0 tap1 tap2 tap3 tap4 vddline 0 vcdl
* tap routes, as in the DLL
cw_tap0  tap0     0        5f                                                       $ 40 um met2 to the PFD; the drawn line holds its dummy pulse input's branch
cw_tap1  tap1     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap2  tap2     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap3  tap3     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap4  tap4     0        10f                                                      $ two 40 um met2 branches, to the PFD and the clock generator

* next stages, as in the DLL
* The line's own dummies add the missing PFD and pulse-generator inputs.
xpfd     tap0 tap4 en up dn upb dnb vdd 0 pfd
xgen     tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd 0 clock_gen

.control
save v(tap0) v(tap4) v(vdd) i(vline)
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* ----------------------------------------------------------------------------
* Band edges
* ----------------------------------------------------------------------------

* The short ends run on the clock, edge 5 after the line has filled, and
* counted rising edges pair the same clock edge at tap0 and tap4. The long
* ends take one rising and one falling edge, each through an empty line,
* because a periodic clock reaches that end only after the loop has slipped
* and its edges would overlap in the line. A failed or drifting measure
* prints a value that fails its row.
*
* Each run stops once the edges it reads have left the line, with at least
* 1.1 ns to spare at the short ends and 2.5 ns at the long ends (the longest
* delays of the run of 21:05: 1.63, 4.66, 2.11 and 8.38 ns, ss). The step
* limit of 10 ps is the same at every stop time, so each figure is the one a
* longer run gives; a delay past the stop prints the failed value.
foreach case 1 2 3 4
  if $case = 1
    set name = full_rate_min_ns
    alter vrate dc = $supply
    alter vctl dc = $supply
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 0.97n 2n ]
    set tstop = 13n
    set failed = 1e3
  end
  if $case = 2
    set name = full_rate_max_ns
    alter vctl dc = 0.45
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 10n 60n ]
    set tstop = 17.4n
    set failed = -1
  end
  if $case = 3
    set name = half_rate_min_ns
    alter vrate dc = 0
    alter vctl dc = $supply
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 1.97n 4n ]
    set tstop = 24n
    set failed = 1e3
  end
  if $case = 4
    set name = half_rate_max_ns
    alter vctl dc = 0.45
    alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 14n 120n ]
    set tstop = 26.4n
    set failed = -1
  end
  * 10 ps moves a band end by under 3 ps against 5 ps (ss, 125 C)
  tran 10p $tstop
  let first = -1
  let second = -2
  if $failed < 0
    meas tran first  trig v(tap0) val=$half rise=1 targ v(tap4) val=$half rise=1
    meas tran second trig v(tap0) val=$half fall=1 targ v(tap4) val=$half fall=1
    let figure = $failed
    if first > 0 & second > 0
      let figure = first * 1e9
      if second < first
        let figure = second * 1e9
      end
    end
  else
    meas tran first  trig v(tap0) val=$half rise=5 targ v(tap4) val=$half rise=5
    meas tran second trig v(tap0) val=$half rise=6 targ v(tap4) val=$half rise=6
    if abs(second - first) < 20p
      let figure = first * 1e9
    else
      let figure = $failed
    end
  end
  echo "$name = $&figure"
  if $case = 1
    set full_short = "$&figure"
  end
  if $case = 2
    set full_long = "$&figure"
  end
  * each band's long end against 1.5 nominal periods (2 ns and 4 ns): a
  * band that reaches past it can hold a lock at two periods, which the
  * harmonic-lock detector must flag
  if $case = 2
    let periods = figure / 2
    echo "full_rate_long_periods = $&periods"
  end
  if $case = 4
    let periods = figure / 4
    echo "half_rate_long_periods = $&periods"
  end
end

* ----------------------------------------------------------------------------
* Supply current near lock
* ----------------------------------------------------------------------------

* A 50% clock at 500 MHz with vctrl set where the full band delays one
* period. The search runs on 1/delay, which is close to straight in vctrl,
* between the band ends above (false position, Illinois), and stops within
* 20 ps of the period. The current is the mean over two periods after the
* line has filled, tap buffers and their dummy loads included. Each tran
* opens a new plot, so the search carries its state in variables.
alter vrate dc = $supply
alter @vclk[pulse] = [ 0 $supply 0.2n 30p 30p 0.97n 2n ]
set vlow = 0.45
set vhigh = "$supply"
let g = 1 / $full_long - 0.5
set glow = "$&g"
let g = 1 / $full_short - 0.5
set ghigh = "$&g"
set side = 0
repeat 6
  let v = $vlow - ($glow) * ($vhigh - $vlow) / ($ghigh - ($glow))
  set vtrial = "$&v"
  alter vctl dc = $vtrial
  tran 10p 16n
  let first = -1
  meas tran first trig v(tap0) val=$half rise=5 targ v(tap4) val=$half rise=5
  let d = first * 1e9
  set delay = "$&d"
  if abs(d - 2) < 0.02
    break
  end
  let g = 1 / d - 0.5
  if g < 0
    set vlow = "$vtrial"
    set glow = "$&g"
    if $side = -1
      let h = ($ghigh) / 2
      set ghigh = "$&h"
    end
    set side = -1
  else
    set vhigh = "$vtrial"
    set ghigh = "$&g"
    if $side = 1
      let h = ($glow) / 2
      set glow = "$&h"
    end
    set side = 1
  end
end
let start = -1
meas tran start when v(tap0)=$half rise=5
let stop = start + 4n
meas tran current avg i(vline) from=$&start to=$&stop
let line_current_ma = current * 1e3
echo "line_current_ma = $&line_current_ma"
echo "line_current_vctrl = $vtrial"
echo "line_current_delay_ns = $delay"

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
