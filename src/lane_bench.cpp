// ============================================================================
// lane_bench.cpp    whole transistor lane at one corner
// ============================================================================
#include "lane_bench.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>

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

LaneResult run_lane(const Setup& setup, const LaneSettings& settings) {
    const double reference_edge = 0.2e-9, start = 12e-9;
    const int run_on = 48;   // covers the pipeline latency plus one word (DR-10)
    auto pattern = lane_pattern(run_on);

    double first_launch = reference_edge + settings.launch_offset;
    while (first_launch < start) first_launch += unit_interval;
    double stop = first_launch + pattern.symbols.size() * unit_interval;

    std::vector<double> fractions;
    for (int symbol : pattern.symbols) fractions.push_back(level_fraction(symbol));

    std::ostringstream controls, loads;
    const char* slicers[3] = {"l", "m", "u"};
    for (int phase = 0; phase < 4; ++phase)
        for (int s = 0; s < 3; ++s)
            controls << threshold_bits("th" + std::to_string(phase) + slicers[s], settings.codes[s], setup.vdd);
    std::string thresholds_ports;
    for (int phase = 0; phase < 4; ++phase)
        for (const char* s : {"u", "m", "l"})
            for (int bit = 5; bit >= 0; --bit) thresholds_ports += " th" + std::to_string(phase) + s + std::to_string(bit);
    std::string data_ports;
    std::vector<std::string> saved{"vd", "v(xlane.ck0)", "v(xlane.ck90)", "v(xlane.ck180)", "v(xlane.ck270)", "v(clk250)", "i(vvdd)"};
    for (int bit = 15; bit >= 0; --bit) {
        data_ports += " d" + std::to_string(bit);
        loads << "cd" << bit << " d" << bit << " 0 20f\n";
        saved.push_back("v(d" + std::to_string(bit) + ")");
    }

    std::string stored;
    for (std::size_t k = 1; k < saved.size(); ++k) stored += " " + saved[k];
    std::string body = supply() + "iiref vdd iref 20u\n" + reference(full_period, 0.5, reference_edge, setup.vdd) +
                       transmitter(fractions, first_launch, 0.0) + channel(setup) +
                       logic("en", true, setup.vdd) + release("dll_en", reference_edge + 0.5 * full_period, setup.vdd) +
                       logic("rate", true, setup.vdd) +
                       logic("preset", false, setup.vdd) + logic("null", false, setup.vdd) + ctle_code(settings.ctle_code, setup.vdd) +
                       controls.str() +
                       "vrst rst_s 0 pwl(0 " + number(setup.vdd) + " 6n " + number(setup.vdd) + " 6.05n 0)\nrrst rst_s rst 1k\n" +
                       ".include \"" + setup.path("blocks/lane.sp") + "\"\n"
                       "xlane vdd 0 rxp rxn refclk iref en dll_en rate preset null c2 c1 c0" + thresholds_ports + "\n"
                       "+ rst" + data_ports + " clk250 wclk vctrl slip lane\n" +
                       loads.str() + "cclk250 clk250 0 20f\ncwclk wclk 0 20f\n" +
                       ".ic v(vctrl)=" + number(settings.vctrl) + "\n" +
                       transient(20e-12, stop) +
                       ".control\nsave v(xlane.sp) v(xlane.sn)" + stored + "\nrun\nlet vd = v(xlane.sp) - v(xlane.sn)\n" +
                       wrdata("lane.txt", saved) + ".endc\n";
    run_deck(setup, "lane", body);
    auto table = Table::read(setup.folder + "/lane.txt");
    double level = threshold_of(setup);

    // received symbols, one word a clk250 rising edge
    std::vector<int> received;
    for (double edge : crossings(table["v(clk250)"], level, Edge::rising, 8e-9, stop)) {
        for (int j = 0; j < 8; ++j) {
            int b1 = table["v(d" + std::to_string(2 * j + 1) + ")"].at(edge) > level;
            int b0 = table["v(d" + std::to_string(2 * j) + ")"].at(edge) > level;
            received.push_back(binary_level(b1, b0));
        }
    }

    LaneResult result;
    result.simulated_ns = stop * 1e9;
    result.symbols_simulated = static_cast<int>(pattern.symbols.size());
    int startup = static_cast<int>(first_launch / unit_interval);
    result.latency = find_latency(received, pattern.known, startup + 64);
    result.comparison = compare_symbols(received, pattern.symbols, result.latency, pattern.first_compared, pattern.compared);

    // slicer input at every sampling edge, matched to the sent symbols
    std::vector<double> edges;
    for (const char* clock : {"v(xlane.ck0)", "v(xlane.ck90)", "v(xlane.ck180)", "v(xlane.ck270)"}) {
        auto rising = crossings(table[clock], level, Edge::rising, first_launch, stop);
        edges.insert(edges.end(), rising.begin(), rising.end());
    }
    std::sort(edges.begin(), edges.end());
    std::vector<double> samples;
    for (double edge : edges) samples.push_back(table["vd"].at(edge));
    int shift = best_shift(samples, pattern.symbols, -4, 12);
    std::vector<double> window;
    std::vector<int> sent;
    for (std::size_t n = 0; n < samples.size(); ++n) {
        int s = static_cast<int>(n) - shift;
        if (s < pattern.first_compared || s >= pattern.first_compared + pattern.compared) continue;
        window.push_back(samples[n]);
        sent.push_back(pattern.symbols[s]);
    }
    result.eyes = eye_heights(window, sent);

    // compared symbols, as sent
    double from = first_launch + pattern.first_compared * unit_interval;
    double to = from + pattern.compared * unit_interval;

    // folded eye around the sampling edges, for the datasheet's plot
    {
        std::ofstream eye(setup.folder + "/eye.csv");
        eye << "time_from_sampling_ps,slicer_input_mv\n";
        const Trace& vd = table["vd"];
        for (std::size_t k = 0; k < vd.time.size(); ++k) {
            double t = vd.time[k];
            if (t < from || t > to) continue;
            auto next = std::lower_bound(edges.begin(), edges.end(), t);
            double nearest = next == edges.end() ? edges.back()
                           : next == edges.begin() ? *next
                           : (*next - t < t - *std::prev(next) ? *next : *std::prev(next));
            eye << (t - nearest) * 1e12 << "," << vd.value[k] * 1e3 << "\n";
        }
    }

    Trace drawn = table["i(vvdd)"];
    for (double& i : drawn.value) i = -i;
    result.energy_pj_per_bit = energy_per_bit(drawn, setup.vdd, from, to, 2.0 / unit_interval) * 1e12;
    return result;
}

}  // namespace rx
