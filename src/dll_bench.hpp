// ============================================================================
// dll_bench.hpp    open-loop line delay and closed-loop DLL runs
// ============================================================================
#pragma once

#include "deck.hpp"
#include "measure.hpp"

namespace rx {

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

}  // namespace rx
