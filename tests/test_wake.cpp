// ============================================================================
// test_wake.cpp    relock point and slip trip measurements
// ============================================================================
#include <cmath>

#include "../src/wake_bench.hpp"
#include "check.hpp"

using namespace rx;

namespace {

constexpr double period = 2e-9;
constexpr double released = 10e-9;

struct Edges {
    std::vector<double> in, out;
};

// Line delay approaching the period from 0.9 T with a 10-cycle time constant
Edges relocking(int count, double target = period) {
    Edges edges;
    for (int k = 0; k < count; ++k) {
        double in = released + 0.3 * period + k * period;
        double delay = target - 0.1 * period * std::exp(-k / 10.0);
        edges.in.push_back(in);
        edges.out.push_back(in + delay);
    }
    return edges;
}

// Piecewise-linear trace through the given points
Trace trace(const std::vector<std::pair<double, double>>& points) {
    Trace result;
    for (const auto& [t, v] : points) {
        result.time.push_back(t);
        result.value.push_back(v);
    }
    return result;
}

}  // namespace

// ----------------------------------------------------------------------------
// Relock
// ----------------------------------------------------------------------------

TEST(lock_point_of_an_exponential_relock) {
    auto edges = relocking(60);
    // 0.1 exp(-k/10) <= 0.01 from k = 24 on; its tap4 edge ends cycle 26
    auto point = lock_point(edges.in, edges.out, period, 0.01 * period, 16, released);
    EXPECT(point.locked);
    EXPECT(point.index == 24);
    EXPECT(point.cycles == 26);
    EXPECT_NEAR(point.time, edges.out[24], 1e-15);

    // a bound twice as wide locks 7 cycles earlier
    auto wide = lock_point(edges.in, edges.out, period, 0.02 * period, 16, released);
    EXPECT(wide.index == 17);
}

TEST(lock_point_needs_the_hold) {
    auto edges = relocking(40);   // 15 delays follow index 24
    EXPECT(!lock_point(edges.in, edges.out, period, 0.01 * period, 16, released).locked);
    EXPECT(lock_point(edges.in, edges.out, period, 0.01 * period, 15, released).locked);
}

TEST(lock_point_restarts_after_a_late_excursion) {
    auto edges = relocking(80);
    edges.out[50] += 0.05 * period;
    auto point = lock_point(edges.in, edges.out, period, 0.01 * period, 16, released);
    EXPECT(point.locked);
    EXPECT(point.index == 51);
}

TEST(lock_at_two_periods_is_no_lock) {
    auto edges = relocking(60, 2 * period);
    EXPECT(!lock_point(edges.in, edges.out, period, 0.01 * period, 16, released).locked);
    EXPECT_NEAR(delay_periods(path_delays(edges.in, edges.out), period, 8), 2.0, 1e-3);
}

TEST(path_delays_reject_garbled_edges) {
    auto edges = relocking(10);
    auto swapped = edges;
    std::swap(swapped.in, swapped.out);
    EXPECT_THROWS(path_delays(swapped.in, swapped.out));
    auto extra = edges;
    extra.out.push_back(extra.out.back() + period);
    EXPECT_THROWS(path_delays(extra.in, extra.out));
    EXPECT_THROWS(lock_point(edges.in, edges.out, period, 0, 16, released));
    EXPECT_THROWS(delay_periods({}, period, 8));
}

TEST(delay_periods_averages_the_last_delays) {
    std::vector<double> delays{1.0 * period, 3.0 * period, 0.9 * period, 1.1 * period};
    EXPECT_NEAR(delay_periods(delays, period, 2), 1.0, 1e-12);
    EXPECT_NEAR(delay_periods(delays, period, 3), 5.0 / 3, 1e-12);
}

// ----------------------------------------------------------------------------
// Slip trip
// ----------------------------------------------------------------------------

TEST(slip_trip_near_vdd) {
    auto flag = trace({{0, 0}, {50e-9, 0}, {50.1e-9, 1.8}, {200e-9, 1.8}});
    auto vctrl = trace({{0, 1.0}, {40e-9, 1.76}, {200e-9, 1.76}});
    auto trip = slip_trip(flag, vctrl, 0.9, 24e-9, 200e-9, 64e-9, 8e-9, 1.8, 0.15);
    EXPECT(trip.tripped);
    EXPECT_NEAR(trip.t_slip, 26.05e-9, 1e-12);
    EXPECT_NEAR(trip.held, 149.95e-9, 1e-12);
    EXPECT_NEAR(trip.vctrl, 1.76, 1e-9);
    EXPECT_NEAR(trip.margin, 0.11, 1e-9);
}

