// ============================================================================
// slicer_bench.cpp    slicer threshold curve, aperture and decision band
// ============================================================================
#include "slicer_bench.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace rx {

namespace {

constexpr double common_mode = 1.2;
constexpr double aperture_step = 5e-3;      // V, each side of the threshold
constexpr double band_large = 2e-3;         // V, overdrives of the delay fit
constexpr double band_small = 0.2e-3;
constexpr double aperture_span = 62.5e-12;  // s, each side of the clock in the first aperture search

// Codes whose threshold is bisected, in search order: the ends, every 8th code
// and both sides of the carries into 16, 32 and 48, where the nominal steps
// depart most from the mean (the step into 32 is negative at tt). Each search
// after the ends is centred on the line through the nearest codes already
// measured. Linear interpolation between these codes is within 2.1 mV (0.2
// LSB) of a bisection at all 64 codes at tt; every 8th code alone misses code
// 31 by 11.6 mV.
const std::array<int, 12> search_order{0, 63, 32, 16, 48, 8, 24, 40, 56, 15, 31, 47};

// Codes whose line through the nearest measured codes passed within 7.3 mV at
// tt, searched first over 24 mV, as is the code nearest a zero threshold;
// the others straddle a carry and start over 48 mV.
const std::array<int, 6> close_codes{8, 24, 40, 56, 15, 47};

// The slicer under test is the middle one of a phase: three slicers, its DAC
// and the clock pins of the other two, the demux clock pin and a therm2bin on
// one phase buffer, which a copy of the clock generator's output stage drives.
// Evaluations at 0.1 and 2.1 ns of the source; the second one is read.
std::string fixture(const Setup& setup) {
    double vdd = setup.vdd;
    return supply() + bias_block() + logic("en", true, vdd) + threshold_bits("t", 32, vdd) +
           "vck cks 0 pulse(0 " + number(vdd) + " 0.1n 40p 40p 0.96n 2n)\n"
           "rck cks cka 100\n"
           "xo1n z cka 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
           "xo1p z cka vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18\n"
           "xo2n ckg z 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
           "xo2p ckg z vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.78 ps=19.78\n"
           "cwg ckg 0 10f\n"
           "xpb ckg en ck vdd 0 phase_buf\n"
           "xdmp dmb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n"
           "xdmn dmb ck 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n"
           "vip ipa 0 " + number(common_mode) + "\nvin ina 0 " + number(common_mode) + "\n"
           "vsp ipb ipa pulse(0 0 1.5n 10p 10p 10n 20n)\nvsn inb ina pulse(0 0 1.5n 10p 10p 10n 20n)\n"
           "rip ipb inp 500\nrin inb inn 500\ncip inp 0 30f\ncin inn 0 30f\n"
           "xs inp inn ck en q qb dp dn vdd 0 slicer\n"
           "xd t5 t4 t3 t2 t1 t0 ck en dp dn vbn vdd 0 thr_dac\n"
           "xsu inp inn ck en qu qbu dpu dnu vdd 0 slicer\n"
           "xsl inp inn ck en ql qbl dpl dnl vdd 0 slicer\n"
           ".subckt dac_clock_pin clk vdd vss\n"
           "xcp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
           "xcn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
           "xep vdd clk up vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
           "xen vdd clk un vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
           "xeq up clkb un vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
           "cup up vss 10f\ncun un vss 10f\n"
           ".ends dac_clock_pin\n"
           "xdu ck vdd 0 dac_clock_pin\nxdl ck vdd 0 dac_clock_pin\n"
           "xt qu q ql b1 b0 vdd 0 therm2bin\n";
}

// ----------------------------------------------------------------------------
// Search script
// ----------------------------------------------------------------------------

// Bisection of the differential input on one code, the second evaluation read
// half a cycle after the clock. A search that never sees one side of its
// window is repeated on the whole range.
const char* search_script = R"(
.control
set num_threads=1
option noinit
option trtol=1
let vdv = @vvdd[dc]
let half = vdv/2
let curve = vector(64)*0
let measured = vector(64)*0
ORDER
* The first transient also reads the clock crossing of the second evaluation
* at the slicer pin, and later ones stop shortly after the read.
let tck2 = 0
let tread = 0
let tstop = 3.5n

* Curve: 10 steps over 0.4 V at code 0 and 7 over 48 mV around the line
* through the nearest codes leave brackets of 0.39 and 0.38 mV, a fifth of
* the interpolation error. The searches start in a part of that window on
* the same grid, so a threshold inside it gives the same bracket, and widen
* on a miss: 24 mV around the line for the codes away from the carries, and
* 50 mV of the 0.4 V window around the mirror of code 0 for code 63, because
* the DAC's span is nearly symmetric about zero (11 mV apart at tt).
* The last search is the code nearest a zero threshold on the interpolated
* curve, for aperture and band, unless that code is measured already.
let theta = 0
let j = 0
while j < SEARCHES + 1
  if j < SEARCHES
    let code = order[j]
    let below = curve[lower[j]]
    let pred = below + (curve[upper[j]] - below)*(code - lower[j])/(upper[j] - lower[j])
    if j = 1
      let pred = 0 - curve[0]
    end
  else
    let last = 0
    let m = 1
    while m < 64
      if measured[m] = 1
        let fill = last + 1
        while fill < m
          let curve[fill] = curve[last] + (curve[m] - curve[last])*(fill - last)/(m - last)
          let fill = fill + 1
        end
        let last = m
      end
      let m = m + 1
    end
    let code = 0
    let best = abs(curve[0])
    let m = 1
    while m < 64
      if abs(curve[m]) < best
        let best = abs(curve[m])
        let code = m
      end
      let m = m + 1
    end
    let pred = curve[code]
    if measured[code] = 1
      let theta = curve[code]
      break
    end
  end
  let k = 0
  while k < 6
    let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
    alter vt$&k dc = $&level
    let k = k + 1
  end
  let stage = 1 - close[j]
  let final_stage = 2
  if j = 1
    let final_stage = 3
  end
  let found = 0
  while found = 0
    if j > 0
      let lo = pred - 0.024
      let hi = pred + 0.024
      let nstep = 7
      if stage = 0
        let lo = pred - 0.012
        let hi = pred + 0.012
        let nstep = 6
      end
    else
      let lo = -0.45
      let hi = -0.05
      let nstep = 10
    end
    if j = 1
      let cell = 0.4/1024
      let lo = 0.05 + floor((pred - 0.075)/cell + 0.5)*cell
      let hi = lo + 128*cell
      let nstep = 7
      if stage = 2
        let lo = 0.05
        let hi = 0.45
        let nstep = 10
      end
    end
    if stage = final_stage
      let lo = -0.45
      let hi = 0.45
      let nstep = 11
    end
    let sawlo = 0
    let sawhi = 0
    let n = 0
    while n < nstep
      let vd = (lo + hi)/2
      let vp = CM + vd/2
      let vn = CM - vd/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 20p $&tstop
      if tread = 0
        meas tran tck when v(ck)=$&half rise=2
        let tr = tck + HALF_CYCLE
        set s_b = "$&tck"
        set s_c = "$&tr"
      end
      meas tran qv find v(q) at=$s_c
      set s_a = "$&qv"
      destroy all
      setplot const
      if tread = 0
        let tck2 = $s_b
        let tread = $s_c
        let tstop = tread + 50p
      end
      let qq = $s_a
      if qq > half
        let hi = vd
        let sawhi = 1
      else
        let lo = vd
        let sawlo = 1
      end
      let n = n + 1
    end
    let found = sawlo*sawhi
    if found = 0
      if stage = final_stage
        echo curve_failed = $&code
        quit 1
      end
      let stage = stage + 1
    end
  end
  if j < SEARCHES
    let curve[code] = (lo + hi)/2
    let measured[code] = 1
    let v = curve[code]
    echo curve_code_$&code = $&v
  else
    let theta = (lo + hi)/2
  end
  let j = j + 1
end
echo zero_code = $&code
echo zero_threshold = $&theta
let k = 0
while k < 6
  let level = vdv*(floor(code/2^k) - 2*floor(code/2^(k+1)))
  alter vt$&k dc = $&level
  let k = k + 1
end

* aperture: a step from theta - d to theta + d swept across the clock edge
let d = STEP
let vp = CM + (theta - d)/2
let vn = CM - (theta - d)/2
alter vip dc = $&vp
alter vin dc = $&vn
* 6 steps over 125 ps and 8 over 500 ps both place the step time within
* 2 ps; the whole window is searched only when the narrow one saw one side.
let span = APERTURE_SPAN
let nstep = 6
let found = 0
while found = 0
  let early = tck2 - span
  let late = tck2 + span
  let in_early = 0
  let in_late = 0
  let sawearly = 0
  let sawlate = 0
  let n = 0
  while n < nstep
    let ts = (early + late)/2
    let hp = d
    let hn = -d
    alter @vsp[pulse] = [ 0 $&hp $&ts 10p 10p 10n 20n ]
    alter @vsn[pulse] = [ 0 $&hn $&ts 10p 10p 10n 20n ]
    tran 20p $&tstop
    meas tran qv find v(q) at=$&tread
    let vdi = v(inp) - v(inn) - $&theta
    meas tran tin when vdi=0 rise=1 td=$&ts
    set s_a = "$&qv"
    set s_b = "$&tin"
    destroy all
    setplot const
    let qq = $s_a
    let ti = $s_b
    if qq > half
      let early = ts
      let in_early = ti
      let sawearly = 1
    else
      let late = ts
      let in_late = ti
      let sawlate = 1
    end
    let n = n + 1
  end
  let found = sawearly*sawlate
  if span > 100p
    let found = 1
  end
  let span = 250p
  let nstep = 8
end
let v = in_early - tck2
echo aperture_early = $&v
let v = in_late - tck2
echo aperture_late = $&v

* band: threshold after an opposite decision, then clock-to-q at two overdrives
* The opposite decision holds the latch, so the edge lies beyond theta in
* the direction of the step (0.8 and 2.2 mV at tt). 11 steps over that half
* of the 10 mV window and 12 over the whole of it both leave a 2.4 uV
* bracket; the whole window is searched only when the half saw one side.
let dir = 0
while dir < 2
  let sgn = 1 - 2*dir
  let centre = theta + sgn*0.0025
  let span = 0.0025
  let nstep = 11
  let found = 0
  while found = 0
    let lo = centre - span
    let hi = centre + span
    let below = 0
    let above = 0
    let n = 0
    while n < nstep
      let vd = (lo + hi)/2
      let first = vd - sgn*0.02
      let vp = CM + first/2
      let vn = CM - first/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      let hp = sgn*0.01
      let hn = -hp
      alter @vsp[pulse] = [ 0 $&hp 1.5n 10p 10p 10n 20n ]
      alter @vsn[pulse] = [ 0 $&hn 1.5n 10p 10p 10n 20n ]
      tran 20p $&tstop
      meas tran qv find v(q) at=$&tread
      set s_a = "$&qv"
      destroy all
      setplot const
      let qq = $s_a
      if qq > half
        let hi = vd
        let above = above + 1
      else
        let lo = vd
        let below = below + 1
      end
      let n = n + 1
    end
    let found = below*above
    if span > 0.004
      let found = 1
    end
    let centre = theta
    let span = 0.005
    let nstep = 12
  end
  let edge = (lo + hi)/2
  echo band_edge_$&dir = $&edge
  let sides = below * above
  echo band_sides_$&dir = $&sides
  let size = 0
  while size < 2
    let od = LARGE
    if size = 1
      let od = SMALL
    end
    let second = edge + sgn*od
    let first = second - sgn*0.02 - sgn*od
    let vp = CM + first/2
    let vn = CM - first/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    let hp = (second - first)/2
    let hn = -hp
    alter @vsp[pulse] = [ 0 $&hp 1.5n 10p 10p 10n 20n ]
    alter @vsn[pulse] = [ 0 $&hn 1.5n 10p 10p 10n 20n ]
    tran 20p $&tstop
    if dir = 0
      meas tran tq when v(q)=$&half rise=1 td=$&tck2
    else
      meas tran tq when v(q)=$&half fall=1 td=$&tck2
    end
    set s_a = "$&tq"
    destroy all
    setplot const
    let v = $s_a - tck2
    echo band_delay_$&dir$&size = $&v
    let size = size + 1
  end
  let dir = dir + 1
end
echo half_cycle = HALF_CYCLE
.endc
)";

