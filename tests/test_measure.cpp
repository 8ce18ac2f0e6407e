// ============================================================================
// test_measure.cpp    tables, edges, clocks, eyes, symbols and energy
// ============================================================================
#include <cmath>

#include "../src/measure.hpp"
#include "check.hpp"

using namespace rx;

namespace {

// Square clock of period, duty and delay, with linear edges of 20 ps
Trace clock(double period, double duty, double delay, double stop, double step = 2e-12) {
    Trace trace;
    for (double t = 0; t <= stop; t += step) {
        double phase = std::fmod(t - delay + 100 * period, period);
        double edge = 20e-12, high = duty * period, v;
        if (phase < edge) v = phase / edge;
        else if (phase < high) v = 1;
        else if (phase < high + edge) v = 1 - (phase - high) / edge;
        else v = 0;
        trace.time.push_back(t);
        trace.value.push_back(1.8 * v);
    }
    return trace;
}

std::array<Trace, 4> four_phases(double period, std::array<double, 4> duty, std::array<double, 4> delay) {
    std::array<Trace, 4> clocks;
    for (int k = 0; k < 4; ++k) clocks[k] = clock(period, duty[k], delay[k], 30e-9);
    return clocks;
}

}  // namespace

// ----------------------------------------------------------------------------
// Tables and edges
// ----------------------------------------------------------------------------

TEST(table_reads_columns) {
    auto table = Table::parse("time v(a) v(b)\n0 0 1\n1e-9 1 2\n2e-9 2 3\n", "case");
    EXPECT_NEAR(table["v(a)"].at(1.5e-9), 1.5, 1e-12);
    EXPECT_NEAR(table["v(b)"].at(0.5e-9), 1.5, 1e-12);
    EXPECT(!table.has("v(c)"));
    EXPECT_THROWS(table["v(c)"]);
    EXPECT_THROWS(table["v(a)"].at(3e-9));
}

TEST(table_rejects_garbled_input) {
    EXPECT_THROWS(Table::parse("", "empty"));
    EXPECT_THROWS(Table::parse("time v(a)\n0 0\n1e-9 x\n", "word"));
    EXPECT_THROWS(Table::parse("time v(a)\n0 0\n1e-9\n", "short row"));
    EXPECT_THROWS(Table::parse("0 0\n1e-9 1\n", "no header"));
    EXPECT_THROWS(Table::parse("time v(a)\n0 0\n", "one row"));
    EXPECT_THROWS(Table::parse("time v(a)\n1e-9 0\n0 1\n", "backwards"));
    EXPECT_THROWS(Table::read("/nonexistent/table.txt"));
}

TEST(crossings_by_direction) {
    Trace ramp{{0, 1e-9, 2e-9, 3e-9}, {0, 1.8, 0, 1.8}};
    auto up = crossings(ramp, 0.9, Edge::rising);
    auto down = crossings(ramp, 0.9, Edge::falling);
    EXPECT(up.size() == 2 && down.size() == 1);
    EXPECT_NEAR(up[0], 0.5e-9, 1e-15);
    EXPECT_NEAR(up[1], 2.5e-9, 1e-15);
    EXPECT_NEAR(down[0], 1.5e-9, 1e-15);
}

// ----------------------------------------------------------------------------
// Four-phase clocks
// ----------------------------------------------------------------------------

TEST(ideal_phases_have_no_error) {
    double T = 2e-9;
    auto errors = phase_errors(four_phases(T, {0.5, 0.5, 0.5, 0.5}, {0, T / 4, T / 2, 3 * T / 4}), 0.9, 4e-9, 28e-9);
    EXPECT_NEAR(errors.period_s, T, 1e-13);
    EXPECT_NEAR(errors.duty_error_pct, 0, 0.05);
    EXPECT_NEAR(errors.phase_error_deg, 0, 0.1);
    EXPECT(errors.cycles >= 10);
}

TEST(duty_error_found_on_either_phase) {
    double T = 2e-9;
    auto first = phase_errors(four_phases(T, {0.53, 0.5, 0.49, 0.5}, {0, T / 4, T / 2, 3 * T / 4}), 0.9, 4e-9, 28e-9);
    auto last = phase_errors(four_phases(T, {0.49, 0.5, 0.5, 0.53}, {0, T / 4, T / 2, 3 * T / 4}), 0.9, 4e-9, 28e-9);
    EXPECT_NEAR(first.duty_error_pct, 3.0, 0.1);
    EXPECT_NEAR(last.duty_error_pct, 3.0, 0.1);
}

TEST(phase_error_in_degrees) {
    double T = 2e-9, shift = 5.0 / 360 * T;
    auto late = phase_errors(four_phases(T, {0.5, 0.5, 0.5, 0.5}, {0, T / 4 + shift, T / 2, 3 * T / 4}), 0.9, 4e-9, 28e-9);
    EXPECT_NEAR(late.phase_error_deg, 5.0, 0.1);
    auto early = phase_errors(four_phases(T, {0.5, 0.5, 0.5, 0.5}, {0, T / 4, T / 2, 3 * T / 4 - 2 * shift}), 0.9, 4e-9, 28e-9);
    EXPECT_NEAR(early.phase_error_deg, 10.0, 0.1);
}

TEST(swapped_phases_are_caught) {
    double T = 2e-9;
    auto swapped = phase_errors(four_phases(T, {0.5, 0.5, 0.5, 0.5}, {0, T / 2, T / 4, 3 * T / 4}), 0.9, 4e-9, 28e-9);
    EXPECT(swapped.phase_error_deg > 80);
}

