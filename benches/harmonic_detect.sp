harmonic_detect bench: flag against line delay and reference duty, supply current
* ============================================================================
* harmonic_detect.sp    flag of the harmonic-lock detector on the line
* ============================================================================

.include ../blocks/ref_buf.sp
.include ../blocks/vcdl.sp
.include ../blocks/pfd.sp
.include ../blocks/clock_gen.sp
.include ../blocks/harmonic_detect.sp

* supplies and static controls
vsup     vdd        0        {vdd}
vdetect  vdd_detect 0        {vdd}
vrate    rate       0        {vdd}
vpre     preset     0        0

* enable
* en rises before the first reference edge, so the line starts empty and the
* filter discharged, as after a restart.
ven      en_s       0        pwl(0 0 1n 0 1.05n {vdd})
ren      en_s       en       1k

* control voltage
* 10 kohm into 2.2 pF, as the full-rate loop capacitor holds vctrl in the DLL.
vctl     vctrl_s    0        0.9
rctl     vctrl_s    vctrl    10k
cloop    vctrl      0        2.2p

* reference clock, 50 ps edges through 50 ohm into the reference buffer
vclk     refclk_s   0        pulse(0 {vdd} 2n 50p 50p 0.95n 2n)
rclk     refclk_s   refclk   50
xref     refclk en refa refb vdd 0 ref_buf

* line and its loads, as in the DLL
xline    refa rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd 0 vcdl
* tap routes, as in the DLL
cw_tap0  tap0     0        5f                                                       $ 40 um met2 to the PFD; the drawn line holds its dummy pulse input's branch
cw_tap1  tap1     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap2  tap2     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap3  tap3     0        5f                                                       $ 40 um met2 to the clock generator
cw_tap4  tap4     0        10f                                                      $ two 40 um met2 branches, to the PFD and the clock generator
xpfd     tap0 tap4 en up dn upb dnb vdd 0 pfd
xgen     tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd 0 clock_gen

* device under test
xdut     tap0 tap1 tap2 tap3 tap4 en flag vdd_detect 0 harmonic_detect

* next stage: the slip gate's input
xlp      slipb      flag     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xln      slipb      flag     0      0    sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.options klu

.control
set num_threads=1
let supply = @vsup[dc]
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
set period = 2e-9
set width = 0.95e-9

* ----------------------------------------------------------------------------
* Static current
* ----------------------------------------------------------------------------

* en high, no reference edges. The window lies past the ready delay (about
* 50 ns), whose node passes the threshold of its inverter for some tens of
* ns after en rises; that start-up current is no static current.
alter @vclk[pulse] = [ 0 0 2n 50p 50p $width $period ]
tran 1n 400n
meas tran current avg i(vdetect) from=350n to=400n
let static_current_ua = -1e6 * current
echo "static_current_ua = $&static_current_ua"

* ----------------------------------------------------------------------------
* Line delay against vctrl
* ----------------------------------------------------------------------------

* The tenth edge after release, 500 MHz, 50% duty. Values only live as
* shell variables here, because every tran starts a new plot. At the slow
* end of the band the line's delay still grows by about 3% over the first
* 40 ns (ss, -40 C, two periods), so the third edge read the flag cases
* short; the tenth lies within 1% of the settled delay.
set edge_stop = 28e-9
alter @vclk[pulse] = [ 0 $supply 2n 50p 50p $width $period ]

alter vctl dc = 0.45
tran 20p $edge_stop
let delay = -1
meas tran delay trig v(tap0) val=$half rise=10 targ v(tap4) val=$half rise=10
set long_end = "$&delay"

alter vctl dc = $supply
tran 20p $edge_stop
let delay = 1
meas tran delay trig v(tap0) val=$half rise=10 targ v(tap4) val=$half rise=10
set short_end = "$&delay"