std::string replaced(std::string text, const std::string& key, const std::string& value) {
    for (std::size_t at = text.find(key); at != std::string::npos; at = text.find(key, at + value.size()))
        text.replace(at, key.size(), value);
    return text;
}

// The single value of name in the log; throws when it is absent or repeated
double single_value(const std::string& log, const std::string& name) {
    std::regex line("(^|\\n)\\s*" + name + "\\s*=\\s*([-+0-9.eE]+)\\s*(?=\\n|$)");
    auto begin = std::sregex_iterator(log.begin(), log.end(), line);
    int count = static_cast<int>(std::distance(begin, std::sregex_iterator()));
    if (count != 1) throw std::runtime_error("slicer curve: " + std::to_string(count) + " values of " + name + " in the log");
    return logged_value(log, name);
}

}  // namespace

double decision_band(double overdrive_large, double delay_large, double overdrive_small, double delay_small, double half_cycle) {
    if (!(overdrive_large > overdrive_small && overdrive_small > 0)) throw std::invalid_argument("decision_band: overdrives out of order");
    if (!(delay_small > delay_large && delay_large > 0)) throw std::invalid_argument("decision_band: delay must grow as the overdrive falls");
    double tau = (delay_small - delay_large) / std::log(overdrive_large / overdrive_small);
    return overdrive_small * std::exp(-(half_cycle - delay_small) / tau);
}

