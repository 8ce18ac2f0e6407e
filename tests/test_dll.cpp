// ============================================================================
// test_dll.cpp    line delay, phases, rate and loop windows
// ============================================================================
#include <cmath>
#include <vector>

#include "../src/dll_bench.hpp"
#include "check.hpp"

using namespace rx;

namespace {

// Input edges one period apart, output edges after a delay that settles as
// final - step * ratio^n
void line_edges(std::vector<double>& in, std::vector<double>& out, double final_delay, double step, double ratio, int count) {
    const double period = 2e-9;
    in.clear();
    out.clear();
    for (int n = 0; n < count; ++n) {
        in.push_back(0.3e-9 + n * period);
        out.push_back(in.back() + final_delay - step * std::pow(ratio, n));
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Settled delay
// ----------------------------------------------------------------------------

TEST(settled_delay_waits_for_agreement) {
    // changes of 10, 5, 2.5, 1.25, then 0.625 ps at edge 5
    std::vector<double> in, out;
    line_edges(in, out, 2000e-12, 20e-12, 0.5, 12);
    auto settled = settled_delay(in, out, 1e-12, 4, 14);
    EXPECT(settled.edge == 5);
    EXPECT_NEAR(settled.delay, 2000e-12 - 0.625e-12, 1e-15);
    EXPECT_NEAR(settled.change, 0.625e-12, 1e-15);
}

TEST(settled_delay_takes_a_falling_delay) {
    std::vector<double> in, out;
    line_edges(in, out, 1500e-12, -40e-12, 0.25, 12);
    auto settled = settled_delay(in, out, 1e-12, 4, 14);
    EXPECT(settled.edge == 4);
    EXPECT_NEAR(settled.delay, 1500e-12 + 40e-12 / 256, 1e-15);
    EXPECT(settled.change < 0);
}

TEST(settled_delay_passes_over_an_early_plateau) {
    // edges 1 and 2 agree while the line still fills, edges 6 and 7 settle
    std::vector<double> delays = {1950, 1980, 1980.5, 1990, 1995, 1999, 2000.2, 2000.4, 2000.5};
    std::vector<double> in, out;
    for (std::size_t n = 0; n < delays.size(); ++n) {
        in.push_back(0.3e-9 + n * 2e-9);
        out.push_back(in.back() + delays[n] * 1e-12);
    }
    auto settled = settled_delay(in, out, 1e-12, 4, 14);
    EXPECT(settled.edge == 7);
    EXPECT_NEAR(settled.delay, 2000.4e-12, 1e-15);
    EXPECT(settled_delay(in, out, 1e-12, 1, 14).edge == 2);
}

TEST(settled_delay_refuses_a_drifting_line) {
    // 2 ps more delay at every edge
    std::vector<double> in, out;
    for (int n = 0; n < 30; ++n) {
        in.push_back(0.3e-9 + n * 2e-9);
        out.push_back(in.back() + 1990e-12 + n * 2e-12);
    }
    EXPECT_THROWS(settled_delay(in, out, 1e-12, 4, 14));
    // the count limit holds even when later edges would have settled
    line_edges(in, out, 2000e-12, 20e-12, 0.5, 30);
    EXPECT_THROWS(settled_delay(in, out, 1e-12, 2, 4));
}

TEST(settled_delay_refuses_garbled_edges) {
    std::vector<double> in, out;
    line_edges(in, out, 2000e-12, 20e-12, 0.5, 12);
    EXPECT_THROWS(settled_delay(out, in, 1e-12, 4, 14));
    EXPECT_THROWS(settled_delay(in, {}, 1e-12, 4, 14));
    EXPECT_THROWS(settled_delay({in[0]}, {out[0]}, 1e-12, 4, 14));
    EXPECT_THROWS(settled_delay(in, out, 0, 4, 14));
}

// ----------------------------------------------------------------------------
// Mean phase
// ----------------------------------------------------------------------------

TEST(mean_phase_of_plain_delays) {
    const double period = 2e-9;
    EXPECT_NEAR(mean_phase({0.40e-9, 0.50e-9, 0.60e-9}, period), 0.5e-9, 1e-15);
    EXPECT_NEAR(mean_phase({1.40e-9, 1.42e-9}, period), 1.41e-9, 1e-14);
}

TEST(mean_phase_across_the_wrap) {
    // 0.02 ns after and 0.02 ns before a period edge average to the edge,
    // where a plain mean modulo the period would give 1 ns
    const double period = 2e-9;
    double mean = mean_phase({0.02e-9, 1.98e-9, 2.02e-9 + period}, period);
    double distance = std::min(mean, period - mean);
    EXPECT_NEAR(distance, 0.00667e-9, 0.0001e-9);
    EXPECT_NEAR(mean_phase({0.03e-9, 1.99e-9, 4.05e-9}, period), 0.07e-9 / 3, 1e-13);
}

TEST(mean_phase_refuses_empty_input) {
    EXPECT_THROWS(mean_phase({}, 2e-9));
    EXPECT_THROWS(mean_phase({1e-9}, 0));
}

// ----------------------------------------------------------------------------
// Rate bit
// ----------------------------------------------------------------------------

TEST(rate_for_splits_the_bands_at_their_geometric_middle) {
    EXPECT(rate_for(500e6) == 1);
    EXPECT(rate_for(520e6) == 1);
    EXPECT(rate_for(354e6) == 1);
    EXPECT(rate_for(353e6) == 0);
    EXPECT(rate_for(250e6) == 0);
    EXPECT(rate_for(240e6) == 0);
    EXPECT_THROWS(rate_for(0));
    EXPECT_THROWS(rate_for(-500e6));
    EXPECT_THROWS(rate_for(std::nan("")));
}

// ----------------------------------------------------------------------------
// Measuring window
// ----------------------------------------------------------------------------

namespace {

// vctrl of 1 V plus 1 mV a nanosecond, on a 20 ps grid from 0 to `end`
Trace ramp(double end) {
    Trace trace;
    for (int k = 0; k * 20e-12 < end; ++k) {
        trace.time.push_back(k * 20e-12);
        trace.value.push_back(1.0 + 1e6 * trace.time.back());
    }
    trace.time.push_back(end);
    trace.value.push_back(1.0 + 1e6 * end);
    return trace;
}

}  // namespace

TEST(last_periods_cuts_the_end_to_the_trace) {
    // 60 cycles of 520 MHz from 0.2 ns end at 115.5846 ns, past a run that stopped at 115.58 ns
    const double period = 1 / 520e6, stop = 0.2e-9 + 60 * period;
    Trace trace = ramp(115.58e-9);
    Window window = last_periods(trace, stop, period, 10, 20e-12);
    EXPECT_NEAR(window.to, 115.58e-9, 1e-18);
    EXPECT_NEAR(window.from, stop - 10 * period, 1e-18);
    EXPECT_NEAR(window.from, 96.3538e-9, 1e-13);
    EXPECT_NEAR(mean_over(trace, window.from, window.to), 1.0 + 1e6 * 0.5 * (window.from + window.to), 1e-9);
    EXPECT_THROWS(mean_over(trace, window.from, stop));
}

TEST(last_periods_keeps_a_window_inside_the_trace) {
    const double period = 2e-9, stop = 0.2e-9 + 30 * period;
    Trace trace = ramp(62e-9);
    Window window = last_periods(trace, stop, period, 10, 20e-12);
    EXPECT_NEAR(window.to, 60.2e-9, 1e-18);
    EXPECT_NEAR(window.from, 40.2e-9, 1e-18);
    // the ramp at the middle of the window, 50.2 ns
    EXPECT_NEAR(mean_over(trace, window.from, window.to), 1.0502, 1e-9);
}

TEST(last_periods_refuses_a_cut_or_missing_trace) {
    const double period = 2e-9, stop = 0.2e-9 + 30 * period;
    EXPECT_THROWS(last_periods(ramp(59e-9), stop, period, 10, 20e-12));
    EXPECT_THROWS(last_periods(ramp(60.17e-9), stop, period, 10, 20e-12));
    EXPECT_THROWS(last_periods(Trace{}, stop, period, 10, 20e-12));
    EXPECT_THROWS(last_periods(ramp(62e-9), stop, period, 40, 20e-12));
    EXPECT_THROWS(last_periods(ramp(62e-9), stop, 0, 10, 20e-12));
    EXPECT_THROWS(last_periods(ramp(62e-9), stop, period, 0, 20e-12));
}

// ----------------------------------------------------------------------------
// Settled loop
// ----------------------------------------------------------------------------

TEST(loop_settled_ignores_the_static_offset) {
    // ss, 500 MHz after 60 cycles: a steady vctrl with -7.6 ps of path offset
    DllRun run;
    run.vctrl_shift = -0.38e-3;
    run.vctrl_drift = -0.30e-3;
    run.path_offset = -7.6e-12;
    EXPECT(loop_settled(run));
    run.vctrl_shift = 0.8e-3;
    run.vctrl_drift = 0.9e-3;
    run.path_offset = 13.3e-12;
    EXPECT(loop_settled(run));
}

TEST(loop_settled_refuses_a_moving_vctrl) {
    DllRun run;
    run.vctrl_shift = 1.2e-3;
    EXPECT(!loop_settled(run));
    run.vctrl_shift = -1.2e-3;
    EXPECT(!loop_settled(run));
    run.vctrl_shift = 0.99e-3;
    EXPECT(loop_settled(run));
    run.vctrl_shift = 1.01e-3;
    EXPECT(!loop_settled(run));
}

TEST(loop_settled_refuses_a_creeping_path_offset) {
    // ss, 500 MHz and 50% duty at cycle 34: vctrl steady, path offset still moving
    DllRun run;
    run.vctrl_shift = 0.3e-3;
    run.vctrl_drift = -0.4e-3;
    run.path_offset = -12.3e-12;
    run.path_offset_shift = 2.9e-12;
    EXPECT(!loop_settled(run));
    run.path_offset_shift = -0.6e-12;
    EXPECT(!loop_settled(run));
    run.path_offset_shift = 0.4e-12;
    EXPECT(loop_settled(run));
    run.path_offset_shift = -0.4e-12;
    EXPECT(loop_settled(run));
}

TEST(loop_settled_refuses_a_window_past_the_peak) {
    // ss, 500 MHz at cycle 34: equal window means either side of the peak,
    // but vctrl still falling inside the measured window
    DllRun run;
    run.vctrl_shift = 0.08e-3;
    run.vctrl_drift = -1.54e-3;
    EXPECT(!loop_settled(run));
    run.vctrl_drift = 1.54e-3;
    EXPECT(!loop_settled(run));
    run.vctrl_drift = -0.9e-3;
    EXPECT(loop_settled(run));
}

// ----------------------------------------------------------------------------
// Loop gain
// ----------------------------------------------------------------------------

TEST(loop_response_of_the_pump_and_line) {
    // 80 uA into 1.5 pF at 1.75 ns/V: g = 0.0933, tau = 10.2 cycles
    LoopResponse response = loop_response(80e-6 / 1.5e-12, 1.75e-9);
    EXPECT_NEAR(response.loop_gain, 0.093333, 1e-6);
    EXPECT_NEAR(response.time_constant, 10.2061, 1e-3);
    EXPECT_THROWS(loop_response(0, 1.75e-9));
    EXPECT_THROWS(loop_response(80e-6 / 1.5e-12, -1e-9));
    EXPECT_THROWS(loop_response(1e9, 1e-9));
}