* vctrl for each delay
* Where the band reaches the delay at 500 MHz, an Illinois search on vctrl
* finds it to 1%. The error is taken as 1 - goal/D, which runs far
* straighter against vctrl than D itself, and each search starts from the
* one before it. Where the band does not reach the delay (its long end lies
* between 1.2 and 2.3 periods over the corners), vctrl stays at 0.45 V and
* the reference period is cut to the delay over the ratio, since the
* detector reads D/T alone.
set settings = ( )
set high = $supply
set high_delay = $short_end
foreach ratio 1 1.25 1.6 2
  let goal = $ratio * $period
  if goal > $long_end
    let case_period = $long_end / $ratio
    set case_vctrl = 0.45
    set case_period = "$&case_period"
  else
    set low = 0.45
    let low_error = 1 - goal / $long_end
    let high_error = 1 - goal / $high_delay
    set low_error = "$&low_error"
    set high_error = "$&high_error"
    set side = 0
    repeat 8
      let guess = ($low * $high_error - $high * $low_error) / ($high_error - $low_error)
      set case_vctrl = "$&guess"
      alter vctl dc = $case_vctrl
      tran 20p $edge_stop
      let delay = 1
      meas tran delay trig v(tap0) val=$half rise=10 targ v(tap4) val=$half rise=10
      set case_delay = "$&delay"
      let goal = $ratio * $period
      let error = 1 - goal / delay
      if abs(error) < 0.01
        break
      end
      if error > 0
        set low = $case_vctrl
        set low_error = "$&error"
        if $side = 1
          let half_error = $high_error / 2
          set high_error = "$&half_error"
        end
        set side = 1
      else
        set high = $case_vctrl
        set high_error = "$&error"
        if $side = -1
          let half_error = $low_error / 2
          set low_error = "$&half_error"
        end
        set side = -1
      end
    end
    set high = $case_vctrl
    set high_delay = $case_delay
    set case_period = $period
  end
  set settings = ( $settings $case_vctrl $case_period )
end
echo "vctrl and period by delay: $settings"

* ----------------------------------------------------------------------------
* Flag
* ----------------------------------------------------------------------------

* Each case runs 80 ns from release, eight time constants of the filter's
* slow pole at tt, and reads the last four periods. The no-flag delays
* run at both duty extremes. The line drops a 30% or 70% pulse near 1.5
* periods (ss, -40 C: tap 1 loses it at 4.3 ns), so no loop can sit at 1.6
* or 2 periods with such a reference, and the flag delays run at 50%.
set names  = ( lock_30 lock_70 short_30 short_70 long_50 double_50 )
set slots  = ( 1 1 2 2 3 4 )
set duties = ( 0.3 0.7 0.3 0.7 0.5 0.5 )
set wanted = ( 0 0 0 0 1 1 )
set case_stop = 81e-9
* The running current counts the 500 MHz cases alone; those with a cut
* period run up to 800 MHz.
set worst_current = 0
set worst_margin = 1e3
set number = 0
foreach name $names
  let index = $number + 1
  set number = "$&index"
  set slot = $slots[$number]
  let pick = 2 * $slot - 1
  set pick = "$&pick"
  set case_vctrl = $settings[$pick]
  let pick = 2 * $slot
  set pick = "$&pick"
  set case_period = $settings[$pick]
  let case_width = $duties[$number] * $case_period - 50p
  set case_width = "$&case_width"
  alter vctl dc = $case_vctrl
  alter @vclk[pulse] = [ 0 $supply 2n 50p 50p $case_width $case_period ]
  tran 20p $case_stop

  * the edge pair four periods before the stop
  let edge = floor(($case_stop - 2n) / $case_period) - 4
  set edge = "$&edge"
  let delay = -1
  meas tran delay trig v(tap0) val=$half rise=$edge targ v(tap4) val=$half rise=$edge
  let periods = delay / $case_period

  let from = $case_stop - 4 * $case_period
  set from = "$&from"
  meas tran filtered avg v(xdut.f2) from=$from to=$case_stop
  meas tran threshold avg v(xdut.vth) from=$from to=$case_stop
  meas tran current avg i(vdetect) from=$from to=$case_stop
  meas tran output avg v(flag) from=$from to=$case_stop
  let flag = output gt $half
  if $wanted[$number] = 1
    let margin_mv = 1e3 * (filtered - threshold)
  else
    let margin_mv = 1e3 * (threshold - filtered)
  end
  let current_ua = -1e6 * current
  if $case_period = $period
    if current_ua > $worst_current
      set worst_current = "$&current_ua"
    end
  end
  if margin_mv < $worst_margin
    set worst_margin = "$&margin_mv"
  end
  echo "{$name}_flag = $&flag"
  echo "{$name}_periods = $&periods"
  echo "{$name}_margin_mv = $&margin_mv"
end
* ----------------------------------------------------------------------------
* No flag at half rate
* ----------------------------------------------------------------------------