TEST(missing_clock_fails) {
    double T = 2e-9;
    auto clocks = four_phases(T, {0.5, 0.5, 0.5, 0.5}, {0, T / 4, T / 2, 3 * T / 4});
    for (auto& v : clocks[2].value) v = 0;
    EXPECT_THROWS(phase_errors(clocks, 0.9, 4e-9, 28e-9));
}

TEST(edge_delays_to_next_edge) {
    auto a = clock(2e-9, 0.5, 0, 20e-9), b = clock(2e-9, 0.5, 0.3e-9, 20e-9);
    auto delays = edge_delays(a, b, 0.9, 1e-9, 15e-9);
    EXPECT(delays.size() >= 6);
    for (double d : delays) EXPECT_NEAR(d, 0.3e-9, 1e-13);
    auto back = edge_delays(b, a, 0.9, 1e-9, 15e-9);
    for (double d : back) EXPECT_NEAR(d, 1.7e-9, 1e-13);
}

// ----------------------------------------------------------------------------
// Eyes and symbols
// ----------------------------------------------------------------------------

TEST(eye_heights_per_boundary) {
    std::vector<int> symbols{0, 1, 2, 3, 0, 1, 2, 3};
    std::vector<double> samples{-0.17, -0.06, 0.05, 0.16, -0.15, -0.04, 0.07, 0.18};
    auto eyes = eye_heights(samples, symbols);
    EXPECT_NEAR(eyes[0], -0.06 - (-0.15), 1e-12);
    EXPECT_NEAR(eyes[1], 0.05 - (-0.04), 1e-12);
    EXPECT_NEAR(eyes[2], 0.16 - 0.07, 1e-12);
}

TEST(eye_heights_worst_sample_either_order) {
    std::vector<int> symbols{0, 0, 1, 1, 2, 2, 3, 3};
    auto a = eye_heights({-0.17, -0.12, -0.02, -0.05, 0.05, 0.08, 0.16, 0.15}, symbols);
    auto b = eye_heights({-0.12, -0.17, -0.05, -0.02, 0.08, 0.05, 0.15, 0.16}, symbols);
    for (int k = 0; k < 3; ++k) EXPECT_NEAR(a[k], b[k], 1e-12);
    EXPECT_NEAR(a[0], -0.05 - (-0.12), 1e-12);
    EXPECT_NEAR(a[1], 0.05 - (-0.02), 1e-12);
    EXPECT_NEAR(a[2], 0.15 - 0.08, 1e-12);
}

TEST(eye_heights_need_every_level) {
    EXPECT_THROWS(eye_heights({-0.02, -0.05, -0.10, -0.12}, {1, 1, 0, 0}));
    EXPECT_THROWS(eye_heights({0.1, 0.2}, {0, 1, 2}));
}

TEST(closed_eye_is_negative) {
    std::vector<int> symbols{0, 1, 2, 3, 1, 0};
    auto eyes = eye_heights({-0.17, -0.06, 0.05, 0.16, -0.18, -0.05}, symbols);
    EXPECT(eyes[0] < 0);
}

TEST(best_shift_finds_alignment) {
    std::vector<int> symbols{0, 3, 1, 2, 2, 0, 3, 3, 1, 0, 2, 1, 3, 0, 0, 2};
    std::vector<double> samples(symbols.size() + 5, 0.0);
    for (std::size_t n = 0; n < symbols.size(); ++n) samples[n + 3] = 0.1 * (2 * symbols[n] - 3);
    EXPECT(best_shift(samples, symbols, 0, 5) == 3);
    EXPECT(best_shift(samples, symbols, -2, 2) != 3);
}

TEST(latency_is_unique) {
    std::vector<int> known{0, 3, 0, 3, 3, 0};
    std::vector<int> received{1, 2, 2, 0, 3, 0, 3, 3, 0, 1};
    EXPECT(find_latency(received, known, 8) == 3);
    EXPECT_THROWS(find_latency({1, 1, 1, 1, 1, 1, 1}, known, 3));
    EXPECT_THROWS(find_latency({0, 3, 0, 3, 0, 3, 0, 3}, {0, 3}, 6));
}

TEST(compare_counts_errors) {
    std::vector<int> sent{0, 1, 2, 3, 0, 1, 2, 3};
    std::vector<int> received{9, 9, 0, 1, 2, 2, 0, 1, 2, 3};
    auto result = compare_symbols(received, sent, 2, 0, 8);
    EXPECT(result.compared == 8);
    EXPECT(result.errors == 1);
    auto cut = compare_symbols(received, sent, 4, 0, 8);
    EXPECT(cut.compared == 6);
    EXPECT_THROWS(compare_symbols(received, sent, 2, 4, 8));
}

// ----------------------------------------------------------------------------
// Energy
// ----------------------------------------------------------------------------

TEST(energy_of_constant_current) {
    Trace current{{0, 5e-9, 20e-9}, {10e-3, 10e-3, 10e-3}};
    EXPECT_NEAR(energy_per_bit(current, 1.8, 2e-9, 12e-9, 4e9), 4.5e-12, 1e-16);
}

TEST(energy_follows_the_window) {
    Trace current{{0, 10e-9, 10.001e-9, 20e-9}, {0, 0, 20e-3, 20e-3}};
    EXPECT_NEAR(energy_per_bit(current, 1.8, 12e-9, 18e-9, 4e9), 9e-12, 1e-15);
    EXPECT_NEAR(energy_per_bit(current, 1.8, 0, 10e-9, 4e9), 0, 1e-15);
    EXPECT_THROWS(energy_per_bit(current, 1.8, 5e-9, 25e-9, 4e9));
    EXPECT_THROWS(energy_per_bit(current, 1.8, 5e-9, 5e-9, 4e9));
}
