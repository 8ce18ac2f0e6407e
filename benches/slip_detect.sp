slip_detect bench: trip points from each rail, supply current, output when off
* ============================================================================
* slip_detect.sp    trip points and current of the slip detector
* ============================================================================

.include ../blocks/slip_detect.sp

* supplies and controls
* vctrl is ramped over 20 ms, not swept, because the DC sweep needed gmin
* stepping at nearly every point at ff, -40 C. A 40 ms ramp moves no trip by
* more than 0.2 mV, so the detector follows the ramp as it would a sweep.
vsup     vdd      0        {vdd}
ven      en_s     0        {vdd}
ren      en_s     en       1k
vvctrl   vctrl_s  0        pwl(0 0 20m {vdd})
rvctrl   vctrl_s  vctrl    1k

* device under test
xdut     vctrl en slip vdd 0 slip_detect

* next stage: the synchroniser input of the control domain
xlp      sync     slip     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xln      sync     slip     0      0    sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* Gear integration, because on the ramp's long steps the trapezoidal rule
* rings from point to point (1.4 mV on slip, 0.6 uA of supply current).
.options method=gear

.control
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* trips on the ramp up from vss to vdd
* The flag falls at the low trip and rises at the high trip. The 10 us step
* moves vctrl by under 1 mV.
tran 10u 20m
let lowtrip = 1
let hightrip = 0
meas tran lowtrip find v(vctrl_s) when v(slip)=$half fall=1
meas tran hightrip find v(vctrl_s) when v(slip)=$half rise=1
let low_trip_v = lowtrip
let high_trip_v = $supply - hightrip
set low_trip_v = "$&low_trip_v"
set high_trip_v = "$&high_trip_v"

* current idle, flagged low and flagged high
meas tran ilow find i(vsup) at=0
meas tran imid find i(vsup) when v(vctrl_s)=0.9
meas tran ihigh find i(vsup) when v(vctrl_s)=1.7
let worst = imid
if ilow < worst
  let worst = ilow
end
if ihigh < worst
  let worst = ihigh
end
let current_ua = -1e6 * worst
set current_ua = "$&current_ua"

* disabled
alter ven dc = 0
tran 100u 20m
let off_slip_v = maximum(v(slip))
let off_current_na = -1e9 * minimum(i(vsup))
set off_slip_v = "$&off_slip_v"
set off_current_na = "$&off_current_na"

echo "low_trip_v = $low_trip_v"
echo "high_trip_v = $high_trip_v"
echo "current_ua = $current_ua"
echo "off_slip_v = $off_slip_v"
echo "off_current_na = $off_current_na"

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc
.end