* A good loop at half rate strays further from one period than at full rate.
* After one dropped reference pulse the path runs long, toward the flag, by
* up to 0.165 periods at ss, -40 C, 250 MHz (0.084 at 500 MHz, 0.099 and
* 0.118 at ff, -40 C); one added pulse runs it short by up to 0.176 there
* (0.235 at ff, -40 C, 250 MHz; bench dll_recovery on the 4.7 pF half-rate
* loop capacitor, 0.433 long before the share was switched at its bottom
* plate). The filter's poles near 2.5 and 10 ns pass about four times more
* ripple at 250 MHz than at 500 MHz, so the no-flag case runs again at
* 250 MHz on the half band, with the line at 1.2 periods, the largest
* recovery excursion of either rate at ss, -40 C rounded up, at both duty
* extremes. vctrl sits on the half-rate loop capacitor, and the search runs
* as at 500 MHz from the half band's ends.
alter vrate dc = 0
alter cloop = 5.0p
set period = 4e-9
set width = 1.95e-9
set edge_stop = 30e-9
alter @vclk[pulse] = [ 0 $supply 2n 50p 50p $width $period ]

alter vctl dc = 0.45
tran 20p $edge_stop
let delay = -1
meas tran delay trig v(tap0) val=$half rise=3 targ v(tap4) val=$half rise=3
set long_end = "$&delay"

alter vctl dc = $supply
tran 20p $edge_stop
let delay = 1
meas tran delay trig v(tap0) val=$half rise=3 targ v(tap4) val=$half rise=3
set high_delay = "$&delay"

set ratio = 1.2
let goal = $ratio * $period
if goal > $long_end
  let case_period = $long_end / $ratio
  set case_vctrl = 0.45
  set case_period = "$&case_period"
else
  set low = 0.45
  set high = $supply
  let low_error = 1 - goal / $long_end
  let high_error = 1 - goal / $high_delay
  set low_error = "$&low_error"
  set high_error = "$&high_error"
  set side = 0
  repeat 8
    let guess = ($low * $high_error - $high * $low_error) / ($high_error - $low_error)
    set case_vctrl = "$&guess"
    alter vctl dc = $case_vctrl
    tran 20p $edge_stop
    let delay = 1
    meas tran delay trig v(tap0) val=$half rise=3 targ v(tap4) val=$half rise=3
    let goal = $ratio * $period
    let error = 1 - goal / delay
    if abs(error) < 0.015
      break
    end
    if error > 0
      set low = $case_vctrl
      set low_error = "$&error"
      if $side = 1
        let half_error = $high_error / 2
        set high_error = "$&half_error"
      end
      set side = 1
    else
      set high = $case_vctrl
      set high_error = "$&error"
      if $side = -1
        let half_error = $low_error / 2
        set low_error = "$&half_error"
      end
      set side = -1
    end
  end
  set case_period = $period
end
echo "half rate vctrl and period: $case_vctrl $case_period"

set names  = ( half_short_30 half_short_70 )
set duties = ( 0.3 0.7 )
set number = 0
foreach name $names
  let index = $number + 1
  set number = "$&index"
  let case_width = $duties[$number] * $case_period - 50p
  set case_width = "$&case_width"
  alter vctl dc = $case_vctrl
  alter @vclk[pulse] = [ 0 $supply 2n 50p 50p $case_width $case_period ]
  tran 20p $case_stop

  * the edge pair four periods before the stop
  let edge = floor(($case_stop - 2n) / $case_period) - 4
  set edge = "$&edge"
  let delay = -1
  meas tran delay trig v(tap0) val=$half rise=$edge targ v(tap4) val=$half rise=$edge
  let periods = delay / $case_period

  let from = $case_stop - 4 * $case_period
  set from = "$&from"
  meas tran filtered avg v(xdut.f2) from=$from to=$case_stop
  meas tran threshold avg v(xdut.vth) from=$from to=$case_stop
  meas tran output avg v(flag) from=$from to=$case_stop
  let flag = output gt $half
  let margin_mv = 1e3 * (threshold - filtered)
  if margin_mv < $worst_margin
    set worst_margin = "$&margin_mv"
  end
  echo "{$name}_flag = $&flag"
  echo "{$name}_periods = $&periods"
  echo "{$name}_margin_mv = $&margin_mv"
end

echo "margin_mv = $worst_margin"
echo "current_ua = $worst_current"

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
