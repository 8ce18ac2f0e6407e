// ============================================================================
// slicer_bench.hpp    slicer threshold curve, aperture and decision band
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "deck.hpp"

namespace rx {

constexpr int dac_codes = 64;

struct SlicerCurve {
    std::array<double, dac_codes> threshold{};  // V, input-referred, no mismatch
    double aperture = 0;                        // s, after the clock's 50% crossing at the slicer pin
    double decision_band = 0;                   // V, undecided within half a cycle under this overdrive
};

// One ngspice session on the nominal slicer and DAC, clocked through the
// phase buffer with the lane's load of one phase
SlicerCurve slicer_curve(const Setup& setup);

// Codes whose threshold the session bisects, in rising order
const std::vector<int>& slicer_curve_codes();

// Curve, aperture and band from that session's log, linear between the
// measured codes; throws on a missing, repeated or unordered value
SlicerCurve parse_slicer_curve(const std::string& log, double half_cycle);

// Overdrive at which the clock-to-q delay reaches half_cycle, extrapolated
// from the delays at two overdrives (regeneration: delay falls by tau per
// e-fold of overdrive)
double decision_band(double overdrive_large, double delay_large, double overdrive_small, double delay_small, double half_cycle);

// Code whose threshold lies nearest target
int code_for(const SlicerCurve& curve, double target);

}  // namespace rx
