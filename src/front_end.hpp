// ============================================================================
// front_end.hpp    pulse response and eye of the front end
// ============================================================================
#pragma once

#include <array>
#include <vector>

#include "deck.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Front end and slicers
// ----------------------------------------------------------------------------

struct FrontEnd {
    int code = 0;                       // CTLE code with the widest smallest eye
    double offset = 0;                  // s, sampling instant after the TX launch of the symbol
    std::array<double, 3> eyes{};       // V, linear estimate at that instant
    std::array<double, 3> thresholds{}; // V, centres of the three eyes
    std::vector<double> smallest_eye;   // V, for each code
};

// Pulse response of channel, pads, termination and CTLE for each code, and the
// PRBS7 eye built from it by superposition
FrontEnd choose_front_end(const Setup& setup);

}  // namespace rx
