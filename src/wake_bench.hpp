// ============================================================================
// wake_bench.hpp    DLL restart, relock, slip and recovery cases
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "deck.hpp"
#include "waveform.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------------

// Tap0 edge k against tap4 edge k. The line starts empty at the release, so
// the edges pair by count; a tap4 edge before its tap0 edge throws.
std::vector<double> path_delays(const std::vector<double>& in, const std::vector<double>& out);

struct LockPoint {
    bool locked = false;
    int index = -1;             // first delay of the run that stays within the bound
    double time = 0;            // s, tap4 edge of that delay
    int cycles = 0;             // reference cycles from the release to that edge, rounded up
};

// Lock: every delay from one on stays within bound of the period, and at
// least hold delays follow it
LockPoint lock_point(const std::vector<double>& in, const std::vector<double>& out, double period, double bound, int hold,
                     double release);

// Mean delay over the last count delays, in periods
double delay_periods(const std::vector<double>& delays, double period, int count);

struct SlipTrip {
    bool tripped = false;       // flag high at the end, held at least the hold time
    double t_slip = 0;          // s, event to the last rise of the flag
    double held = 0;            // s, flag high up to the end of the run
    double vctrl = 0;           // V, parked, mean over the averaging time before the end
    double margin = 0;          // V, depth inside the window (window less the distance to the nearer rail)
};

SlipTrip slip_trip(const Trace& flag, const Trace& vctrl, double level, double event, double stop, double hold,
                   double average, double vdd, double window);

struct PathDelay {
    double in = 0;              // s, tap0 edge
    double out = 0;             // s, the tap4 edge it produced
    double delay() const { return out - in; }
};

struct TapEdges {
    std::vector<double> rise, fall;   // s; fall k ends the pulse of rise k, and the last fall may be missing
};

// Tap0 edges paired with the tap4 edges they produced, on a line that started
// empty and low, so that the pulses pair by count through any excursion, two
// periods included. The line swallows a high or low phase much shorter than
// its stages' edges: a tap4 pulse may take in further tap0 pulses across low
// phases under 0.3 T, and a tap4 low phase may take in tap0 pulses under
// 0.3 T, each where the tap4 width or gap lies nearest the tap0 one.
std::vector<PathDelay> tracked_path(const TapEdges& in, const TapEdges& out, double period);

struct RecoveryPoint {
    bool recovered = false;     // the path ends with at least hold delays within the bound
    int index = -1;             // first delay of that closing run
    int cycles = 0;             // reference cycles from the event to that delay's tap4 edge, rounded up
    double excursion = 0;       // periods, largest |D/T - 1| of the delays whose tap0 edge follows the event
};

RecoveryPoint recovery_point(const std::vector<PathDelay>& path, double period, double bound, int hold, double event);

// Mean delay of the last count pairs, in periods
double path_periods(const std::vector<PathDelay>& path, double period, int count);

// ----------------------------------------------------------------------------
// Open-loop line
// ----------------------------------------------------------------------------

struct LineSetting {
    double vctrl = 0;   // V
    double delay = 0;   // s, open loop
};

// Open-loop vctrl at which the line delay is `delay`, to 1% of it. These
// cases only need the line near its delay, and the settled-vctrl search of
// the DLL bench can miss its 2 ps acceptance at ff. Where the band's long end
// falls short of the delay, `or_longest` takes that end instead of failing.
LineSetting vctrl_for_delay(const Setup& setup, double delay, int rate, bool or_longest = false);

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

constexpr double slip_window = 0.15;     // V from either rail
constexpr double lock_bound = 0.01;      // of the period
constexpr int lock_hold = 16;            // delays that must stay in the bound
constexpr double release_phase = 0.25;   // of the period after the source's rising edge, inside the high phase

constexpr int slip_dwell = 32;           // reference cycles the flag must hold to count as tripped
constexpr int relock_run_cycles = 128;       // after the release: ss, 500 MHz takes up to 96, then the hold of 16
constexpr int relock_run_cycles_half = 96;   // half rate: the switched loop capacitor slows the pull-in, 44 fell short at ss
constexpr int rearm_cycles = 30 + 32;        // re-armed slip case: time to trip, then the dwell of the flag

struct Relock {
    LockPoint lock;
    double bound = 0;           // s
    double final_periods = 0;   // mean path delay over the last 8 cycles, in periods
    double flag_cycles = 0;     // reference cycles the slip flag stays high after the release
    double harmonic_cycles = 0; // reference cycles the harmonic-lock detector's output is high after the release, in all
    int cycles_run = 0;         // after the release, to the end of the run
};

// Restart from idle: line empty, preset, then release at the given phase of
// the reference cycle (0 = source rising edge). The run pauses every few
// cycles and ends once the path has held within the lock bound for the hold
// with the flag low, or after `cycles` cycles.
Relock relock_from_preset(const Setup& setup, double period, double duty, int rate, double phase, int cycles,
                          const std::string& name);

// The same restart released at phases k / steps of the reference cycle, k
// from `phases`
std::vector<Relock> release_sweep(const Setup& setup, double period, double duty, int rate, const std::vector<int>& phases, int steps,
                                  int cycles);

struct RestartCases {
    Relock running;             // restart applied to a line running at `running` periods
    double running_periods = 0; // periods, open-loop line delay before the restart (the band's long end where shorter)
    Relock rate_change;         // restart after half rate, idle and a change to full rate in idle
    SlipTrip no_restart;        // en low for one cycle only on the running line, from the re-enable
    double rate_change_share_plate_min = 0;   // V, lowest of the share's bottom plate from the rate change to the end
};

// Full rate, from the line's delay at `running` periods, or the band's long
// end where that is shorter
RestartCases restart_cases(const Setup& setup, double running, int cycles);

struct Rearm {
    double running_periods = 0; // periods, open-loop line delay before the dip
    SlipTrip trip;
    double harmonic_margin = 0; // V, the harmonic detector's filter over its threshold, mean over the trip's averaging time
    double final_periods = 0;   // tracked path over the last 8 cycles of the run, in periods
    int cycles_run = 0;         // after the re-enable
};

// The running line's en low for one cycle only, so edges stay in the line when
// the mask re-arms. Where the band's long end is short of `running` periods
// (ff), the line runs at that end.
Rearm rearm_slip(const Setup& setup, double running);

// ----------------------------------------------------------------------------
// Recovery after one dropped or added reference pulse
// ----------------------------------------------------------------------------

constexpr int recovery_event_cycle = 8;    // reference cycle of the dropped or added pulse
constexpr int recovery_limit = 100;        // reference cycles after the event
constexpr int recovery_hold = 8;           // delays within the lock bound that end a recovered run

struct Recovery {
    RecoveryPoint point;
    SlipTrip trip;
    bool restarted = false;     // flag held for the dwell, so the control domain's restart was run
    Relock restart;             // from that restart
    double before_periods = 0;  // path over the last 4 delays before the event
    double final_periods = 0;   // over the last 8 delays of the run, after the restart where there was one
    int cycles_run = 0;         // after the event, to the end of the run

    // back within the bound in the limit with the flag low at the end, or
    // flagged and relocked at one period
    bool passed() const;
};

// Loop closed from the vctrl of a one-period line; one reference pulse dropped,
// and one added in a low phase, at recovery_event_cycle. Each run ends once
// the path has held within the lock bound for recovery_hold delays with the
// flag low, or once the flag has held slip_dwell cycles, or recovery_limit
// cycles after the event. A tripped case runs again with the restart.
std::array<Recovery, 2> recovery_cases(const Setup& setup, int rate);

}  // namespace rx
