// ============================================================================
// slicer_bench.hpp    slicer threshold against its DAC code
// ============================================================================
#pragma once

#include <map>
#include <vector>

#include "deck.hpp"

namespace rx {

// Input-referred threshold (V) of a slicer with its DAC at each code
std::map<int, double> slicer_thresholds(const Setup& setup, const std::vector<int>& codes);

// Code whose threshold, interpolated between the measured codes, lies nearest target
int code_for(const std::map<int, double>& thresholds, double target);

}  // namespace rx
