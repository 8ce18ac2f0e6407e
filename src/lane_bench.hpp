// ============================================================================
// lane_bench.hpp    whole transistor lane at one corner
// ============================================================================
#pragma once

#include <array>
#include <vector>

#include "deck.hpp"
#include "measure.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

struct LaneSettings {
    double vctrl = 0;
    int ctle_code = 0;
    std::array<int, 3> codes{};          // lower, middle, upper slicer
    double launch_offset = 0;            // s, TX launch after the refclk rising edge, in [0, UI)
};

struct LaneResult {
    Comparison comparison;
    int latency = 0;
    std::array<double, 3> eyes{};        // V at the sampling instants
    double energy_pj_per_bit = 0;
    double simulated_ns = 0;
    int symbols_simulated = 0;
};

LaneResult run_lane(const Setup& setup, const LaneSettings& settings);

// Known level sequence, lead-in and compared symbols of the lane run
struct LanePattern {
    std::vector<int> known;
    std::vector<int> symbols;    // known, then PRBS7 lead-in, compared and run-on
    int first_compared = 0;
    int compared = 0;
};

LanePattern lane_pattern(int run_on);

}  // namespace rx
