// ============================================================================
// parameters.hpp    link-model parameters and their text file
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "../src/front_end.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Rates
// ----------------------------------------------------------------------------

enum Rate { half_rate = 0, full_rate = 1 };

struct RateTiming {
    double unit_interval;   // s
    double period;          // s, reference clock
};

RateTiming timing(int rate);

// ----------------------------------------------------------------------------
// Parameters at one corner
// ----------------------------------------------------------------------------

constexpr int codes = 64;
constexpr int slicers = 12;             // slicer i = 3 * phase + s (s: 0 lower, 1 middle, 2 upper)

struct ModelParameters {
    std::string corner;
    std::array<std::array<PulseResponse, 8>, 2> response;           // [rate][CTLE code], 7 dB channel
    std::array<PulseResponse, 8> response_9db;                      // full rate
    std::array<double, 8> noise_sigma{};                            // V rms at the slicer input, per CTLE code
    double jitter_sigma = 0;                                        // s rms of each sampling instant
    std::array<double, codes> theta_nominal{};                      // V, input-referred threshold per DAC code
    std::array<std::array<double, codes>, slicers> theta_sample{};  // V, one mismatch sample
    double decision_band = 0;                                       // V, a_s
    double aperture = 0;                                            // s, t_a
    std::array<std::array<double, 4>, 2> phase_delay{};             // s, [rate][phase], reference edge to clock crossing
    std::array<double, 2> relock_cycles{};                          // reference cycles, [rate]
    double slip_time = 0;                                           // s, lost edge to slip flag
    std::map<std::string, std::string> sources;                     // bench behind each group
    std::vector<std::string> notes;                                 // comment lines after the banner

    static ModelParameters read(const std::string& path);
    static ModelParameters parse(const std::string& text, const std::string& origin);
    void write(const std::string& path, const std::string& file_name) const;
};

// Groups that every file names a source for
const std::vector<std::string>& source_groups();

}  // namespace rx
