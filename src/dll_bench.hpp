// ============================================================================
// dll_bench.hpp    open-loop line delay and closed-loop DLL runs
// ============================================================================
#pragma once

#include <array>
#include <vector>

#include "deck.hpp"
#include "measure.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Settled delay and phase averages
// ----------------------------------------------------------------------------

struct SettledDelay {
    double delay = 0;          // s, out[n] - in[n] at the first edge n that agrees with n - 1
    double change = 0;         // s, out[n] - in[n] less the same for edge n - 1
    int edge = 0;
};

// Edges pair by count (the line starts empty). Agreement counts from edge
// first_edge on. Throws when no two successive delays agree within tolerance
// by edge max_edges, or when an edge pair is missing or out of order.
SettledDelay settled_delay(const std::vector<double>& in, const std::vector<double>& out, double tolerance, int first_edge,
                           int max_edges);

// Mean of delays taken modulo the period, averaged on the circle so that a
// phase near 0 or near the period does not split into two groups
double mean_phase(const std::vector<double>& delays, double period);

// ----------------------------------------------------------------------------
// DLL
// ----------------------------------------------------------------------------

struct LineDelay {
    double vctrl = 0;          // V, open-loop vctrl at which the line delay equals the period
    double delay = 0;          // s, settled, at that vctrl
    double change = 0;         // s, between the last two edges of that delay
    double slope = 0;          // s/V, fall of the delay per volt of vctrl across the lock
    int runs = 0;              // vctrl values simulated
};

// Open-loop search on the VCDL with its lane loads (DR-8, DR-20); rate 1 = full-rate band.
// A coarse search only places a closed loop's start, and its delay slope is rough.
LineDelay settle_vctrl(const Setup& setup, double period, int rate, bool coarse = false);

// Rate bit for a reference in Hz, as the control logic sets it. The bands
// part at the geometric middle of 250 and 500 MHz (353.6 MHz).
int rate_for(double fref);

// Closed-loop run lengths: settle checks from the least count on, ends at the most
constexpr int least_cycles_full = 30;
constexpr int most_cycles_full  = 60;
constexpr int least_cycles_half = 20;
constexpr int most_cycles_half  = 40;

// Loop gain a cycle, g = Icp Kd / C, from the pump's vctrl step a second of
// PFD error and the line's delay slope, and the time constant of a
// first-order loop of that gain, in reference cycles
struct LoopResponse {
    double loop_gain = 0;
    double time_constant = 0;
};
LoopResponse loop_response(double pump_gain, double slope);

// vctrl step a second of PFD error (Icp / C, V/s): the DLL's PFD and pump
// with their loop capacitor at the given vctrl and rate, driven from 500 ohm
// tap sources 50 ps early and late
double pump_gain(const Setup& setup, double period, int rate, double vctrl);

struct DllRun {
    PhaseErrors errors;
    std::array<double, 4> phase_delay{};   // s, refclk rising to ck0..ck270 rising, modulo the period
    double clk0_delay = 0;      // s, the same as phase_delay[0]
    double path_offset = 0;     // s, tap0-to-tap4 delay less the period, over the last cycles
    double path_offset_shift = 0;   // s, path offset of the measured cycles less that of as many cycles before
    double vctrl_drift = 0;     // V, change of vctrl over the last measured cycles
    double vctrl_shift = 0;     // V, mean vctrl of the measured cycles less that of as many cycles before
    double vctrl_end = 0;
    int cycles_run = 0;
};

// Mean vctrl steady within 1 mV from one window to the next, vctrl within
// 1 mV from the start to the end of the measured window, and the path offset
// within 0.5 ps of the window before. The static path offset is a figure of
// its own and plays no part.
bool loop_settled(const DllRun& run);

struct Window {
    double from = 0;
    double to = 0;
};

// The last `measured` periods up to `stop`, with the end cut to the trace's
// last point. A trace that stops more than `slack` short of `stop`, or starts
// inside the window, throws.
Window last_periods(const Trace& trace, double stop, double period, int measured, double slack);

// Trapezoid mean over [from, to], which must lie inside the trace
double mean_over(const Trace& trace, double from, double to);

// Closed loop from the settled vctrl, measured over its last `measured`
// cycles. A run given `least` ends at the first pause from `least` cycles on
// (one every other cycle) where the loop has settled, and at `cycles` at most.
DllRun run_dll(const Setup& setup, double period, double duty, int rate, double vctrl, int cycles, int measured, int least = 0);

}  // namespace rx