TEST(slip_trip_near_vss_and_a_chattering_flag) {
    auto flag = trace({{0, 0}, {30e-9, 0}, {30.1e-9, 1.8}, {31e-9, 1.8}, {31.1e-9, 0}, {60e-9, 0}, {60.1e-9, 1.8}, {200e-9, 1.8}});
    auto vctrl = trace({{0, 1.0}, {40e-9, 0.04}, {200e-9, 0.02}});
    auto trip = slip_trip(flag, vctrl, 0.9, 24e-9, 200e-9, 64e-9, 20e-9, 1.8, 0.15);
    EXPECT(trip.tripped);
    EXPECT_NEAR(trip.t_slip, 36.05e-9, 1e-12);
    EXPECT_NEAR(trip.vctrl, 0.02 + 0.02 * 10 / 160, 1e-9);
    EXPECT_NEAR(trip.margin, 0.15 - trip.vctrl, 1e-12);
}

TEST(slip_trip_fails_a_short_or_missing_flag) {
    auto vctrl = trace({{0, 1.0}, {200e-9, 1.0}});
    auto late = trace({{0, 0}, {180e-9, 0}, {180.1e-9, 1.8}, {200e-9, 1.8}});
    auto trip = slip_trip(late, vctrl, 0.9, 24e-9, 200e-9, 64e-9, 8e-9, 1.8, 0.15);
    EXPECT(!trip.tripped);
    EXPECT_NEAR(trip.margin, 0.15 - 0.8, 1e-9);
    auto gone = trace({{0, 0}, {50e-9, 0}, {50.1e-9, 1.8}, {100e-9, 1.8}, {100.1e-9, 0}, {200e-9, 0}});
    EXPECT(!slip_trip(gone, vctrl, 0.9, 24e-9, 200e-9, 64e-9, 8e-9, 1.8, 0.15).tripped);
    EXPECT_THROWS(slip_trip(late, vctrl, 0.9, 200e-9, 100e-9, 64e-9, 8e-9, 1.8, 0.15));
    EXPECT_THROWS(slip_trip(late, vctrl, 0.9, 24e-9, 300e-9, 64e-9, 8e-9, 1.8, 0.15));
}

// ----------------------------------------------------------------------------
// Recovery
// ----------------------------------------------------------------------------

namespace {

// Locked line kicked by `kick` periods at the first edge after `event`, then
// pulled back by the fraction `gain` of the error each cycle
Edges kicked(int count, double event, double kick, double gain) {
    Edges edges;
    double error = 0;
    bool kicked = false;
    for (int k = 0; k < count; ++k) {
        double in = released + 0.3 * period + k * period;
        if (in > event && !kicked) error = kick, kicked = true;
        else error *= 1 - gain;
        edges.in.push_back(in);
        edges.out.push_back(in + period * (1 + error));
    }
    return edges;
}

// Pulses of half a period from the rising edges
TapEdges pulses(const std::vector<double>& rises, double width = 0.5 * period) {
    TapEdges tap{rises, {}};
    for (double rise : rises) tap.fall.push_back(rise + width);
    return tap;
}

std::vector<PathDelay> path_of(const Edges& edges) { return tracked_path(pulses(edges.in), pulses(edges.out), period); }

}  // namespace

TEST(tracked_path_pairs_by_count_through_a_large_kick) {
    // a kick of 0.6 T: the nearest delay would pair the wrong edges
    auto edges = kicked(30, released + 8 * period, 0.6, 0.25);
    auto path = path_of(edges);
    EXPECT(path.size() == edges.out.size());
    for (std::size_t k = 0; k < path.size(); ++k) EXPECT_NEAR(path[k].in, edges.in[k], 1e-15);
}

TEST(tracked_path_skips_a_runt_merged_by_the_line) {
    // a runt of 0.2 T in the middle of the low phase after pulse 8, and the
    // line merges pulse 8, the runt and pulse 9 into one pulse
    auto edges = kicked(30, released + 8 * period, 0, 0.25);
    TapEdges in = pulses(edges.in), out = pulses(edges.out);
    double runt = edges.in[8] + 0.65 * period;
    in.rise.insert(in.rise.begin() + 9, runt);
    in.fall.insert(in.fall.begin() + 9, runt + 0.2 * period);
    out.rise.erase(out.rise.begin() + 9);
    out.fall.erase(out.fall.begin() + 8);
    auto path = tracked_path(in, out, period);
    EXPECT(path.size() == out.rise.size());
    EXPECT_NEAR(path[9].in, in.rise[11], 1e-15);
    EXPECT_NEAR(path_periods(path, period, 8), 1.0, 1e-9);
    // a count reads two periods there
    EXPECT(path_delays(in.rise, out.rise)[20] > 1.5 * period);
}

