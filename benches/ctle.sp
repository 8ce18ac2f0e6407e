* ctle bench: peaking at 1 GHz over DC for each code, gain and common mode

.include ../blocks/bias.sp
.include ../blocks/term.sp
.include ../blocks/ctle.sp

* ============================================================================
* Supplies and bias
* ============================================================================

vddb  vddb 0 {vdd}
vddc  vddc 0 {vdd}
iref  0 iref dc 20u
xbias iref bias_en vbn vcm vddb 0 bias
rbias_en vddb bias_en 1k

* ============================================================================
* Source, pads and termination
* ============================================================================

* 2 x 50 ohm source, AC coupled as through the channel
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp acp 50
rsrcn srcn acn 50
ccpp  acp rxp 100n
ccpn  acn rxn 100n

* pad and ESD capacitance
cpadp rxp 0 200f
cpadn rxn 0 200f

xterm rxp rxn vcm 0 term

* ============================================================================
* CTLE and controls
* ============================================================================

vc2   c2s 0 dc 0
vc1   c1s 0 dc 0
vc0   c0s 0 dc 0
rc2   c2s c2 1k
rc1   c1s c1 1k
rc0   c0s c0 1k
ren   vddc en 1k
rnull null 0 1k

xctle rxp rxn outp outn c2 c1 c0 en null vbn vddc 0 ctle

* ============================================================================
* Load: twelve slicer input devices and 40 fF of wire per output
* ============================================================================

xloadp outp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
xloadn outn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
cwirep outp 0 40f
cwiren outn 0 40f

* ============================================================================
* Measurements
* ============================================================================

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let ctle_ma = -i(vddc) * 1000
let bias_ma = -i(vddb) * 1000
let vsup = v(vddc)
set supply = "$&vsup"
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&v(vcm)"
echo "ctle_current_ma = $&ctle_ma"
echo "bias_current_ma = $&bias_ma"

* codes 0..7 with c2 the MSB; peaking is the gain at 1 GHz over the gain at
* 1 MHz, both from the pads to the outputs. With 50 points a decade from
* 1 MHz, point 0 is 1 MHz and point 150 is 1 GHz.
setplot const
let peak_all = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  ac dec 50 1e6 10e9
  let gain_db = db((v(outp) - v(outn)) / (v(rxp) - v(rxn)))
  let freq_error = abs(real(frequency[0]) - 1e6) + abs(real(frequency[150]) - 1e9)
  if freq_error > 1
    echo "ERROR: frequency grid does not hold 1 MHz and 1 GHz"
    quit 1
  end
  let low_db = gain_db[0]
  let high_db = gain_db[150]
  let peak_db = high_db - low_db
  let const.peak_all[$code] = peak_db
  echo "peaking_code{$code}_db = $&peak_db"
  echo "gain_1ghz_code{$code}_db = $&high_db"
  if $code = 0
    echo "dc_gain_code0_db = $&low_db"
  end
  if $code = 7
    echo "dc_gain_code7_db = $&low_db"
  end
end

let peak_min = vecmin(const.peak_all)
let peak_max = vecmax(const.peak_all)
echo "peaking_min_db = $&peak_min"
echo "peaking_max_db = $&peak_max"

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