const std::vector<int>& slicer_curve_codes() {
    static const std::vector<int> codes = [] {
        std::vector<int> sorted(search_order.begin(), search_order.end());
        std::sort(sorted.begin(), sorted.end());
        return sorted;
    }();
    return codes;
}

SlicerCurve parse_slicer_curve(const std::string& log, double half_cycle) {
    if (std::regex_search(log, std::regex("(^|\\n)\\s*curve_failed\\s*="))) throw std::runtime_error("slicer curve: a threshold search found no flip");
    SlicerCurve curve;
    const auto& codes = slicer_curve_codes();
    for (int code : codes) curve.threshold[code] = single_value(log, "curve_code_" + std::to_string(code));
    if (!(curve.threshold[dac_codes - 1] > curve.threshold[0])) throw std::runtime_error("slicer curve: threshold does not rise with the code");

    // linear between measured codes
    for (std::size_t index = 1; index < codes.size(); ++index) {
        int from = codes[index - 1], to = codes[index];
        for (int code = from + 1; code < to; ++code)
            curve.threshold[code] = curve.threshold[from] + (curve.threshold[to] - curve.threshold[from]) * (code - from) / (to - from);
    }

    double early = single_value(log, "aperture_early"), late = single_value(log, "aperture_late");
    if (std::abs(early - late) > 5e-12) throw std::runtime_error("slicer curve: aperture search did not close");
    curve.aperture = 0.5 * (early + late);

    double band = 0;
    for (int direction = 0; direction < 2; ++direction) {
        // a search that saw one outcome only ended at its window's edge
        if (!(single_value(log, "band_sides_" + std::to_string(direction)) > 0))
            throw std::runtime_error("slicer curve: decision-band search stayed on one side of its 10 mV window");
        std::string prefix = "band_delay_" + std::to_string(direction);
        band = std::max(band, decision_band(band_large, single_value(log, prefix + "0"), band_small, single_value(log, prefix + "1"), half_cycle));
    }
    curve.decision_band = band;
    return curve;
}