TEST(tracked_path_skips_a_runt_lost_in_a_low_phase) {
    auto edges = kicked(30, released + 8 * period, 0, 0.25);
    TapEdges in = pulses(edges.in), out = pulses(edges.out);
    double runt = edges.in[8] + 0.65 * period;
    in.rise.insert(in.rise.begin() + 9, runt);
    in.fall.insert(in.fall.begin() + 9, runt + 0.2 * period);
    auto path = tracked_path(in, out, period);
    EXPECT(path.size() == out.rise.size());
    EXPECT_NEAR(path[9].in, in.rise[10], 1e-15);

    // the same runt passed by the line pairs with its own tap4 edge
    out.rise.insert(out.rise.begin() + 9, runt + period);
    out.fall.insert(out.fall.begin() + 9, runt + 1.2 * period);
    auto whole = tracked_path(in, out, period);
    EXPECT_NEAR(whole[9].in, runt, 1e-15);
    EXPECT_NEAR(whole[10].in, in.rise[10], 1e-15);
}

TEST(tracked_path_follows_a_slip_to_two_periods) {
    auto edges = kicked(40, released, 0, 0.25);
    for (std::size_t k = 10; k < edges.out.size(); ++k)
        edges.out[k] = edges.in[k] + period * (1 + std::min(1.0, 0.1 * static_cast<double>(k - 9)));
    EXPECT_NEAR(path_periods(path_of(edges), period, 8), 2.0, 1e-9);
    EXPECT_THROWS(tracked_path(pulses({1e-9}), pulses({1e-9 - 1e-12}), period));
}

TEST(recovery_after_one_kick) {
    double event = released + 8 * period;
    auto edges = kicked(60, event, 0.2, 0.25);
    // 0.2 (0.75)^n <= 0.01 from n = 11 on, the kicked delay being index 8
    auto point = recovery_point(path_of(edges), period, 0.01 * period, 8, event);
    EXPECT(point.recovered);
    EXPECT(point.index == 19);
    EXPECT(point.cycles == static_cast<int>(std::ceil((edges.out[19] - event) / period - 1e-9)));
    EXPECT_NEAR(point.excursion, 0.2, 1e-12);

    // the closing run must hold for the hold
    auto short_run = kicked(26, event, 0.2, 0.25);
    EXPECT(!recovery_point(path_of(short_run), period, 0.01 * period, 8, event).recovered);
    EXPECT(recovery_point(path_of(short_run), period, 0.01 * period, 7, event).recovered);
}

TEST(recovery_reads_only_delays_after_the_event) {
    double event = released + 8 * period;
    auto edges = kicked(40, event, -0.1, 0.5);
    edges.out[3] += 0.3 * period;   // before the event: no part of the excursion
    auto point = recovery_point(path_of(edges), period, 0.01 * period, 8, event);
    EXPECT(point.recovered);
    EXPECT_NEAR(point.excursion, 0.1, 1e-12);

    // a loop that never leaves the bound recovers at its first delay after the event
    auto quiet = kicked(40, event, 0, 0.5);
    auto still = recovery_point(path_of(quiet), period, 0.01 * period, 8, event);
    EXPECT(still.recovered);
    EXPECT(still.index == 8);
    EXPECT_NEAR(still.excursion, 0, 1e-12);
}

TEST(recovery_sees_a_lock_at_two_periods) {
    double event = released + 8 * period;
    auto edges = kicked(40, event, 0, 0.5);
    for (std::size_t k = 10; k < edges.out.size(); ++k)
        edges.out[k] = edges.in[k] + period * (1 + std::min(1.0, 0.2 * static_cast<double>(k - 9)));
    auto point = recovery_point(path_of(edges), period, 0.01 * period, 8, event);
    EXPECT(!point.recovered);
    EXPECT_NEAR(point.excursion, 1.0, 1e-12);
    EXPECT_THROWS(recovery_point(path_of(edges), period, 0, 8, event));
    EXPECT_THROWS(path_periods({}, period, 8));
}
