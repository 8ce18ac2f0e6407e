// ============================================================================
// lane_bench.cpp    whole transistor lane at one corner
// ============================================================================
#include "lane_bench.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

#include <sys/resource.h>

#include "pattern.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

LanePattern lane_pattern(int run_on) {
    LanePattern pattern;
    pattern.known = {3, 0, 3, 0, 0, 3, 3, 0};
    const int lead_in = 16;
    pattern.compared = 127;
    auto prbs = pam4_symbols(prbs7_bits(2 * (lead_in + pattern.compared + run_on)));
    pattern.symbols = pattern.known;
    pattern.symbols.insert(pattern.symbols.end(), prbs.begin(), prbs.end());
    pattern.first_compared = static_cast<int>(pattern.known.size()) + lead_in;
    return pattern;
}

int slicer_index(int phase, int s) { return 3 * phase + s; }

// ----------------------------------------------------------------------------
// Run window
// ----------------------------------------------------------------------------

namespace {

// The clock generator passes no edge of the first reference pulse and ck0
// starts high, so at tt the phases first rise from 3.8 ns (ck90) to 5.3 ns
// (ck0). The first symbol is sent two reference periods in, so that every
// known symbol is decided on a clock edge.
const double earliest_launch = 2 * full_period;

// The demux reset only holds the divide-by-2 at a known state through the
// operating point. It is released before the first ck0 edge reaches the
// divider, which then starts on the first falling edge of ck0.
const double reset_release = 1e-9;

}  // namespace

LaneTiming lane_timing(double launch_offset, int symbols) {
    if (!(launch_offset >= 0 && launch_offset < unit_interval)) throw std::out_of_range("lane_timing: launch offset outside [0, UI)");
    if (symbols <= 0) throw std::invalid_argument("lane_timing: no symbols");
    LaneTiming timing;
    timing.first_launch = lane_reference_edge + launch_offset;
    while (timing.first_launch < earliest_launch) timing.first_launch += unit_interval;
    timing.stop = timing.first_launch + symbols * unit_interval;
    return timing;
}

std::vector<int> demux_symbols(const Trace& clock, const std::vector<Trace>& bits, double level, double from, double to) {
    if (bits.size() != 16) throw std::invalid_argument("demux_symbols: need the 16 data bits");
    std::vector<int> symbols;
    for (double edge : crossings(clock, level, Edge::rising, from, to))
        for (int j = 0; j < 8; ++j) {
            double b1 = bits[2 * j + 1].at(edge), b0 = bits[2 * j].at(edge);
            if (!std::isfinite(b1) || !std::isfinite(b0)) throw std::invalid_argument("demux_symbols: data bit is not a number");
            symbols.push_back(binary_level(b1 > level, b0 > level));
        }
    return symbols;
}

void check_decisions(const std::vector<int>& phases, int shift) {
    if (phases.empty()) throw std::runtime_error("lane: no decision instants");
    for (std::size_t n = 0; n < phases.size(); ++n) {
        if (phases[n] < 0 || phases[n] > 3) throw std::invalid_argument("check_decisions: phase outside 0..3");
        if (n > 0 && phases[n] != (phases[n - 1] + 1) % 4)
            throw std::runtime_error("lane: phase " + std::to_string(phases[n - 1]) + " is not followed by the next phase");
    }
    if (shift < 0) throw std::runtime_error("lane: the first symbol was sent before its phase had a clock edge");
}

// ----------------------------------------------------------------------------
// Lane deck
// ----------------------------------------------------------------------------

double lane_period(int rate) { return rate ? full_period : 2 * full_period; }

