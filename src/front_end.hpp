// ============================================================================
// front_end.hpp    pulse responses and noise of the front end
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "deck.hpp"
#include "waveform.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Pulse responses
// ----------------------------------------------------------------------------

// Slicer input (V) for a single symbol one level fraction high, on a uniform
// grid from `start` after the symbol's launch
struct PulseResponse {
    double start = 0;                   // s
    double step = 0;                    // s
    std::vector<double> value;          // V

    double at(double t) const;          // linear, zero outside the grid
    double slope(double t) const;       // V/s
};

// Half the change of vd from its value 10 ps before the launch, on a 10 ps
// grid from 0.5 ns before the launch up to stop; throws where vd has no data
PulseResponse pulse_response(const Trace& vd, double launched, double stop);

struct FrontEndRuns {
    std::array<PulseResponse, 8> full;          // 7 dB channel, 500 ps symbol
    std::array<PulseResponse, 8> half;          // 7 dB channel, 1 ns symbol
    std::array<PulseResponse, 8> full_9db;      // 9 dB channel, 500 ps symbol
    std::array<double, 8> noise{};              // V rms at the slicer inputs, 7 dB channel
};

// Transmitter, channel, pads, termination and CTLE with the twelve slicers as
// load, one transient deck per code, rate and channel, and one noise deck per
// code; every deck runs side by side. The lane trains at full rate on the
// 7 dB channel and needs no other response.
FrontEndRuns front_end_runs(const Setup& setup, bool full_rate_only = false);

// Full-rate responses on the 7 dB channel with the twelve slicers and their
// DACs clocked through four loaded phase buffers, phase[code] being the time
// after the launch (modulo one UI) at which ck0 crosses. Clocked inputs load
// the CTLE more than idle ones and delay the pulse's peak by about 80 ps at tt.
std::array<PulseResponse, 8> clocked_full_responses(const Setup& setup, const std::array<double, 8>& phase);

// ----------------------------------------------------------------------------
// Front end choice without the model
// ----------------------------------------------------------------------------

struct FrontEnd {
    int code = 0;                       // CTLE code with the widest smallest eye
    double offset = 0;                  // s, sampling instant after the TX launch of the symbol
    std::array<double, 3> eyes{};       // V, linear estimate at that instant
    std::array<double, 3> thresholds{}; // V, centres of the three eyes
    std::vector<double> smallest_eye;   // V, for each code
};

// PRBS7 eye of each code by superposition of the full-rate responses
FrontEnd choose_front_end(const FrontEndRuns& runs);
FrontEnd choose_front_end(const Setup& setup);

}  // namespace rx
