// ============================================================================
// slicer_sample.hpp    mismatch sample of the lane's twelve slicers
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "slicer_bench.hpp"

namespace rx {

constexpr int sample_slicers = 12;          // slicer i = 3 * phase + s, as in the lane

struct SlicerSample {
    std::array<std::map<int, double>, sample_slicers> measured;     // V at each bisected code
    std::vector<int> codes;
    int seed = 0;
};

// Codes bisected on every slicer of the sample
const std::vector<int>& sample_codes();

// Bisection window of one code: centre (an ngspice expression, which may use
// th<code>, the thresholds of the codes searched before it), half width and steps
struct SampleWindow {
    std::string centre;
    double half = 0;                        // V
    int steps = 0;
};

// Windows of the code at order[index], tightest first; a slicer moves to the
// next window when it saw one outcome only
std::vector<SampleWindow> sample_windows(const std::vector<int>& order, std::size_t index);

// One ngspice session on twelve slicers and their DACs, three a phase on four
// loaded phase buffers, with the kit's mismatch on at the header's fixed seed
SlicerSample slicer_sample(const Setup& setup);

// The header with MC_MM_SWITCH set to 1; throws when the switch or the seed
// line is missing
std::string mismatch_header(const std::string& header);

// Thresholds of that session's log; throws on a missing, repeated or
// unordered value or on a search that found no flip
SlicerSample parse_slicer_sample(const std::string& log, const std::vector<int>& codes);

// Nominal curve shifted and scaled between neighbouring measured codes, so it
// passes through every measured point; codes 0 and 63 must be measured
std::array<double, dac_codes> sample_curve(const std::array<double, dac_codes>& nominal, const std::map<int, double>& measured);

}  // namespace rx