std::string lane_circuit(const Setup& setup, const LaneDeck& deck) {
    const double period = lane_period(deck.rate), released = lane_reference_edge + 0.5 * period;
    std::vector<double> fractions;
    for (int symbol : deck.symbols) fractions.push_back(level_fraction(symbol));

    // threshold codes and ports
    std::ostringstream controls, loads;
    const char* slicers[3] = {"l", "m", "u"};
    for (int phase = 0; phase < 4; ++phase)
        for (int s = 0; s < 3; ++s)
            controls << threshold_bits("th" + std::to_string(phase) + slicers[s], deck.codes[slicer_index(phase, s)], setup.vdd);
    std::string thresholds_ports;
    for (int phase = 0; phase < 4; ++phase)
        for (const char* s : {"u", "m", "l"})
            for (int bit = 5; bit >= 0; --bit) thresholds_ports += " th" + std::to_string(phase) + s + std::to_string(bit);
    std::string data_ports;
    for (int bit = 15; bit >= 0; --bit) {
        data_ports += " d" + std::to_string(bit);
        loads << "cd" << bit << " d" << bit << " 0 20f\n";
    }

    // Idle takes en and dll_en low together, as the logic does on one word
    // clock edge, and keeps every code.
    std::string enables = logic("en", true, setup.vdd) + release("dll_en", released, setup.vdd);
    if (deck.idle)
        enables = steps("en", true, {{*deck.idle, false}}, setup.vdd) +
                  steps("dll_en", false, {{released, true}, {*deck.idle, false}}, setup.vdd);

    return supply() + "iiref vdd iref 20u\n" + reference(period, 0.5, lane_reference_edge, setup.vdd) +
           transmitter(fractions, deck.first_launch, 0.0, period / 4) + channel(setup) + enables +
           logic("rate", deck.rate, setup.vdd) +
           logic("preset", false, setup.vdd) + logic("null", false, setup.vdd) + ctle_code(deck.ctle_code, setup.vdd) +
           controls.str() +
           "vrst rst_s 0 pwl(0 " + number(setup.vdd) + " " + number(reset_release) + " " + number(setup.vdd) + " " +
           number(reset_release + 50e-12) + " 0)\nrrst rst_s rst 1k\n" +
           ".include \"" + setup.path("blocks/lane.sp") + "\"\n"
           "xlane vdd 0 rxp rxn refclk iref en dll_en rate preset null c2 c1 c0" + thresholds_ports + "\n"
           "+ rst" + data_ports + " clk250 wclk vctrl slip lane\n" +
           loads.str() + "cclk250 clk250 0 20f\ncwclk wclk 0 20f\n" +
           ".ic v(vctrl)=" + number(deck.vctrl) + "\n";
}

