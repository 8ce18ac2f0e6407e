// ============================================================================
// lane_bench.hpp    whole transistor lane at one corner
// ============================================================================
#pragma once

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "deck.hpp"
#include "measure.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

// Slicer k = 3 * phase + s, with s 0 lower, 1 middle, 2 upper
constexpr int lane_slicers = 12;
int slicer_index(int phase, int s);

struct LaneSettings {
    double vctrl = 0;
    int ctle_code = 0;
    std::array<int, lane_slicers> codes{};
    std::array<double, lane_slicers> thresholds{};   // V, input-referred, for each slicer's code
    double aperture_delay = 0;                       // s, decision after the clock crossing (slicer bench)
    double launch_offset = 0;                        // s, TX launch after the refclk rising edge, in [0, UI)
    std::optional<std::array<double, 3>> model_eyes; // V, lower, middle, upper, from the link model
};

struct ThresholdMargin {
    double above = 0;    // V, lowest sample of the levels above less the threshold
    double below = 0;    // V, threshold less the highest sample of the levels below
};

// Horizontal opening around the decision instants, as offsets from them
struct Opening {
    bool open = false;
    double from = 0;     // s
    double to = 0;       // s
    double width() const { return to - from; }
    double centre() const { return 0.5 * (from + to); }
};

struct LaneResult {
    Comparison comparison;
    int latency = 0;
    std::array<double, 3> eyes{};                      // V at the decision instants
    std::array<ThresholdMargin, lane_slicers> margins{};
    double threshold_margin_min = 0;                   // V
    std::array<Opening, 3> openings{};                 // at the thresholds of each eye
    std::optional<double> decision_offset_ui;          // decision less the centre of the widest opening
    double energy_pj_per_bit = 0;
    double simulated_ns = 0;
    int symbols_simulated = 0;
    double deck_cpu_s = 0;                             // ngspice user and system time of the lane deck
};

// ----------------------------------------------------------------------------
// Lane deck
// ----------------------------------------------------------------------------

constexpr double lane_reference_edge = 0.2e-9;   // first rising edge of the reference source

// Reference period at the rate bit (1 full rate, 0 half rate)
double lane_period(int rate);

struct LaneDeck {
    int rate = 1;
    double vctrl = 0;                           // V, the loop's start
    int ctle_code = 0;
    std::array<int, lane_slicers> codes{};
    std::vector<int> symbols;                   // one a quarter reference period from first_launch
    double first_launch = 0;                    // s
    std::optional<double> idle;                 // s, idle entered here with the codes kept
};

// The lane top with its sources and loads, the PFD released half a reference
// period after the first edge and the demux reset at 1 ns; the caller adds the
// analysis and what it saves
std::string lane_circuit(const Setup& setup, const LaneDeck& deck);

LaneResult run_lane(const Setup& setup, const LaneSettings& settings);

// Known level sequence, lead-in and compared symbols of the lane run
struct LanePattern {
    std::vector<int> known;
    std::vector<int> symbols;    // known, then PRBS7 lead-in, compared and run-on
    int first_compared = 0;
    int compared = 0;
};

LanePattern lane_pattern(int run_on);

// Symbols sent after the compared ones. The first word can be read up to one
// word after the first launch, so the run-on is the latency of the known
// sequence (24 symbols at tt) plus one word of eight symbols.
constexpr int lane_run_on = 32;

struct LaneTiming {
    double first_launch = 0;   // s
    double stop = 0;           // s
};

// First launch, on the grid of the launch offset after the reference edge and
// at least two reference periods in, and the end of a run of symbols from it
LaneTiming lane_timing(double launch_offset, int symbols);

// Throws unless the phases of the decisions, in time order, follow each other
// without a gap and the first symbol sent has a decision (shift, sample n
// against symbol n - shift, at least 0)
void check_decisions(const std::vector<int>& phases, int shift);

// Symbols read out of d[15:0] (bits, d0 first) on each rising edge of clock
// in [from, to], the oldest of each word in d1 d0
std::vector<int> demux_symbols(const Trace& clock, const std::vector<Trace>& bits, double level, double from, double to);

// ----------------------------------------------------------------------------
// Lane measurements
// ----------------------------------------------------------------------------

// Threshold of a slicer at code, interpolated on the slicer bench's curve
double threshold_at(const std::map<int, double>& curve, int code);

// Margins of the slicer between levels boundary and boundary + 1, over the
// samples taken at its own decision instants
ThresholdMargin threshold_margin(const std::vector<double>& samples, const std::vector<int>& symbols, int boundary,
                                 double threshold);

// Widest interval of offsets in [-reach, reach], on a grid of step, at which
// every trace value at instants[n] + offset lies on the side of thresholds[n]
// that symbols[n] calls for at boundary
Opening horizontal_opening(const Trace& trace, const std::vector<double>& instants, const std::vector<int>& symbols,
                           const std::vector<double>& thresholds, int boundary, double reach, double step);

// Decision instant less the centre of the widest open opening, in UI; none
// when every opening is closed
std::optional<double> decision_offset_ui(const std::array<Opening, 3>& openings);

// Largest |model - transistor| / transistor of the three eye heights, in %
double model_eye_error_pct(const std::array<double, 3>& model, const std::array<double, 3>& transistor);

}  // namespace rx
