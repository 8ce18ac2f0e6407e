// ============================================================================
// test_lane.cpp    lane window, margins, openings and model agreement
// ============================================================================
#include <cmath>
#include <limits>

#include "../src/lane_bench.hpp"
#include "../src/measure.hpp"
#include "check.hpp"

using namespace rx;

namespace {

const double nan_value = std::numeric_limits<double>::quiet_NaN();

// PAM4 levels of 50 mV steps, symbol n centred at (n + 0.5) UI, linear ramps of
// ramp seconds centred on the symbol boundaries
Trace pam4_trace(const std::vector<int>& symbols, double ramp, double step = 1e-12) {
    auto volts = [](int s) { return 0.05 * (2 * s - 3); };
    Trace trace;
    double stop = symbols.size() * unit_interval;
    for (double t = 0; t <= stop + 1e-15; t += step) {
        int n = std::min(static_cast<int>(t / unit_interval), static_cast<int>(symbols.size()) - 1);
        double into = t - n * unit_interval, v = volts(symbols[n]);
        if (n > 0 && into < ramp / 2)
            v = volts(symbols[n - 1]) + (volts(symbols[n]) - volts(symbols[n - 1])) * (0.5 + into / ramp);
        else if (n + 1 < static_cast<int>(symbols.size()) && unit_interval - into < ramp / 2)
            v = volts(symbols[n]) + (volts(symbols[n + 1]) - volts(symbols[n])) * (0.5 - (unit_interval - into) / ramp);
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
    return trace;
}

// Decision instants of symbols [first, last) at the symbol centre plus late
std::vector<double> centres(int first, int last, double late) {
    std::vector<double> instants;
    for (int n = first; n < last; ++n) instants.push_back((n + 0.5) * unit_interval + late);
    return instants;
}

// Demux outputs of a run that ends at stop: clk250 rises at first_word and
// every word after it, and word w, loaded half a word before its edge, holds
// received symbols 8w to 8w + 7 with sent[k - latency] at k and level 0 before
struct DemuxRun {
    Trace clock;
    std::vector<Trace> bits = std::vector<Trace>(16);
};

DemuxRun demux_run(const std::vector<int>& sent, int latency, double first_word, double stop) {
    const double word = 8 * unit_interval, step = 10e-12;
    DemuxRun run;
    for (double t = 0; t <= stop + 1e-15; t += step) {
        double words = (t - first_word) / word;
        bool high = words >= 0 && words - std::floor(words) < 0.5;
        run.clock.time.push_back(t);
        run.clock.value.push_back(high ? 1.8 : 0.0);
        long w = static_cast<long>(std::floor(words + 0.5));
        for (int j = 0; j < 8; ++j) {
            long k = 8 * w + j - latency;
            int symbol = k >= 0 && k < static_cast<long>(sent.size()) ? sent[k] : 0;
            run.bits[2 * j + 1].time.push_back(t);
            run.bits[2 * j + 1].value.push_back(symbol >> 1 ? 1.8 : 0.0);
            run.bits[2 * j].time.push_back(t);
            run.bits[2 * j].value.push_back(symbol & 1 ? 1.8 : 0.0);
        }
    }
    return run;
}

}  // namespace

// ----------------------------------------------------------------------------
// Slicer index and threshold curve
// ----------------------------------------------------------------------------

TEST(slicer_index_by_phase_and_level) {
    EXPECT(slicer_index(0, 0) == 0);
    EXPECT(slicer_index(0, 2) == 2);
    EXPECT(slicer_index(1, 0) == 3);
    EXPECT(slicer_index(3, 2) == 11);
}

TEST(threshold_at_interpolates_the_curve) {
    std::map<int, double> curve{{0, -0.2}, {32, 0.0}, {63, 0.2}};
    EXPECT_NEAR(threshold_at(curve, 16), -0.1, 1e-12);
    EXPECT_NEAR(threshold_at(curve, 48), 0.2 * 16 / 31, 1e-12);
    EXPECT_NEAR(threshold_at(curve, 63), 0.2, 1e-12);
    EXPECT_NEAR(threshold_at(curve, 0), -0.2, 1e-12);
}

TEST(threshold_at_rejects_bad_input) {
    EXPECT_THROWS(threshold_at({{32, 0.0}}, 32));
    EXPECT_THROWS(threshold_at({{0, -0.2}, {63, 0.2}}, 64));
    EXPECT_THROWS(threshold_at({{0, -0.2}, {63, 0.2}}, -1));
    EXPECT_THROWS(threshold_at({{0, -0.2}, {32, nan_value}, {63, 0.2}}, 40));
}

// ----------------------------------------------------------------------------
// Run window and received symbols
// ----------------------------------------------------------------------------

TEST(first_launch_on_the_offset_grid_after_the_dll) {
    auto typical = lane_timing(248e-12, 183);
    EXPECT_NEAR(typical.first_launch, 4.448e-9, 1e-15);
    EXPECT_NEAR(typical.stop, 4.448e-9 + 183 * unit_interval, 1e-15);
    EXPECT_NEAR(lane_timing(460e-12, 183).first_launch, 4.16e-9, 1e-15);
    EXPECT_NEAR(lane_timing(0, 10).first_launch, 4.2e-9, 1e-15);
}

TEST(decisions_in_turn_from_the_first_symbol) {
    check_decisions({3, 0, 1, 2, 3, 0}, 1);
    check_decisions({0, 1, 2, 3}, 0);
    EXPECT_THROWS(check_decisions({1, 2, 3, 0, 1}, -1));
    EXPECT_THROWS(check_decisions({3, 0, 2, 3, 0}, 1));
    EXPECT_THROWS(check_decisions({3, 0, 1, 1, 2}, 1));
    EXPECT_THROWS(check_decisions({}, 0));
    EXPECT_THROWS(check_decisions({3, 4, 1}, 0));
}

TEST(lane_timing_rejects_bad_input) {
    EXPECT_THROWS(lane_timing(-1e-12, 183));
    EXPECT_THROWS(lane_timing(unit_interval, 183));
    EXPECT_THROWS(lane_timing(nan_value, 183));
    EXPECT_THROWS(lane_timing(100e-12, 0));
}

TEST(demux_words_read_oldest_symbol_first) {
    std::vector<int> sent{1, 2, 3, 0, 3, 1, 0, 2, 2, 3, 1, 1, 0, 3};
    auto run = demux_run(sent, 3, 1.3e-9, 13e-9);
    auto received = demux_symbols(run.clock, run.bits, 0.9, 1e-9, 13e-9);
    EXPECT(received.size() == 24);
    for (int k = 0; k < 3; ++k) EXPECT(received[k] == 0);
    for (std::size_t n = 0; n < sent.size(); ++n) EXPECT(received[n + 3] == sent[n]);
    EXPECT(find_latency(received, {3, 0, 3, 1}, 10) == 5);

    // edges outside [from, to] are not read
    EXPECT(demux_symbols(run.clock, run.bits, 0.9, 2e-9, 9e-9).size() == 8);
}

TEST(demux_symbols_rejects_bad_input) {
    auto run = demux_run({1, 2, 3, 0}, 0, 1e-9, 6e-9);
    auto fifteen = run.bits;
    fifteen.pop_back();
    EXPECT_THROWS(demux_symbols(run.clock, fifteen, 0.9, 0, 6e-9));
    auto garbled = run.bits;
    for (double& v : garbled[5].value) v = nan_value;
    EXPECT_THROWS(demux_symbols(run.clock, garbled, 0.9, 0, 6e-9));
}

TEST(run_on_reads_every_compared_symbol_up_to_its_latency) {
    auto pattern = lane_pattern(lane_run_on);
    auto timing = lane_timing(248e-12, static_cast<int>(pattern.symbols.size()));
    // first word up to one word after the first launch
    for (double late : {0.0, 3.9e-9}) {
        int latency = lane_run_on - 8;
        auto run = demux_run(pattern.symbols, latency, timing.first_launch + late, timing.stop);
        auto received = demux_symbols(run.clock, run.bits, 0.9, 1e-9, timing.stop);
        EXPECT(find_latency(received, pattern.known, 80) == latency);
        auto result = compare_symbols(received, pattern.symbols, latency, pattern.first_compared, pattern.compared);
        EXPECT(result.compared == 127);
        EXPECT(result.errors == 0);
    }
}

TEST(latency_past_the_run_on_leaves_the_comparison_short) {
    auto pattern = lane_pattern(lane_run_on);
    auto timing = lane_timing(248e-12, static_cast<int>(pattern.symbols.size()));
    int latency = lane_run_on + 4;
    auto run = demux_run(pattern.symbols, latency, timing.first_launch, timing.stop);
    auto received = demux_symbols(run.clock, run.bits, 0.9, 1e-9, timing.stop);
    EXPECT(find_latency(received, pattern.known, 80) == latency);
    auto result = compare_symbols(received, pattern.symbols, latency, pattern.first_compared, pattern.compared);
    EXPECT(result.compared == 124);
    EXPECT(result.errors == 0);
}

// ----------------------------------------------------------------------------
// Threshold margins
// ----------------------------------------------------------------------------

TEST(margin_to_nearest_level_each_side) {
    std::vector<int> symbols{0, 1, 2, 3, 1, 2};
    std::vector<double> samples{-0.15, -0.06, 0.04, 0.15, -0.04, 0.07};
    auto middle = threshold_margin(samples, symbols, 1, 0.01);
    EXPECT_NEAR(middle.above, 0.04 - 0.01, 1e-12);
    EXPECT_NEAR(middle.below, 0.01 - (-0.04), 1e-12);
    auto upper = threshold_margin(samples, symbols, 2, 0.10);
    EXPECT_NEAR(upper.above, 0.15 - 0.10, 1e-12);
    EXPECT_NEAR(upper.below, 0.10 - 0.07, 1e-12);
}

TEST(margin_takes_the_worst_sample_in_either_order) {
    std::vector<int> symbols{0, 0, 1, 1};
    auto a = threshold_margin({-0.16, -0.12, -0.02, -0.07}, symbols, 0, -0.1);
    auto b = threshold_margin({-0.12, -0.16, -0.07, -0.02}, symbols, 0, -0.1);
    EXPECT_NEAR(a.above, 0.03, 1e-12);
    EXPECT_NEAR(a.below, 0.02, 1e-12);
    EXPECT_NEAR(b.above, a.above, 1e-12);
    EXPECT_NEAR(b.below, a.below, 1e-12);
}

TEST(margin_counts_farther_levels_and_wrong_sides) {
    // a level-3 sample under every level-2 sample sets the upper side
    auto far = threshold_margin({-0.05, 0.05, 0.03}, {1, 2, 3}, 1, 0.0);
    EXPECT_NEAR(far.above, 0.03, 1e-12);
    // a level-1 sample over the threshold is a negative margin
    auto wrong = threshold_margin({-0.05, 0.02, 0.05}, {1, 1, 2}, 1, 0.01);
    EXPECT_NEAR(wrong.below, -0.01, 1e-12);
    EXPECT_NEAR(wrong.above, 0.04, 1e-12);
}

TEST(margin_rejects_bad_input) {
    EXPECT_THROWS(threshold_margin({0.1, 0.2}, {2, 3}, 1, 0.0));
    EXPECT_THROWS(threshold_margin({0.1, 0.2}, {0, 3, 1}, 1, 0.0));
    EXPECT_THROWS(threshold_margin({0.1, 0.2}, {0, 4}, 1, 0.0));
    EXPECT_THROWS(threshold_margin({0.1, nan_value}, {0, 3}, 1, 0.0));
    EXPECT_THROWS(threshold_margin({0.1, 0.2}, {0, 3}, 3, 0.0));
    EXPECT_THROWS(threshold_margin({0.1, 0.2}, {0, 3}, 1, nan_value));
}

// ----------------------------------------------------------------------------
// Horizontal openings
// ----------------------------------------------------------------------------

TEST(opening_of_full_swing_transitions) {
    // 0 <-> 3 only, 120 ps ramps: the middle threshold is crossed on the
    // boundaries, the lower one (-100 mV) 40 ps inside the level-0 symbols
    std::vector<int> symbols{0, 3, 0, 3, 3, 0, 0, 3, 0, 3, 0, 0, 3, 3, 0, 3};
    auto trace = pam4_trace(symbols, 120e-12);
    auto instants = centres(2, 14, 60e-12);
    std::vector<int> sent(symbols.begin() + 2, symbols.begin() + 14);

    auto middle = horizontal_opening(trace, instants, sent, std::vector<double>(12, 0.0), 1, unit_interval, 1e-12);
    EXPECT(middle.open);
    EXPECT_NEAR(middle.from, -250e-12 - 60e-12, 1.5e-12);
    EXPECT_NEAR(middle.to, 250e-12 - 60e-12, 1.5e-12);

    auto lower = horizontal_opening(trace, instants, sent, std::vector<double>(12, -0.1), 0, unit_interval, 1e-12);
    EXPECT(lower.open);
    EXPECT_NEAR(lower.width(), 420e-12, 2e-12);
    EXPECT_NEAR(lower.centre(), -60e-12, 1e-12);
}

TEST(opening_follows_each_instant_threshold) {
    // a threshold over level 3 at one level-3 instant closes the eye
    std::vector<int> symbols{0, 3, 0, 3, 3, 0, 0, 3, 0, 3};
    auto trace = pam4_trace(symbols, 120e-12);
    auto instants = centres(2, 8, 0);
    std::vector<int> sent(symbols.begin() + 2, symbols.begin() + 8);
    std::vector<double> thresholds(6, 0.0);
    thresholds[2] = 0.2;
    EXPECT(!horizontal_opening(trace, instants, sent, thresholds, 1, unit_interval, 1e-12).open);
}

TEST(opening_keeps_the_wider_part_either_side) {
    // a notch through the threshold 100 ps after one centre, then before it
    std::vector<int> symbols{0, 3, 0, 3, 3, 0, 0, 3, 0, 3};
    std::vector<int> sent(symbols.begin() + 2, symbols.begin() + 8);
    auto instants = centres(2, 8, 0);
    for (double where : {100e-12, -100e-12}) {
        auto trace = pam4_trace(symbols, 120e-12);
        double notch = 3.5 * unit_interval + where;
        for (std::size_t k = 0; k < trace.time.size(); ++k)
            if (std::abs(trace.time[k] - notch) <= 5e-12) trace.value[k] = -0.02;
        auto opening = horizontal_opening(trace, instants, sent, std::vector<double>(6, 0.0), 1, unit_interval, 1e-12);
        EXPECT(opening.open);
        if (where > 0) {
            EXPECT_NEAR(opening.from, -250e-12, 1.5e-12);
            EXPECT_NEAR(opening.to, 95e-12, 1.5e-12);
        } else {
            EXPECT_NEAR(opening.from, -95e-12, 1.5e-12);
            EXPECT_NEAR(opening.to, 250e-12, 1.5e-12);
        }
    }
}

TEST(opening_rejects_bad_input) {
    std::vector<int> symbols{0, 3, 0, 3, 3, 0};
    auto trace = pam4_trace(symbols, 120e-12);
    auto instants = centres(2, 4, 0);
    std::vector<double> zero(2, 0.0);
    EXPECT_THROWS(horizontal_opening(trace, {}, {}, {}, 1, unit_interval, 1e-12));
    EXPECT_THROWS(horizontal_opening(trace, instants, {0, 3}, {0.0}, 1, unit_interval, 1e-12));
    EXPECT_THROWS(horizontal_opening(trace, instants, {3, 3}, zero, 1, unit_interval, 1e-12));
    EXPECT_THROWS(horizontal_opening(trace, instants, {0, 5}, zero, 1, unit_interval, 1e-12));
    EXPECT_THROWS(horizontal_opening(trace, instants, {0, 3}, {0.0, nan_value}, 1, unit_interval, 1e-12));
    EXPECT_THROWS(horizontal_opening(trace, instants, {0, 3}, zero, 1, unit_interval, 0));
    EXPECT_THROWS(horizontal_opening(trace, centres(0, 2, 0), {0, 3}, zero, 1, unit_interval, 1e-12));
}

// ----------------------------------------------------------------------------
// Decision offset
// ----------------------------------------------------------------------------

TEST(decision_offset_sign_and_widest_in_either_order) {
    Opening early{true, -100e-12, 300e-12}, narrow{true, -310e-12, -10e-12}, closed{};
    // decision 100 ps before the centre of the 400 ps opening
    EXPECT_NEAR(*decision_offset_ui({early, narrow, closed}), -0.2, 1e-12);
    EXPECT_NEAR(*decision_offset_ui({closed, narrow, early}), -0.2, 1e-12);
    EXPECT_NEAR(*decision_offset_ui({narrow, closed, closed}), 0.32, 1e-12);
    EXPECT(!decision_offset_ui({closed, closed, closed}));
    EXPECT_THROWS(decision_offset_ui({Opening{true, 1e-10, -1e-10}, closed, closed}));
    EXPECT_THROWS(decision_offset_ui({Opening{true, nan_value, 1e-10}, closed, closed}));
}

// ----------------------------------------------------------------------------
// Model agreement
// ----------------------------------------------------------------------------

TEST(model_error_relative_to_transistor_eye) {
    EXPECT_NEAR(model_eye_error_pct({0.05, 0.1, 0.1}, {0.1, 0.1, 0.1}), 50, 1e-9);
    EXPECT_NEAR(model_eye_error_pct({0.1, 0.1, 0.2}, {0.1, 0.1, 0.1}), 100, 1e-9);
    EXPECT_NEAR(model_eye_error_pct({0.09, 0.09, 0.09}, {0.09, 0.1, 0.09}), 10, 1e-9);
}

TEST(model_error_takes_the_worst_eye_in_either_order) {
    EXPECT_NEAR(model_eye_error_pct({0.11, 0.08, 0.1}, {0.1, 0.1, 0.1}), 20, 1e-9);
    EXPECT_NEAR(model_eye_error_pct({0.1, 0.08, 0.11}, {0.1, 0.1, 0.1}), 20, 1e-9);
    EXPECT_NEAR(model_eye_error_pct({0.08, 0.1, 0.1}, {0.1, 0.09, 0.1}), 20, 1e-9);
}

TEST(model_error_rejects_missing_or_closed_eyes) {
    EXPECT_THROWS(model_eye_error_pct({nan_value, 0.1, 0.1}, {0.1, 0.1, 0.1}));
    EXPECT_THROWS(model_eye_error_pct({0.1, 0.1, 0.1}, {0.1, nan_value, 0.1}));
    EXPECT_THROWS(model_eye_error_pct({0.1, 0.1, 0.1}, {0.1, 0.1, 0.0}));
    EXPECT_THROWS(model_eye_error_pct({0.1, 0.1, 0.1}, {-0.02, 0.1, 0.1}));
}