LaneResult run_lane(const Setup& setup, const LaneSettings& settings) {
    auto pattern = lane_pattern(lane_run_on);
    auto timing = lane_timing(settings.launch_offset, static_cast<int>(pattern.symbols.size()));
    const double first_launch = timing.first_launch, stop = timing.stop;

    const char* clocks[4] = {"v(xlane.ck0)", "v(xlane.ck90)", "v(xlane.ck180)", "v(xlane.ck270)"};
    std::vector<std::string> saved{"vd", clocks[0], clocks[1], clocks[2], clocks[3], "v(clk250)", "i(vvdd)"};
    for (int bit = 15; bit >= 0; --bit) saved.push_back("v(d" + std::to_string(bit) + ")");

    // deck
    LaneDeck deck{1, settings.vctrl, settings.ctle_code, settings.codes, pattern.symbols, first_launch, std::nullopt};
    std::string stored;
    for (std::size_t k = 1; k < saved.size(); ++k) stored += " " + saved[k];
    std::string body = lane_circuit(setup, deck) + transient(20e-12, stop) +
                       ".control\nsave v(xlane.sp) v(xlane.sn)" + stored + "\nrun\nlet vd = v(xlane.sp) - v(xlane.sn)\n" +
                       wrdata("lane.txt", saved) + ".endc\n";
    double before = cpu_seconds(RUSAGE_CHILDREN);
    run_deck(setup, "lane", body);
    double deck_cpu = cpu_seconds(RUSAGE_CHILDREN) - before;
    auto table = Table::read(setup.folder + "/lane.txt");
    double level = threshold_of(setup);

    // received symbols, every word since the reset
    std::vector<Trace> bits;
    for (int bit = 0; bit < 16; ++bit) bits.push_back(table["v(d" + std::to_string(bit) + ")"]);
    std::vector<int> received = demux_symbols(table["v(clk250)"], bits, level, reset_release, stop);

    LaneResult result;
    result.simulated_ns = stop * 1e9;
    result.symbols_simulated = static_cast<int>(pattern.symbols.size());
    result.deck_cpu_s = deck_cpu;
    int startup = static_cast<int>((first_launch - reset_release) / unit_interval);
    result.latency = find_latency(received, pattern.known, startup + 64);
    result.comparison = compare_symbols(received, pattern.symbols, result.latency, pattern.first_compared, pattern.compared);

    // decision instants: each phase's clock crossing plus the aperture delay (DR-31)
    std::vector<std::pair<double, int>> decisions;
    for (int phase = 0; phase < 4; ++phase)
        for (double edge : crossings(table[clocks[phase]], level, Edge::rising, first_launch, stop - unit_interval))
            decisions.push_back({edge + settings.aperture_delay, phase});
    std::sort(decisions.begin(), decisions.end());
    const Trace& vd = table["vd"];
    std::vector<double> samples;
    for (const auto& decision : decisions) samples.push_back(vd.at(decision.first));

    // compared symbols, matched to the samples
    int shift = best_shift(samples, pattern.symbols, -4, 12);
    std::vector<int> order;
    for (const auto& decision : decisions) order.push_back(decision.second);
    check_decisions(order, shift);
    std::vector<double> window, instants;
    std::vector<int> sent, phases;
    for (std::size_t n = 0; n < samples.size(); ++n) {
        int s = static_cast<int>(n) - shift;
        if (s < pattern.first_compared || s >= pattern.first_compared + pattern.compared) continue;
        window.push_back(samples[n]);
        instants.push_back(decisions[n].first);
        phases.push_back(decisions[n].second);
        sent.push_back(pattern.symbols[s]);
    }
    result.eyes = eye_heights(window, sent);

    // margins of each slicer over its own phase's samples (DR-23)
    result.threshold_margin_min = std::numeric_limits<double>::infinity();
    for (int phase = 0; phase < 4; ++phase) {
        std::vector<double> own;
        std::vector<int> own_sent;
        for (std::size_t n = 0; n < window.size(); ++n)
            if (phases[n] == phase) {
                own.push_back(window[n]);
                own_sent.push_back(sent[n]);
            }
        for (int s = 0; s < 3; ++s) {
            int k = slicer_index(phase, s);
            result.margins[k] = threshold_margin(own, own_sent, s, settings.thresholds[k]);
            result.threshold_margin_min = std::min({result.threshold_margin_min, result.margins[k].above, result.margins[k].below});
        }
    }

    // horizontal openings at the thresholds, decision instant against the widest
    for (int s = 0; s < 3; ++s) {
        std::vector<double> thresholds;
        for (int phase : phases) thresholds.push_back(settings.thresholds[slicer_index(phase, s)]);
        result.openings[s] = horizontal_opening(vd, instants, sent, thresholds, s, unit_interval, 1e-12);
    }
    result.decision_offset_ui = decision_offset_ui(result.openings);

    // compared symbols, as sent
    double from = first_launch + pattern.first_compared * unit_interval;
    double to = from + pattern.compared * unit_interval;

    // folded eye around the decision instants, for the datasheet's plot
    {
        std::ofstream eye(setup.folder + "/eye.csv");
        eye << "time_from_decision_ps,slicer_input_mv\n";
        std::vector<double> all;
        for (const auto& decision : decisions) all.push_back(decision.first);
        for (std::size_t k = 0; k < vd.time.size(); ++k) {
            double t = vd.time[k];
            if (t < from || t > to) continue;
            auto next = std::lower_bound(all.begin(), all.end(), t);
            double nearest = next == all.end() ? all.back()
                           : next == all.begin() ? *next
                           : (*next - t < t - *std::prev(next) ? *next : *std::prev(next));
            eye << (t - nearest) * 1e12 << "," << vd.value[k] * 1e3 << "\n";
        }
    }

    Trace drawn = table["i(vvdd)"];
    for (double& i : drawn.value) i = -i;
    result.energy_pj_per_bit = energy_per_bit(drawn, setup.vdd, from, to, 2.0 / unit_interval) * 1e12;
    return result;
}

// ----------------------------------------------------------------------------
// Lane measurements
// ----------------------------------------------------------------------------

double threshold_at(const std::map<int, double>& curve, int code) {
    if (curve.size() < 2) throw std::invalid_argument("threshold_at: need two measured codes");
    if (code < 0 || code > 63) throw std::out_of_range("threshold_at: code outside 0..63");
    for (const auto& [measured, volts] : curve)
        if (!std::isfinite(volts)) throw std::invalid_argument("threshold_at: code " + std::to_string(measured) + " has no threshold");
    auto upper = curve.lower_bound(code);
    if (upper == curve.end()) --upper;
    if (upper == curve.begin()) ++upper;
    auto lower = std::prev(upper);
    return lower->second + (upper->second - lower->second) * (code - lower->first) / (upper->first - lower->first);
}

