// ============================================================================
// slicer_sample.cpp    mismatch sample of the lane's twelve slicers
// ============================================================================
#include "slicer_sample.hpp"

#include <algorithm>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace rx {

namespace {

constexpr double common_mode        = 1.2;
constexpr double search_low         = -0.45;    // V, differential
constexpr double search_high        = 0.45;
constexpr int search_steps          = 11;       // 0.44 mV bracket
constexpr double end_inner          = 0.05;     // V, codes 0 and 63 lie beyond it
constexpr int end_steps             = 10;       // 0.39 mV bracket
constexpr double narrow_half        = 0.024;    // V, each side of the line through measured codes
constexpr int narrow_steps          = 7;        // 0.38 mV bracket
constexpr double close_half         = 0.012;    // V, the same line and grid, tried first
constexpr int close_steps           = 6;        // 0.38 mV bracket
constexpr double mirror_half        = 0.05;     // V, part of code 63's end window, on its grid
constexpr int mirror_steps          = 8;        // 0.39 mV bracket
constexpr double phase_step         = 500e-12;  // quadrature at the 2 ns period
constexpr const char* stop_time     = "5n";     // second evaluation of the last phase, read

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("slicer sample: cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string copy_name(int slicer) { return std::to_string(slicer); }

// ----------------------------------------------------------------------------
// Fixture
// ----------------------------------------------------------------------------

// Each phase has its own clock, a quarter period after the one before, its
// own copy of the clock generator's output stage and its phase buffer, which drives three slicers with their DACs, the demux clock
// pin and a therm2bin on the three outputs, as in the lane. Every slicer has
// its own input sources.
std::string fixture(const Setup& setup) {
    double vdd = setup.vdd;
    std::ostringstream text;
    text << supply() << bias_block() << logic("en", true, vdd) << threshold_bits("t", 32, vdd);
    for (int phase = 0; phase < 4; ++phase) {
        std::string p = std::to_string(phase);
        text << phase_clock(p, 0.1e-9 + phase * phase_step, vdd)
             << "xt" << p << " q" << 3 * phase + 2 << " q" << 3 * phase + 1 << " q" << 3 * phase << " b1" << p << " b0" << p << " vdd 0 therm2bin\n";
    }
    for (int slicer = 0; slicer < sample_slicers; ++slicer) {
        std::string k = copy_name(slicer), ck = "ck" + std::to_string(slicer / 3);
        text << "vip" << k << " ip" << k << " 0 " << number(common_mode) << "\n"
             << "vin" << k << " in" << k << " 0 " << number(common_mode) << "\n"
             << "rip" << k << " ip" << k << " inp" << k << " 500\n"
             << "rin" << k << " in" << k << " inn" << k << " 500\n"
             << "cip" << k << " inp" << k << " 0 30f\n"
             << "cin" << k << " inn" << k << " 0 30f\n"
             << "xs" << k << " inp" << k << " inn" << k << " " << ck << " en q" << k << " qb" << k << " dp" << k << " dn" << k << " vdd 0 slicer\n"
             << "xd" << k << " t5 t4 t3 t2 t1 t0 " << ck << " en dp" << k << " dn" << k << " vbn vdd 0 thr_dac\n";
    }
    return text.str();
}

// ----------------------------------------------------------------------------
// Search script
// ----------------------------------------------------------------------------

std::string constant(double value) { return "vector(" + std::to_string(sample_slicers) + ")*0 + " + number(value); }

// Bisection of every slicer's differential input at once, one transient a
// step, the second evaluation read half a cycle after its phase's clock. The
// first transient also reads the clock crossings, and later ones stop shortly
// after the last read. Each code has a list of windows, tightest first. The
// first two of a code share one grid, so a threshold inside the first gets
// the bracket that the second would give. A slicer that sees both outcomes in
// a window keeps its bracket, and the others move on to the next window.
std::string search_script(const std::vector<int>& codes) {
    const std::string half_cycle = number(full_period / 2), cm = number(common_mode), size = std::to_string(sample_slicers);
    std::ostringstream s;
    s << "\n.control\nset num_threads=1\noption noinit\noption trtol=1\n"
      << "let vdv = @vvdd[dc]\nlet half = vdv/2\nlet tread = 0\nlet tstop = " << stop_time << "\n";

    // ends first, then each code between its nearest measured neighbours
    std::vector<int> order{0, dac_codes - 1};
    for (int code : codes)
        if (code != 0 && code != dac_codes - 1) order.push_back(code);

    for (std::size_t index = 0; index < order.size(); ++index) {
        int code = order[index];
        s << "\n* code " << code << "\n";
        for (int bit = 0; bit < 6; ++bit) s << "alter vt" << bit << " dc = " << (((code >> bit) & 1) ? "$&vdv" : "0") << "\n";
        s << "let done = vector(" << size << ")*0\nlet lo = vector(" << size << ")*0\nlet hi = vector(" << size << ")*0\n";

        for (const SampleWindow& window : sample_windows(order, index)) {
            std::string centre = "(" + constant(0) + " + " + window.centre + ")";
            s << "if vecmin(done) = 0\n"
              << "  let lo = done*lo + (1 - done)*(" << centre << " - " << number(window.half) << ")\n"
              << "  let hi = done*hi + (1 - done)*(" << centre << " + " << number(window.half) << ")\n"
              << "  let sawlo = vector(" << size << ")*0\n  let sawhi = vector(" << size << ")*0\n"
              << "  let n = 0\n  while n < " << window.steps << "\n"
              << "    let vd = (lo + hi)/2\n";
            for (int k = 0; k < sample_slicers; ++k)
                s << "    let vp = " << cm << " + vd[" << k << "]/2\n    let vn = " << cm << " - vd[" << k << "]/2\n"
                  << "    alter vip" << k << " dc = $&vp\n    alter vin" << k << " dc = $&vn\n";
            s << "    tran 20p $&tstop\n    if tread = 0\n";
            for (int phase = 0; phase < 4; ++phase)
                s << "      meas tran tck" << phase << " when v(ck" << phase << ")=$&half rise=2\n"
                  << "      let tr" << phase << " = tck" << phase << " + " << half_cycle << "\n"
                  << "      set s_t" << phase << " = \"$&tr" << phase << "\"\n";
            s << "    end\n";
            for (int k = 0; k < sample_slicers; ++k) s << "    meas tran qv" << k << " find v(q" << k << ") at=$s_t" << k / 3 << "\n";
            for (int k = 0; k < sample_slicers; ++k) s << "    set s_" << k << " = \"$&qv" << k << "\"\n";
            s << "    destroy all\n    setplot const\n"
              << "    if tread = 0\n      let tread = $s_t3\n      let tstop = tread + 50p\n    end\n";
            for (int k = 0; k < sample_slicers; ++k)
                s << "    let qq = $s_" << k << "\n"
                  << "    if done[" << k << "] = 0\n"
                  << "      if qq > half\n        let hi[" << k << "] = vd[" << k << "]\n        let sawhi[" << k << "] = 1\n"
                  << "      else\n        let lo[" << k << "] = vd[" << k << "]\n        let sawlo[" << k << "] = 1\n      end\n    end\n";
            s << "    let n = n + 1\n  end\n"
              << "  let done = done + (1 - done)*sawlo*sawhi\nend\n";
        }

        for (int k = 0; k < sample_slicers; ++k)
            s << "if done[" << k << "] = 0\n  echo sample_failed = " << k << "\nend\n"
              << "let v = (lo[" << k << "] + hi[" << k << "])/2\necho sample_" << k << "_code_" << code << " = $&v\n";
        s << "let th" << code << " = (lo + hi)/2\n";
    }
    s << ".endc\n";
    return s.str();
}

std::vector<double> all_values(const std::string& log, const std::string& name) {
    std::regex line("(^|\\n)\\s*" + name + "\\s*=\\s*([-+0-9.eE]+)\\s*(?=\\n|$)");
    std::vector<double> values;
    for (auto it = std::sregex_iterator(log.begin(), log.end(), line); it != std::sregex_iterator(); ++it) {
        std::string text = (*it)[2].str();
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0') throw std::runtime_error("slicer sample: " + name + " is not a number");
        values.push_back(value);
    }
    return values;
}

}  // namespace

std::vector<SampleWindow> sample_windows(const std::vector<int>& order, std::size_t index) {
    if (index >= order.size()) throw std::invalid_argument("sample_windows: no code at that place in the order");
    int code = order[index], lower = -1, upper = dac_codes;
    for (std::size_t before = 0; before < index; ++before) {
        if (order[before] < code) lower = std::max(lower, order[before]);
        if (order[before] > code) upper = std::min(upper, order[before]);
    }
    const SampleWindow whole{number(0.5 * (search_low + search_high)), 0.5 * (search_high - search_low), search_steps};
    if (code == 0) return {{number(0.5 * (search_low - end_inner)), 0.5 * (search_high - end_inner), end_steps}, whole};
    // code 63 first in the part of its end window nearest the mirror of code 0
    if (code == dac_codes - 1) {
        const double cell = (search_high - end_inner) / (1 << end_steps);
        std::string mirror = "(" + number(end_inner) + " + (floor((0 - th0 - " + number(end_inner + mirror_half) + ")/" + number(cell) +
                             " + 0.5) + " + std::to_string(1 << (mirror_steps - 1)) + ")*" + number(cell) + ")";
        return {{mirror, mirror_half, mirror_steps}, {number(0.5 * (end_inner + search_high)), 0.5 * (search_high - end_inner), end_steps}, whole};
    }
    if (lower < 0 || upper >= dac_codes) throw std::invalid_argument("sample_windows: code " + std::to_string(code) + " has no measured neighbours");

    std::string line = "(th" + std::to_string(lower) + " + (th" + std::to_string(upper) + " - th" + std::to_string(lower) + ")*" +
                       number(double(code - lower) / (upper - lower)) + ")";
    return {{line, close_half, close_steps}, {line, narrow_half, narrow_steps}, whole};
}

const std::vector<int>& sample_codes() {
    static const std::vector<int> codes{0, 32, 63};
    return codes;
}

std::string mismatch_header(const std::string& header) {
    static const std::regex off(R"(\.param\s+MC_MM_SWITCH\s*=\s*0\b)", std::regex::icase);
    static const std::regex seed(R"((^|\n)\s*\.options?\s+seed\s*=\s*[0-9]+)", std::regex::icase);
    if (!std::regex_search(header, off)) throw std::runtime_error("slicer sample: the header sets no MC_MM_SWITCH=0");
    if (!std::regex_search(header, seed)) throw std::runtime_error("slicer sample: the header fixes no seed");
    return "* Kit mismatch switched on for the slicers' mismatch sample. The seed line\n"
           "* is kept, so the sample is the same at every run and corner.\n" +
           std::regex_replace(header, off, ".param MC_MM_SWITCH=1");
}

SlicerSample parse_slicer_sample(const std::string& log, const std::vector<int>& codes) {
    if (std::regex_search(log, std::regex("(^|\\n)\\s*sample_failed\\s*="))) throw std::runtime_error("slicer sample: a threshold search found no flip");
    if (codes.empty()) throw std::invalid_argument("slicer sample: no codes");
    SlicerSample sample;
    sample.codes = codes;
    for (int slicer = 0; slicer < sample_slicers; ++slicer) {
        for (int code : codes) {
            std::string name = "sample_" + std::to_string(slicer) + "_code_" + std::to_string(code);
            auto values = all_values(log, name);
            if (values.size() != 1) throw std::runtime_error("slicer sample: " + std::to_string(values.size()) + " values of " + name + " in the log");
            sample.measured[slicer][code] = values.front();
        }
        const auto& points = sample.measured[slicer];
        for (auto it = std::next(points.begin()); it != points.end(); ++it)
            if (!(it->second > std::prev(it)->second))
                throw std::runtime_error("slicer sample: threshold of slicer " + std::to_string(slicer) + " does not rise with the code");
    }
    return sample;
}

std::array<double, dac_codes> sample_curve(const std::array<double, dac_codes>& nominal, const std::map<int, double>& measured) {
    if (!measured.count(0) || !measured.count(dac_codes - 1)) throw std::invalid_argument("sample_curve: codes 0 and 63 must be measured");
    std::array<double, dac_codes> curve{};
    for (auto upper = std::next(measured.begin()); upper != measured.end(); ++upper) {
        auto lower = std::prev(upper);
        int from = lower->first, to = upper->first;
        double span = nominal[to] - nominal[from];
        if (!(span > 0)) throw std::invalid_argument("sample_curve: nominal curve does not rise from code " + std::to_string(from) + " to " + std::to_string(to));
        double scale = (upper->second - lower->second) / span;
        for (int code = from; code <= to; ++code) curve[code] = lower->second + scale * (nominal[code] - nominal[from]);
    }
    return curve;
}

SlicerSample slicer_sample(const Setup& setup) {
    Setup mismatched = setup;
    mismatched.header = setup.folder + "/header_mismatch.spice";
    std::string header = read_text(setup.header);
    {
        std::ofstream file(mismatched.header);
        file << mismatch_header(header);
        if (!file) throw std::runtime_error("slicer sample: cannot write " + mismatched.header);
    }

    std::string log = run_deck(mismatched, "slicer_sample", fixture(setup) + ".options klu\n" + search_script(sample_codes()));
    SlicerSample sample = parse_slicer_sample(log, sample_codes());
    std::smatch seed;
    std::regex_search(header, seed, std::regex(R"(seed\s*=\s*([0-9]+))", std::regex::icase));
    sample.seed = std::stoi(seed[1].str());
    return sample;
}

}  // namespace rx
