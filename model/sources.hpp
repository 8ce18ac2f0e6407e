// ============================================================================
// sources.hpp    block-bench values behind the link model
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <string>

#include "../src/dll_bench.hpp"
#include "parameters.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// One function for each producing bench
// ----------------------------------------------------------------------------

struct SlicerValues {
    std::array<double, codes> nominal{};                        // V
    std::array<std::array<double, codes>, slicers> sample{};    // V, mismatch sample
    double decision_band = 0;                                   // V
    double aperture = 0;                                        // s
    std::map<int, double> measured;                             // V at the codes the bench ran
    std::string source, sample_source;
    bool complete = false;                                      // every value from a bench
};

// The mismatch sample serves the model-only runs; the lane trains without it
SlicerValues slicer_values(const Setup& setup, bool with_sample = true);

struct PhaseValues {
    std::array<std::array<double, 4>, 2> delay{};   // s, [rate][phase]
    double jitter = 0;                              // s rms
    std::string source, jitter_source;
    bool complete = false;
};

// Full rate from the lane's own closed-loop run (50% duty, 8 measured cycles),
// half rate from one more run at the settled vctrl of that band
PhaseValues full_rate_phase_values(const Setup& setup, const DllRun& full);
std::array<double, 4> phase_run_half(const Setup& setup, double half_vctrl);
PhaseValues phase_values(PhaseValues full, const std::array<double, 4>& half_delays);

struct WakeValues {
    std::array<double, 2> relock_cycles{};          // reference cycles, [rate]
    double slip_time = 0;                           // s
    double parked_vctrl = 0;                        // V, mean over the last cycles of the re-armed case
    bool slip_tripped = false;                      // the re-armed case tripped within its run
    std::string source;
    bool complete = false;
};

WakeValues wake_values(const Setup& setup);

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

ModelParameters model_parameters(const Setup& setup, const FrontEndRuns& front, const SlicerValues& slicer,
                                 const PhaseValues& phases, const WakeValues& wake);

}  // namespace rx
