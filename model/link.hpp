// ============================================================================
// link.hpp    symbol-by-symbol equations of the link model
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <random>
#include <vector>

#include "parameters.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Slicer input
// ----------------------------------------------------------------------------

// h(instant + k UI) and its slope for every k the response covers
struct Taps {
    int first = 0;
    std::vector<double> value;          // V per level fraction
    std::vector<double> slope;          // V/s per level fraction
};

Taps taps(const PulseResponse& response, double instant, double unit_interval);

// y[n] = sum_k x[n-k] h(instant + k UI); x is zero outside the list
double slicer_input(const std::vector<double>& fractions, long n, const Taps& taps);
double slicer_slope(const std::vector<double>& fractions, long n, const Taps& taps);

// Instant of each phase after the launch of its symbol: t0 for phase 0, and
// the phase's own spacing error on top for the others
std::array<double, 4> phase_instants(const ModelParameters& parameters, int rate, double t0);

// ----------------------------------------------------------------------------
// Decisions
// ----------------------------------------------------------------------------

// y > theta; within +-band of theta the coin decides
int decide(double y, double theta, double band, std::mt19937_64& coin);

// b1 = t1, b0 = t0 ^ t1 ^ t2, as the decode gates form them
int decoded_level(int lower, int middle, int upper);

// Eight binary levels into d[15:0]; symbol j (0 oldest) in d[2j+1:2j]
std::uint16_t pack_word(const std::array<int, 8>& levels);
std::array<int, 8> unpack_word(std::uint16_t d);

// ----------------------------------------------------------------------------
// Eyes
// ----------------------------------------------------------------------------

// Noise-free samples of a finite sequence (idle line before it), sample n on
// phase n mod 4
std::vector<double> sequence_samples(const PulseResponse& response, const std::array<double, 4>& instants,
                                     double unit_interval, const std::vector<int>& symbols);

// The same for a pattern repeating forever, over four periods so that every
// symbol meets every phase: sample k is pattern[k mod period] on phase k mod 4
std::vector<double> periodic_samples(const PulseResponse& response, const std::array<double, 4>& instants,
                                     double unit_interval, const std::vector<int>& pattern, std::vector<double>* slopes = nullptr);

// The symbols of those samples
std::vector<int> periodic_symbols(const std::vector<int>& pattern);

// Eye heights as the lane bench takes them: the 127 compared symbols of the
// lane pattern at the sampling instants
std::array<double, 3> lane_eyes(const PulseResponse& response, const std::array<double, 4>& instants, double unit_interval);

struct EyeCentre {
    double t0 = 0;                      // s after the launch, phase 0
    std::array<double, 3> eyes{};       // V, PRBS7 pattern
    std::array<double, 3> centres{};    // V, middle of each eye
};

// Sampling offset with the widest smallest eye over the PRBS7 pattern
EyeCentre eye_centre(const ModelParameters& parameters, const PulseResponse& response, int rate);

// ----------------------------------------------------------------------------
// Error-rate estimate
// ----------------------------------------------------------------------------

// Mean over the samples of Q(margin / sigma) on both sides of each sent level,
// sigma^2 = sigma_n^2 + (slope sigma_j)^2. thresholds[n] holds the lower,
// middle and upper threshold of sample n, which must rise in that order.
// Returns log10 of the estimate.
double log10_error_rate(const std::vector<double>& samples, const std::vector<double>& slopes, const std::vector<int>& sent,
                        const std::vector<std::array<double, 3>>& thresholds, double sigma_n, double sigma_j);

}  // namespace rx
