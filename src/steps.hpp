// ============================================================================
// steps.hpp    block measurements and the lane run at one corner
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <vector>

#include "measure.hpp"
#include "spice.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Timing constants of the lane
// ----------------------------------------------------------------------------

constexpr double unit_interval = 500e-12;    // 2 GBd
constexpr double full_period = 2e-9;         // 500 MHz reference
constexpr double tx_swing = 0.8;             // V peak-to-peak differential into 100 ohm
constexpr double tx_edge = 40e-12 / 0.6;     // 0 to 100%, 40 ps from 20 to 80%

// ----------------------------------------------------------------------------
// DLL
// ----------------------------------------------------------------------------

struct LineDelay {
    double vctrl = 0;          // V, open-loop vctrl at which the line delay equals the period
    double delay = 0;          // s, at that vctrl
    int steps = 0;
};

// Open-loop bisection on the VCDL alone (DR-8); rate 1 = full-rate band
LineDelay settle_vctrl(const Setup& setup, double period, int rate);

struct DllRun {
    PhaseErrors errors;
    double clk0_delay = 0;      // s, refclk rising to ck0 rising at the phase buffer, modulo the period
    double path_offset = 0;     // s, tap0-to-tap4 delay less the period, over the last cycles
    double vctrl_drift = 0;     // V, change of vctrl over the last measured cycles
    double vctrl_end = 0;
    int cycles_run = 0;
};

// Closed loop from the settled vctrl, measured over the last cycles
DllRun run_dll(const Setup& setup, double period, double duty, int rate, double vctrl, int cycles, int measured);

// ----------------------------------------------------------------------------
// Front end and slicers
// ----------------------------------------------------------------------------

struct FrontEnd {
    int code = 0;                       // CTLE code with the widest smallest eye
    double offset = 0;                  // s, sampling instant after the TX launch of the symbol
    std::array<double, 3> eyes{};       // V, linear estimate at that instant
    std::array<double, 3> thresholds{}; // V, centres of the three eyes
    std::vector<double> smallest_eye;   // V, for each code
};

// Pulse response of channel, pads, termination and CTLE for each code, and the
// PRBS7 eye built from it by superposition
FrontEnd choose_front_end(const Setup& setup);

// Input-referred threshold (V) of a slicer with its DAC at each code
std::map<int, double> slicer_thresholds(const Setup& setup, const std::vector<int>& codes);

// Code whose threshold, interpolated between the measured codes, lies nearest target
int code_for(const std::map<int, double>& thresholds, double target);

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