SlicerCurve slicer_curve(const Setup& setup) {
    const double half_cycle = full_period / 2;

    // each search between the nearest codes measured before it
    std::ostringstream order;
    order << "let order = vector(" << search_order.size() << ")\nlet lower = vector(" << search_order.size()
          << ")\nlet upper = vector(" << search_order.size() << ")\nlet close = vector(" << search_order.size() + 1
          << ")*0\nlet close[" << search_order.size() << "] = 1\n";
    for (std::size_t j = 0; j < search_order.size(); ++j) {
        int code = search_order[j], lower = 0, upper = dac_codes - 1;
        for (std::size_t i = 0; i < j; ++i) {
            if (search_order[i] < code) lower = std::max(lower, search_order[i]);
            if (search_order[i] > code) upper = std::min(upper, search_order[i]);
        }
        order << "let order[" << j << "] = " << code << "\nlet lower[" << j << "] = " << lower << "\nlet upper[" << j << "] = " << upper << "\n";
        if (std::find(close_codes.begin(), close_codes.end(), code) != close_codes.end()) order << "let close[" << j << "] = 1\n";
    }

    std::string script = replaced(search_script, "ORDER", order.str());
    script = replaced(script, "SEARCHES", std::to_string(search_order.size()));
    script = replaced(script, "HALF_CYCLE", number(half_cycle));
    script = replaced(script, "CM", number(common_mode));
    script = replaced(script, "STEP", number(aperture_step));
    script = replaced(script, "APERTURE_SPAN", number(aperture_span));
    script = replaced(script, "LARGE", number(band_large));
    script = replaced(script, "SMALL", number(band_small));
    std::string log = run_deck(setup, "slicer_curve", fixture(setup) + ".options klu\n" + script);
    return parse_slicer_curve(log, half_cycle);
}

int code_for(const SlicerCurve& curve, double target) {
    int best = 0;
    double best_error = std::numeric_limits<double>::infinity();
    for (int code = 0; code < dac_codes; ++code) {
        double error = std::abs(curve.threshold[code] - target);
        if (error < best_error) {
            best_error = error;
            best = code;
        }
    }
    return best;
}

}  // namespace rx
