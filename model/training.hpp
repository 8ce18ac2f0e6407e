// ============================================================================
// training.hpp    training, wake and error-rate runs on the model
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "simulation.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Training
// ----------------------------------------------------------------------------

struct WalkPoint {
    double time = 0;                    // s
    int ctle_code = 0;
    std::array<int, 12> thresholds{};
    bool null_en = false;
};

struct TrainingResult {
    bool trained = false;
    bool cal_failed = false;
    int cause = 0;
    int ctle_code = 0;
    std::array<int, 12> thresholds{};   // slicer i = 3 * phase + s
    int margin = 0;                     // DAC codes, narrower side, as the logic reports it
    double t0 = 0;                      // s after the launch, phase 0, aperture included
    double launch_offset = 0;           // s, TX launch after the reference edge, in [0, UI)
    std::array<double, 3> eyes{};       // V, lane pattern at t0 with the kept code
    std::array<double, 8> code_t0{};    // s, eye centre of each CTLE code
    long wclk_cycles = 0;               // spent in training
    long symbols = 0;
    std::vector<WalkPoint> walk;
};

struct TrainingRun {
    int rate = full_rate;
    bool mismatch = false;
    bool nine_db = false;
    std::uint64_t seed = 1;
};

// Eye centre of every CTLE code at one rate, the sampling offset that the
// model applies for the code the logic sets
std::array<double, 8> eye_centres(const ModelParameters& parameters, int rate, bool nine_db);

// Power-up, the rate change in idle for half rate, then CONTROL.train
TrainingResult train_on_model(const ModelParameters& parameters, const TrainingRun& run);

// Launch offset of the lane for a sampling offset t0
double launch_offset(const ModelParameters& parameters, int rate, double t0);

// ----------------------------------------------------------------------------
// Wake and error rate
// ----------------------------------------------------------------------------

struct WakeRun {
    long words = -1;                    // word clocks from the wake write to the first error-free word
    bool wake_done = false;
    TrainingResult training;
};

WakeRun wake_on_model(const ModelParameters& parameters, int rate, std::uint64_t seed);

struct ErrorRate {
    double exponent = 0;                // -log10 of the estimate, 0 when training failed
    double noise = 0;                   // V rms
    double jitter = 0;                  // s rms
    long symbols = 0;                   // simulated by the model for it
    int positions = 0;                  // symbol and phase pairs the estimate averages
    TrainingResult training;
    std::vector<std::pair<double, double>> bathtub;     // t0 (s), log10 estimate
};

// 9 dB channel, mismatch sample, trained on the model
ErrorRate error_rate_9db(const ModelParameters& parameters, std::uint64_t seed);

// Estimate at the trained codes for one set of samples
double log10_rate_at(const ModelParameters& parameters, const PulseResponse& response, int rate, double t0,
                     const TrainingResult& trained, bool mismatch);

// ----------------------------------------------------------------------------
// Helpers for the benches
// ----------------------------------------------------------------------------

// Steps until STATUS has every bit of `set` and none of `clear`, or `limit`
// wclk cycles pass; returns whether it got there
bool wait_status(LinkSimulation& link, int set, int clear, long limit);

}  // namespace rx
