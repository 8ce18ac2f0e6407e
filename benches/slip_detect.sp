slip_detect bench: trip points from each rail, supply current, output when off
* ============================================================================
* slip_detect.sp    trip points and current of the slip detector
* ============================================================================

.include ../blocks/slip_detect.sp

* supplies and controls
vsup     vdd      0        {vdd}
ven      en_s     0        {vdd}
ren      en_s     en       1k
vvctrl   vctrl_s  0        0.9
rvctrl   vctrl_s  vctrl    1k

* device under test
xdut     vctrl en slip vdd 0 slip_detect

* next stage: the synchroniser input of the control domain
xlp      sync     slip     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xln      sync     slip     0      0    sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.control
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* trips on a sweep up from vss to vdd
* The flag falls at the low trip and rises at the high trip. A failed
* measure leaves a value that fails its row.
dc vvctrl 0 $supply 1m
let lowtrip = 1
let hightrip = 0
meas dc lowtrip when v(slip)=$half fall=1
meas dc hightrip when v(slip)=$half rise=1
let low_trip_v = lowtrip
let high_trip_v = $supply - hightrip
set low_trip_v = "$&low_trip_v"
set high_trip_v = "$&high_trip_v"

* current idle, flagged low and flagged high
meas dc imid find i(vsup) at=0.9
meas dc ilow find i(vsup) at=0
meas dc ihigh find i(vsup) at=1.7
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
dc vvctrl 0 $supply 10m
let off_slip_v = maximum(v(slip))
let off_current_na = -1e9 * minimum(i(vsup))
set off_slip_v = "$&off_slip_v"
set off_current_na = "$&off_current_na"

echo "low_trip_v = $low_trip_v"
echo "high_trip_v = $high_trip_v"
echo "current_ua = $current_ua"
echo "off_slip_v = $off_slip_v"
echo "off_current_na = $off_current_na"
.endc
.end
