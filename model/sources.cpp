// ============================================================================
// sources.cpp    block-bench values behind the link model
// ============================================================================
#include "sources.hpp"

#include <algorithm>
#include <cmath>
#include <future>
#include <iterator>
#include <stdexcept>

#include "../src/slicer_bench.hpp"
#include "../src/slicer_sample.hpp"
#include "../src/wake_bench.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Slicer
// ----------------------------------------------------------------------------

// The mismatch sample runs beside the nominal curve; its decks share the
// bench's ngspice slots.
SlicerValues slicer_values(const Setup& setup, bool with_sample) {
    std::future<SlicerSample> sampled;
    if (with_sample) sampled = std::async(std::launch::async, [&] { return slicer_sample(setup); });
    SlicerCurve curve = slicer_curve(setup);

    SlicerValues values;
    values.nominal = curve.threshold;
    std::string bisected;
    const auto& measured = slicer_curve_codes();
    for (std::size_t k = 0; k < measured.size(); ++k) {
        values.measured[measured[k]] = curve.threshold[measured[k]];
        bisected += (k == 0 ? "" : k + 1 == measured.size() ? " and " : ", ") + std::to_string(measured[k]);
    }
    values.decision_band = curve.decision_band;
    values.aperture = curve.aperture;
    values.source = "slicer bench (slicer_curve): threshold bisected at codes " + bisected +
                    " in one session, linear between them; aperture delay and decision band at the measured code "
                    "nearest a zero threshold; slicer clocked by its phase buffer with the lane's load";
    if (!with_sample) {
        for (auto& slicer : values.sample) slicer = values.nominal;
        values.sample_source = "not measured: this bench trains on the nominal curve only";
        return values;
    }

    SlicerSample sample = sampled.get();
    for (int slicer = 0; slicer < slicers; ++slicer) values.sample[slicer] = sample_curve(curve.threshold, sample.measured[slicer]);
    std::string list;
    for (std::size_t k = 0; k < sample.codes.size(); ++k)
        list += (k == 0 ? "" : k + 1 == sample.codes.size() ? " and " : ", ") + std::to_string(sample.codes[k]);
    values.sample_source = "slicer sample bench (slicer_sample): twelve slicers with their DACs, three a phase on four loaded "
                           "phase buffers in one session, kit mismatch on at seed " + std::to_string(sample.seed) +
                           ", threshold bisected at codes " + list + "; nominal curve shifted and scaled between those codes";
    values.complete = true;
    return values;
}

// ----------------------------------------------------------------------------
// Phases
// ----------------------------------------------------------------------------

namespace {

struct PhaseRun {
    std::array<double, 4> delay{};
    double jitter = 0;
};

// Reference rising edge to each phase's rising crossing, over the measured
// cycles of a closed-loop run, and the spread of the ck0 delay
PhaseRun phase_run(const Setup& setup, double period, int rate, double vctrl, int cycles, bool already_run) {
    const int measured = 8;
    if (!already_run) run_dll(setup, period, 0.5, rate, vctrl, cycles, measured);
    std::string name = "dll_" + std::to_string(static_cast<int>(std::lround(1e-6 / period))) + "_50";
    auto table = Table::read(setup.folder + "/" + name + ".txt");
    double stop = 0.2e-9 + cycles * period, from = stop - measured * period, level = threshold_of(setup);

    PhaseRun run;
    const char* clocks[4] = {"v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"};
    for (int p = 0; p < 4; ++p) {
        // A phase can sit on the reference edge, where its delays straddle
        // the period, so the mean and spread are taken on the circle.
        auto delays = edge_delays(table["v(refclk)"], table[clocks[p]], level, from - period, stop - period);
        run.delay[p] = mean_phase(delays, period);
        double square = 0;
        for (double d : delays) {
            double deviation = std::remainder(d - run.delay[p], period);
            square += deviation * deviation;
        }
        if (p == 0) run.jitter = std::sqrt(square / delays.size());
    }
    return run;
}

}  // namespace

