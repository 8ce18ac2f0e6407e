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