ThresholdMargin threshold_margin(const std::vector<double>& samples, const std::vector<int>& symbols, int boundary,
                                 double threshold) {
    if (samples.size() != symbols.size()) throw std::invalid_argument("threshold_margin: samples and symbols differ in count");
    if (boundary < 0 || boundary > 2) throw std::out_of_range("threshold_margin: boundary outside 0..2");
    if (!std::isfinite(threshold)) throw std::invalid_argument("threshold_margin: no threshold");
    double lowest_above = std::numeric_limits<double>::infinity(), highest_below = -lowest_above;
    for (std::size_t n = 0; n < samples.size(); ++n) {
        if (symbols[n] < 0 || symbols[n] > 3) throw std::invalid_argument("threshold_margin: symbol out of 0..3");
        if (!std::isfinite(samples[n])) throw std::invalid_argument("threshold_margin: sample is not a number");
        if (symbols[n] > boundary) lowest_above = std::min(lowest_above, samples[n]);
        else highest_below = std::max(highest_below, samples[n]);
    }
    if (!std::isfinite(lowest_above) || !std::isfinite(highest_below))
        throw std::runtime_error("threshold_margin: no level sent on one side of boundary " + std::to_string(boundary));
    return {lowest_above - threshold, threshold - highest_below};
}

Opening horizontal_opening(const Trace& trace, const std::vector<double>& instants, const std::vector<int>& symbols,
                           const std::vector<double>& thresholds, int boundary, double reach, double step) {
    if (instants.empty()) throw std::invalid_argument("horizontal_opening: no instants");
    if (instants.size() != symbols.size() || instants.size() != thresholds.size())
        throw std::invalid_argument("horizontal_opening: instants, symbols and thresholds differ in count");
    if (boundary < 0 || boundary > 2) throw std::out_of_range("horizontal_opening: boundary outside 0..2");
    if (!(reach > 0) || !(step > 0) || step > reach) throw std::invalid_argument("horizontal_opening: bad reach or step");
    bool above = false, below = false;
    for (std::size_t n = 0; n < symbols.size(); ++n) {
        if (symbols[n] < 0 || symbols[n] > 3) throw std::invalid_argument("horizontal_opening: symbol out of 0..3");
        if (!std::isfinite(thresholds[n])) throw std::invalid_argument("horizontal_opening: no threshold");
        (symbols[n] > boundary ? above : below) = true;
    }
    if (!above || !below) throw std::runtime_error("horizontal_opening: no level sent on one side of the boundary");

    // scan the offsets, keep the widest open run
    Opening widest, run;
    int count = static_cast<int>(std::floor(2 * reach / step + 1e-9));
    for (int k = 0; k <= count; ++k) {
        double offset = -reach + k * step;
        bool open = true;
        for (std::size_t n = 0; n < instants.size() && open; ++n) {
            double v = trace.at(instants[n] + offset);
            if (!std::isfinite(v)) throw std::invalid_argument("horizontal_opening: trace value is not a number");
            open = (symbols[n] > boundary) == (v > thresholds[n]);
        }
        if (open) {
            if (!run.open) run = {true, offset, offset};
            run.to = offset;
            if (!widest.open || run.width() > widest.width()) widest = run;
        } else {
            run.open = false;
        }
    }
    return widest;
}

std::optional<double> decision_offset_ui(const std::array<Opening, 3>& openings) {
    const Opening* widest = nullptr;
    for (const auto& opening : openings) {
        if (!opening.open) continue;
        if (!std::isfinite(opening.from) || !std::isfinite(opening.to) || opening.to < opening.from)
            throw std::invalid_argument("decision_offset_ui: garbled opening");
        if (!widest || opening.width() > widest->width()) widest = &opening;
    }
    if (!widest) return std::nullopt;
    return -widest->centre() / unit_interval;
}

double model_eye_error_pct(const std::array<double, 3>& model, const std::array<double, 3>& transistor) {
    double worst = 0;
    for (int k = 0; k < 3; ++k) {
        if (!std::isfinite(model[k]) || !std::isfinite(transistor[k])) throw std::invalid_argument("model_eye_error_pct: eye height is not a number");
        if (!(transistor[k] > 0)) throw std::domain_error("model_eye_error_pct: transistor eye " + std::to_string(k) + " is closed");
        worst = std::max(worst, std::abs(model[k] - transistor[k]) / transistor[k] * 100);
    }
    return worst;
}

}  // namespace rx
