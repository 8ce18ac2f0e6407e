// ============================================================================
// power_bench.cpp    supply power of the slice in each mode
// ============================================================================
#include "power_bench.hpp"

#include <cmath>
#include <future>
#include <stdexcept>

#include <sys/resource.h>

#include "dll_bench.hpp"
#include "lane_bench.hpp"
#include "pattern.hpp"
#include "wake_bench.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Window
// ----------------------------------------------------------------------------

ModePower mode_power(const Trace& drawn, const Trace& wclk, double vdd, double level, double from, double word, int cycles) {
    if (!(word > 0) || cycles < 1) throw std::invalid_argument("mode_power: word clock period or cycle count out of range");
    ModePower result;
    result.from = from;
    result.to = from + cycles * word;
    int edges = static_cast<int>(crossings(wclk, level, Edge::rising, result.from, result.to).size());
    if (edges != cycles)
        throw std::runtime_error("mode_power: the word clock rose " + std::to_string(edges) + " times in " + std::to_string(cycles) +
                                 " cycles from " + number(from * 1e9) + " ns");
    result.power = vdd * mean_over(drawn, result.from, result.to);
    if (!(result.power > 0)) throw std::runtime_error("mode_power: the slice draws no power from " + number(from * 1e9) + " ns");
    double middle = 0.5 * (result.from + result.to);
    result.trend = vdd * (mean_over(drawn, middle, result.to) - mean_over(drawn, result.from, middle)) / result.power;
    return result;
}

// ----------------------------------------------------------------------------
// Modes
// ----------------------------------------------------------------------------

namespace {

// The codes that training keeps at tt, taken at every corner. The DAC draws
// its whole current at any code and the CTLE code switches capacitors only,
// so the codes move the power only through the latches' activity.
const int ctle_setting = 5;
const std::array<int, 3> threshold_codes = {16, 30, 44};   // lower, middle, upper

// Reference periods before each window of one word clock cycle (four
// periods). The slicer clocks start about two periods in, and at tt the power
// of each period then holds within 2% of its settled value at either rate.
// Idle is still falling when its window ends, so its figure bounds the
// settled idle power from above.
constexpr int full_settle = 4;
constexpr int half_settle = 3;
constexpr int idle_settle = 4;
constexpr int window_cycles = 1;

// Past the last window, so that the trace holds its end
constexpr double run_on = 0.1e-9;

const std::vector<std::string> power_vectors = {"i(vvdd)", "v(vctrl)", "v(wclk)"};

LaneDeck mode_deck(int rate, double vctrl, double stop) {
    LaneDeck deck;
    deck.rate = rate;
    deck.vctrl = vctrl;
    deck.ctle_code = ctle_setting;
    for (int phase = 0; phase < 4; ++phase)
        for (int s = 0; s < 3; ++s) deck.codes[slicer_index(phase, s)] = threshold_codes[s];

    // PRBS7 from the first reference edge, so the channel carries data before the first clock
    deck.first_launch = lane_reference_edge;
    int symbols = static_cast<int>(std::ceil((stop - deck.first_launch) / (lane_period(rate) / 4))) + 1;
    deck.symbols = pam4_symbols(prbs7_bits(2 * static_cast<std::size_t>(symbols)));
    return deck;
}

std::string power_deck(const Setup& setup, const LaneDeck& deck, double stop, const std::string& file) {
    std::string saved;
    for (const auto& vector : power_vectors) saved += " " + vector;
    return lane_circuit(setup, deck) + transient(20e-12, stop) + ".control\nsave" + saved + "\nrun\n" + wrdata(file, power_vectors) +
           ".endc\n";
}

Trace drawn_current(const Table& table) {
    Trace drawn = table["i(vvdd)"];
    for (double& i : drawn.value) i = -i;
    return drawn;
}

}  // namespace

PowerResult run_power(const Setup& setup) {
    PowerResult result;

    // open-loop starts of both bands
    auto half_line = std::async(std::launch::async, [&] { return vctrl_for_delay(setup, lane_period(0), 0); });
    result.vctrl_full = vctrl_for_delay(setup, lane_period(1), 1).vctrl;
    result.vctrl_half = half_line.get().vctrl;

    // Full rate, then idle from the end of its window. Idle leaves running the
    // bias with its vcm divider, the reference receiver and ref_div (wclk),
    // and the line's floor and replica bias at the held vctrl. The data keeps
    // arriving at the pads.
    const double full_word = 4 * lane_period(1), half_word = 4 * lane_period(0);
    const double full_from = full_settle * lane_period(1), idle_at = full_from + window_cycles * full_word;
    const double idle_from = idle_at + idle_settle * lane_period(1), full_stop = idle_from + window_cycles * full_word + run_on;
    LaneDeck full = mode_deck(1, result.vctrl_full, full_stop);
    full.idle = idle_at;

    const double half_from = half_settle * lane_period(0), half_stop = half_from + window_cycles * half_word + run_on;
    LaneDeck half = mode_deck(0, result.vctrl_half, half_stop);

    double before = cpu_seconds(RUSAGE_CHILDREN);
    run_decks(setup, {{"power_full", power_deck(setup, full, full_stop, "power_full.txt")},
                      {"power_half", power_deck(setup, half, half_stop, "power_half.txt")}});
    result.deck_cpu_s = cpu_seconds(RUSAGE_CHILDREN) - before;
    result.simulated_full_ns = full_stop * 1e9;
    result.simulated_half_ns = half_stop * 1e9;

    // windows
    double level = threshold_of(setup);
    auto full_table = Table::read(setup.folder + "/power_full.txt");
    Trace full_drawn = drawn_current(full_table);
    result.full = mode_power(full_drawn, full_table["v(wclk)"], setup.vdd, level, full_from, full_word, window_cycles);
    result.idle = mode_power(full_drawn, full_table["v(wclk)"], setup.vdd, level, idle_from, full_word, window_cycles);
    result.drift_full = full_table["v(vctrl)"].at(result.full.to) - full_table["v(vctrl)"].at(result.full.from);

    auto half_table = Table::read(setup.folder + "/power_half.txt");
    result.half = mode_power(drawn_current(half_table), half_table["v(wclk)"], setup.vdd, level, half_from, half_word, window_cycles);
    result.drift_half = half_table["v(vctrl)"].at(result.half.to) - half_table["v(vctrl)"].at(result.half.from);
    return result;
}

}  // namespace rx
