// ============================================================================
// measure.hpp    clock, eye, symbol and energy measurements
// ============================================================================
#pragma once

#include <array>
#include <vector>

#include "waveform.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Four-phase clocks
// ----------------------------------------------------------------------------

struct PhaseErrors {
    double duty_error_pct = 0;      // worst |high time / period - 50%|, in % of period
    double phase_error_deg = 0;     // worst |spacing - 90 deg| of consecutive phases
    double period_s = 0;
    int cycles = 0;                 // whole cycles measured on every phase
};

// clocks in order clk0, clk90, clk180, clk270; measured over [from, to]
PhaseErrors phase_errors(const std::array<Trace, 4>& clocks, double threshold, double from, double to);

// Time from each rising edge of reference to the next rising edge of signal
std::vector<double> edge_delays(const Trace& reference, const Trace& signal, double threshold, double from, double to);

// ----------------------------------------------------------------------------
// Eyes
// ----------------------------------------------------------------------------

// Shift k at which sample n best matches symbol n - k (largest correlation of
// the samples with the sent levels), searched over [min_shift, max_shift].
int best_shift(const std::vector<double>& samples, const std::vector<int>& symbols, int min_shift, int max_shift);

// Eye heights of the three eyes (lower, middle, upper): the smallest sample of
// the level above less the largest sample of the level below. samples[n] is
// taken for symbols[n].
std::array<double, 3> eye_heights(const std::vector<double>& samples, const std::vector<int>& symbols);

// ----------------------------------------------------------------------------
// Symbols out of the demux
// ----------------------------------------------------------------------------

// Latency (in symbols) at which the known sequence stands in received: the one
// shift at which received[n + latency] == known[n] for every n. Throws when no
// shift or more than one fits.
int find_latency(const std::vector<int>& received, const std::vector<int>& known, int max_latency);

struct Comparison {
    int compared = 0;
    int errors = 0;
};

// sent[first .. first+count) against received[first+latency ..]
Comparison compare_symbols(const std::vector<int>& received, const std::vector<int>& sent, int latency, int first, int count);

// ----------------------------------------------------------------------------
// Energy
// ----------------------------------------------------------------------------

// Energy drawn from a supply of vdd volts whose current into the circuit is
// current, between from and to, divided by the bits sent in that time.
double energy_per_bit(const Trace& current, double vdd, double from, double to, double bit_rate);

}  // namespace rx