PhaseValues full_rate_phase_values(const Setup& setup, const DllRun& full) {
    PhaseValues values;
    PhaseRun fast = phase_run(setup, timing(full_rate).period, full_rate, 0.0, full.cycles_run, true);
    values.delay[full_rate] = fast.delay;
    values.jitter = fast.jitter;
    values.source = "DLL bench: closed loop from the settled vctrl at 50% duty, reference edge to each phase over the last 8 cycles; "
                    "full rate only";
    values.jitter_source = "DLL bench: spread of the ck0 delay over the last 8 cycles at full rate (devices are silent in a transient run)";
    values.complete = false;
    return values;
}

std::array<double, 4> phase_run_half(const Setup& setup, double half_vctrl) {
    return phase_run(setup, timing(half_rate).period, half_rate, half_vctrl, 16, false).delay;
}

PhaseValues phase_values(PhaseValues values, const std::array<double, 4>& half_delays) {
    values.delay[half_rate] = half_delays;
    values.source = "DLL bench: closed loop from the settled vctrl at 50% duty, reference edge to each phase over the last 8 cycles";
    values.complete = true;
    return values;
}

// ----------------------------------------------------------------------------
// Wake
// ----------------------------------------------------------------------------

WakeValues wake_values(const Setup& setup) {
    auto relock = [&](int rate, const char* name) {
        double period = timing(rate).period;
        Relock run = relock_from_preset(setup, period, 0.5, rate, release_phase, rate ? relock_run_cycles : relock_run_cycles_half, name);
        if (!run.lock.locked) throw std::runtime_error(std::string(name) + ": no lock within " + std::to_string(run.cycles_run) + " cycles");
        return static_cast<double>(run.lock.cycles);
    };
    auto full = std::async(std::launch::async, relock, full_rate, "wake_relock_full");
    auto half = std::async(std::launch::async, relock, half_rate, "wake_relock_half");
    Rearm rearm = rearm_slip(setup, 1.5);
    const SlipTrip& trip = rearm.trip;

    // Where the re-armed line does not trip within its run, the model's flag
    // rises at the end of that run, the earliest time the bench leaves open.
    WakeValues values;
    values.relock_cycles[full_rate] = full.get();
    values.relock_cycles[half_rate] = half.get();
    values.slip_tripped = trip.tripped;
    values.slip_time = trip.tripped ? trip.t_slip : rearm_cycles * timing(full_rate).period;
    values.parked_vctrl = trip.vctrl;
    values.source = "relock bench: restart from the preset at 50% duty, cycles to a path within 1% of the period at each rate; "
                    "slip: the re-armed case, a line running at " + number(rearm.running_periods) + " periods (1.5, or the band's long "
                    "end where shorter) at full rate with en low for one cycle, so the PFD pairs edges wrongly, to the trip of the flag";
    if (!trip.tripped)
        values.source += " (no trip within the " + std::to_string(rearm_cycles) + " cycles after the dip at this corner: the run's length "
                         "stands as the slip time, a lower bound)";
    values.complete = true;
    return values;
}

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

ModelParameters model_parameters(const Setup& setup, const FrontEndRuns& front, const SlicerValues& slicer,
                                 const PhaseValues& phases, const WakeValues& wake) {
    ModelParameters p;
    p.corner = setup.corner;
    p.response[full_rate] = front.full;
    p.response[half_rate] = front.half;
    p.response_9db = front.full_9db;
    p.noise_sigma = front.noise;
    p.jitter_sigma = phases.jitter;
    p.theta_nominal = slicer.nominal;
    p.theta_sample = slicer.sample;
    p.decision_band = slicer.decision_band;
    p.aperture = slicer.aperture;
    p.phase_delay = phases.delay;
    p.relock_cycles = wake.relock_cycles;
    p.slip_time = wake.slip_time;
    p.sources["front_end"] = "front-end runs: one transient a CTLE code, rate and channel, twelve idle slicers as load";
    p.sources["noise"] = "front-end runs: .noise of transmitter, channel, termination and CTLE at the slicer inputs, 1 MHz to 20 GHz";
    p.sources["jitter"] = phases.jitter_source;
    p.sources["slicer"] = slicer.source;
    p.sources["slicer_sample"] = slicer.sample_source;
    p.sources["phase"] = phases.source;
    p.sources["wake"] = wake.source;
    p.notes = {"Generated by rxbench blocks (signoff sim signoff/lane.toml blocks --corner " + setup.corner + ")",
               "into the bench's run folder, from the block benches of that corner. Every value comes",
               "from the run named in its source line; do not edit by hand."};
    return p;
}

}  // namespace rx
