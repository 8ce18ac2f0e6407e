// ============================================================================
// power_bench.hpp    supply power of the slice in each mode
// ============================================================================
#pragma once

#include "deck.hpp"
#include "waveform.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Window
// ----------------------------------------------------------------------------

struct ModePower {
    double power = 0;      // W, mean over the window
    double trend = 0;      // of the window's power, its second half less its first
    double from = 0;       // s
    double to = 0;         // s
};

// Mean power of a drawn supply current over `cycles` word clock cycles of
// length `word` from `from`, and its trend across the window. Throws unless
// the word clock rises once a cycle in the window.
ModePower mode_power(const Trace& drawn, const Trace& wclk, double vdd, double level, double from, double word, int cycles);

// ----------------------------------------------------------------------------
// Modes
// ----------------------------------------------------------------------------

struct PowerResult {
    ModePower full, half, idle;
    double vctrl_full = 0;          // V, open-loop start at full rate
    double vctrl_half = 0;          // V, the same on the half band
    double drift_full = 0;          // V, vctrl at the window's end less at its start
    double drift_half = 0;          // V
    double simulated_full_ns = 0;   // full rate and idle, one deck
    double simulated_half_ns = 0;
    double deck_cpu_s = 0;          // ngspice user and system time of the two lane decks
};

PowerResult run_power(const Setup& setup);

}  // namespace rx
