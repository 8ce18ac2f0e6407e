// ============================================================================
// rxbench.cpp    block, DLL, channel and lane benches of the slice
// ============================================================================
#include <algorithm>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <future>
#include <iostream>
#include <stdexcept>
#include <string>
#include <sys/resource.h>

#include "../model/logic_bench.hpp"
#include "../model/sources.hpp"
#include "../model/training.hpp"
#include "../src/spectrum.hpp"
#include "../src/dll_bench.hpp"
#include "../src/front_end.hpp"
#include "../src/lane_bench.hpp"
#include "../src/power_bench.hpp"
#include "../src/slicer_bench.hpp"
#include "../src/wake_bench.hpp"

using namespace rx;

namespace {

// Flushed at once: a buffered line would be copied into every ngspice child
// forked after it.
void figure(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

// The bench program's own time and that of every ngspice run it waited for
double cpu_minutes() { return (cpu_seconds(RUSAGE_SELF) + cpu_seconds(RUSAGE_CHILDREN)) / 60; }

// ----------------------------------------------------------------------------
// Settings from the blocks at this corner
// ----------------------------------------------------------------------------

struct Derived {
    LineDelay full;
    DllRun clocks;
    FrontEndRuns runs;
    FrontEnd front;
    SlicerValues slicer;
    std::map<int, double> thresholds;
    LaneSettings lane;
};

Derived derive(const Setup& setup, bool print, bool for_lane = false) {
    Derived d;

    // the three groups share nothing, so their decks run side by side
    auto runs = std::async(std::launch::async, [&] { return front_end_runs(setup, for_lane); });
    auto slicer = std::async(std::launch::async, [&] { return slicer_values(setup, !for_lane); });
    d.full = settle_vctrl(setup, full_period, 1);
    d.clocks = run_dll(setup, full_period, 0.5, 1, d.full.vctrl, most_cycles_full, 8, least_cycles_full);
    d.runs = runs.get();
    d.front = choose_front_end(d.runs);
    d.slicer = slicer.get();
    d.thresholds = d.slicer.measured;

    d.lane.vctrl = d.full.vctrl;
    d.lane.ctle_code = d.front.code;
    SlicerCurve nominal;
    nominal.threshold = d.slicer.nominal;
    for (int s = 0; s < 3; ++s) {
        int code = code_for(nominal, d.front.thresholds[s]);
        for (int phase = 0; phase < 4; ++phase) {
            d.lane.codes[slicer_index(phase, s)] = code;
            d.lane.thresholds[slicer_index(phase, s)] = threshold_at(d.thresholds, code);
        }
    }
    d.lane.aperture_delay = d.slicer.aperture;
    double offset = std::fmod(d.clocks.clk0_delay - d.front.offset, unit_interval);
    d.lane.launch_offset = offset < 0 ? offset + unit_interval : offset;

    if (print) {
        figure("vctrl_full_v", d.full.vctrl);
        figure("clk0_delay_ps", d.clocks.clk0_delay * 1e12);
        figure("ctle_code", d.front.code);
        for (int code = 0; code < 8; ++code) figure("estimated_eye_code" + std::to_string(code) + "_mv", d.front.smallest_eye[code] * 1e3);
        figure("sample_after_launch_ps", d.front.offset * 1e12);
        for (int code : {0, 16, 32, 48, 63}) figure("threshold_code" + std::to_string(code) + "_mv", d.slicer.nominal[code] * 1e3);
        figure("slicer_aperture_ps", d.slicer.aperture * 1e12);
        figure("slicer_decision_band_mv", d.slicer.decision_band * 1e3);
        figure("code_lower", d.lane.codes[slicer_index(0, 0)]);
        figure("code_middle", d.lane.codes[slicer_index(0, 1)]);
        figure("code_upper", d.lane.codes[slicer_index(0, 2)]);
        figure("sampling_offset_ps", d.lane.launch_offset * 1e12);
    }
    return d;
}

// Full-rate 7 dB responses with the slicers clocked as in the lane, each
// code's clock placed at its eye centre on the idle-load response less the
// aperture; the model takes them in place of the idle-load ones
void clock_the_loads(const Setup& setup, Derived& d, ModelParameters& parameters) {
    auto t0 = eye_centres(parameters, full_rate, false);
    std::array<double, 8> phase{};
    for (int code = 0; code < 8; ++code) {
        double at = std::fmod(t0[code] - parameters.aperture, unit_interval);
        phase[code] = at < 0 ? at + unit_interval : at;
    }
    d.runs.full = clocked_full_responses(setup, phase);
    parameters.response[full_rate] = d.runs.full;
    parameters.sources["front_end"] =
        "front-end runs: one transient a CTLE code, rate and channel; at full rate on the 7 dB channel the twelve slicers "
        "and their DACs are clocked through four loaded phase buffers, ck0 placed at the code's eye centre on an idle-load "
        "run less the aperture; at half rate and on the 9 dB channel they are an idle load";
}

// ----------------------------------------------------------------------------
// Plot data
// ----------------------------------------------------------------------------

// The walk of the outer thresholds of phase 0 and the margin each CTLE code
// reached, for gnuplot
void write_training(const Setup& setup, const ModelParameters& parameters, const TrainingResult& trained) {
    std::ofstream walk(setup.folder + "/training_walk.csv");
    walk << "time_us,ctle_code,null_en,lower_code,middle_code,upper_code,lower_mv,middle_mv,upper_mv\n";
    std::array<int, 8> low_l, high_l, low_u, high_u;
    low_l.fill(INT_MAX), low_u.fill(INT_MAX), high_l.fill(INT_MIN), high_u.fill(INT_MIN);
    for (const auto& point : trained.walk) {
        walk << point.time * 1e6 << "," << point.ctle_code << "," << point.null_en;
        for (int s = 0; s < 3; ++s) walk << "," << point.thresholds[s];
        for (int s = 0; s < 3; ++s) walk << "," << parameters.theta_nominal[point.thresholds[s]] * 1e3;
        walk << "\n";
        if (point.null_en) continue;
        int c = point.ctle_code;
        low_l[c] = std::min(low_l[c], point.thresholds[0]), high_l[c] = std::max(high_l[c], point.thresholds[0]);
        low_u[c] = std::min(low_u[c], point.thresholds[2]), high_u[c] = std::max(high_u[c], point.thresholds[2]);
    }
    std::ofstream margin(setup.folder + "/training_margin.csv");
    margin << "ctle_code,lower_edge_low,lower_edge_high,upper_edge_low,upper_edge_high,margin_codes\n";
    for (int c = 0; c < 8; ++c) {
        if (high_l[c] < 0 || high_u[c] < 0) continue;
        margin << c << "," << low_l[c] << "," << high_l[c] << "," << low_u[c] << "," << high_u[c] << ","
               << std::min(high_l[c] - low_l[c], high_u[c] - low_u[c]) / 2 << "\n";
    }
    if (!walk || !margin) throw std::runtime_error("cannot write the training CSV files");
}

void write_bathtub(const std::string& path, const std::vector<std::pair<double, double>>& bathtub) {
    std::ofstream csv(path);
    csv << "sampling_offset_ps,log10_error_rate\n";
    for (const auto& [t0, rate] : bathtub) csv << t0 * 1e12 << "," << rate << "\n";
    if (!csv) throw std::runtime_error("cannot write " + path);
}

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

int blocks() {
    Setup setup = Setup::from_environment();

    // the half-rate line and the relock and slip decks need nothing from the
    // full-rate runs, so they start beside them
    auto half_line = std::async(std::launch::async, [&] {
        LineDelay half = settle_vctrl(setup, 2 * full_period, 0);
        return std::make_pair(half, phase_run_half(setup, half.vctrl));
    });
    auto wake_runs = std::async(std::launch::async, [&] { return wake_values(setup); });
    Derived d = derive(setup, true);
    figure("dll_duty_error_pct", d.clocks.errors.duty_error_pct);
    figure("dll_phase_error_deg", d.clocks.errors.phase_error_deg);
    auto [half, half_delays] = half_line.get();
    figure("vctrl_half_v", half.vctrl);

    // parameter file, then the model runs from what was written
    PhaseValues phases = phase_values(full_rate_phase_values(setup, d.clocks), half_delays);
    WakeValues wake = wake_runs.get();
    figure("slip_case_tripped", wake.slip_tripped);
    figure("slip_time_ns", wake.slip_time * 1e9);
    figure("slip_parked_vctrl_v", wake.parked_vctrl);
    std::string file_name = "model_" + setup.corner.substr(0, setup.corner.find('_')) + ".params";
    model_parameters(setup, d.runs, d.slicer, phases, wake).write(setup.folder + "/" + file_name, file_name);
    ModelParameters parameters = ModelParameters::read(setup.folder + "/" + file_name);

    // training on the nominal model, for the lane
    TrainingResult trained = train_on_model(parameters, {full_rate, false, false, 1});
    figure("model_trained", trained.trained);
    figure("model_cal_failed", trained.cal_failed);
    figure("model_ctle_code", trained.ctle_code);
    for (int i = 0; i < slicers; ++i) figure("model_code_slicer" + std::to_string(i), trained.thresholds[i]);
    figure("model_margin_codes", trained.margin);
    figure("model_sampling_offset_ps", trained.t0 * 1e12);
    figure("model_launch_offset_ps", trained.launch_offset * 1e12);
    figure("model_eye_height_lower_mv", trained.eyes[0] * 1e3);
    figure("model_eye_height_middle_mv", trained.eyes[1] * 1e3);
    figure("model_eye_height_upper_mv", trained.eyes[2] * 1e3);
    figure("model_training_word_clocks", trained.wclk_cycles);
    write_training(setup, parameters, trained);
    if (trained.trained) {
        std::vector<std::pair<double, double>> bathtub;
        for (double t0 = trained.t0 - 0.5 * unit_interval; t0 <= trained.t0 + 0.5 * unit_interval + 1e-15; t0 += 5e-12)
            bathtub.push_back({t0, log10_rate_at(parameters, parameters.response[full_rate][trained.ctle_code], full_rate, t0, trained, false)});
        write_bathtub(setup.folder + "/bathtub_7db.csv", bathtub);
    }

    // wake with kept codes, mismatch sample
    WakeRun full = wake_on_model(parameters, full_rate, 2);
    WakeRun slow = wake_on_model(parameters, half_rate, 3);
    figure("wake_words_full", full.words < 0 ? 1e6 : full.words);
    figure("wake_words_half", slow.words < 0 ? 1e6 : slow.words);
    figure("wake_trained_full", full.training.trained);
    figure("wake_trained_half", slow.training.trained);

    // error-rate estimate on the 9 dB channel, mismatch sample
    ErrorRate estimate = error_rate_9db(parameters, 4);
    figure("ber_exponent_9db", estimate.exponent);
    figure("ber_ctle_code", estimate.training.ctle_code);
    figure("ber_trained", estimate.training.trained);
    figure("noise_mv", estimate.noise * 1e3);
    figure("jitter_ps", estimate.jitter * 1e12);
    figure("symbols_simulated", estimate.symbols);
    figure("ber_positions", estimate.positions);
    write_bathtub(setup.folder + "/bathtub_9db.csv", estimate.bathtub);

    int incomplete = !d.slicer.complete + !phases.complete + !wake.complete;
    figure("model_sources_incomplete", incomplete);
    if (incomplete) {
        std::cerr << "rxbench blocks: " << incomplete << " parameter groups of " << file_name
                  << " have no block bench yet (see its source lines)\n";
        return 1;
    }
    return 0;
}

int logic_bench() {
    const std::string path = "tests/cases/model_tt.params";
    ModelParameters parameters = ModelParameters::read(path);
    auto results = run_logic_bench(parameters);
    int failures = 0, flagged = 0, cannot = 0;
    for (const auto& result : results) {
        std::printf("case %s: %s\n", result.name.c_str(), result.failures() ? "MISS" : "pass");
        for (const auto& [what, passed] : result.checks) std::printf("    %s  %s\n", passed ? "pass" : "MISS", what.c_str());
        failures += result.failures();
        cannot += result.cannot_succeed;
        flagged += result.cannot_succeed && result.flagged;
    }
    figure("failures", failures);
    figure("cases", static_cast<double>(results.size()));
    figure("calibration_failure_flagged", cannot > 0 && flagged == cannot);
    return 0;
}

// Block runs of the lane's corner at full rate and training on the nominal
// model (DR-28), which needs no half-rate or wake values
struct LaneTraining {
    Derived d;
    TrainingResult trained;
};

LaneTraining train_for_lane(const Setup& setup) {
    LaneTraining run{derive(setup, false, true), {}};
    WakeValues no_wake;
    no_wake.source = "not used: the lane trains at full rate only";
    ModelParameters parameters =
        model_parameters(setup, run.d.runs, run.d.slicer, full_rate_phase_values(setup, run.d.clocks), no_wake);
    clock_the_loads(setup, run.d, parameters);
    run.trained = train_on_model(parameters, {full_rate, false, false, 1});

    LaneSettings& lane = run.d.lane;
    lane.ctle_code = run.trained.ctle_code;
    for (int k = 0; k < lane_slicers; ++k) {
        lane.codes[k] = run.trained.thresholds[k];
        lane.thresholds[k] = parameters.theta_nominal[run.trained.thresholds[k]];
    }
    lane.launch_offset = run.trained.launch_offset;
    lane.model_eyes = run.trained.eyes;

    figure("model_trained", run.trained.trained);
    figure("model_cal_failed", run.trained.cal_failed);
    figure("model_cause", run.trained.cause);
    figure("model_ctle_code", run.trained.ctle_code);
    figure("model_margin_codes", run.trained.margin);
    figure("model_eye_height_min_mv", *std::min_element(run.trained.eyes.begin(), run.trained.eyes.end()) * 1e3);
    figure("model_launch_offset_ps", run.trained.launch_offset * 1e12);
    return run;
}

int lane() {
    Setup setup = Setup::from_environment();
    LaneTraining run = train_for_lane(setup);

    // Without trained codes there is nothing to run the lane at. The training
    // figures above carry the miss, and the lane's own rows stay unmeasured.
    if (!run.trained.trained) {
        std::cerr << "rxbench lane: training on the model failed (cause " << run.trained.cause << "), so the lane deck is not run\n";
        return 0;
    }
    Derived& d = run.d;

    LaneResult result = run_lane(setup, d.lane);
    figure("symbol_errors", result.comparison.errors);
    figure("symbols_compared", result.comparison.compared);
    figure("latency_symbols", result.latency);
    figure("eye_height_lower_mv", result.eyes[0] * 1e3);
    figure("eye_height_middle_mv", result.eyes[1] * 1e3);
    figure("eye_height_upper_mv", result.eyes[2] * 1e3);
    figure("eye_height_min_mv", std::min({result.eyes[0], result.eyes[1], result.eyes[2]}) * 1e3);

    // slicers
    const char* slicers[3] = {"lower", "middle", "upper"};
    for (int phase = 0; phase < 4; ++phase)
        for (int s = 0; s < 3; ++s) {
            std::string name = "phase" + std::to_string(phase) + "_" + slicers[s];
            int k = slicer_index(phase, s);
            figure("code_" + name, d.lane.codes[k]);
            figure("threshold_" + name + "_mv", d.lane.thresholds[k] * 1e3);
            figure("margin_above_" + name + "_mv", result.margins[k].above * 1e3);
            figure("margin_below_" + name + "_mv", result.margins[k].below * 1e3);
        }
    figure("threshold_margin_min_mv", result.threshold_margin_min * 1e3);

    // decision instant
    figure("aperture_delay_ps", d.lane.aperture_delay * 1e12);
    for (int s = 0; s < 3; ++s)
        if (result.openings[s].open) figure(std::string("eye_width_") + slicers[s] + "_ui", result.openings[s].width() / unit_interval);
    if (result.decision_offset_ui) figure("decision_offset_ui", *result.decision_offset_ui);

    // the link model's eyes, once it hands them over
    if (d.lane.model_eyes) figure("model_eye_error_pct", model_eye_error_pct(*d.lane.model_eyes, result.eyes));

    figure("sampling_offset_ps", d.lane.launch_offset * 1e12);
    figure("ctle_code", d.lane.ctle_code);
    figure("vctrl_v", d.lane.vctrl);
    figure("energy_pj_per_bit", result.energy_pj_per_bit);
    figure("symbols_simulated", result.symbols_simulated);
    figure("bits_simulated", 2 * result.symbols_simulated);
    figure("simulated_ns", result.simulated_ns);
    figure("deck_cpu_s", result.deck_cpu_s);
    figure("deck_cpu_s_per_bit", result.deck_cpu_s / (2 * result.symbols_simulated));
    return 0;
}

// ----------------------------------------------------------------------------
// Supply power by mode
// ----------------------------------------------------------------------------

int power() {
    Setup setup = Setup::from_environment();
    PowerResult result = run_power(setup);
    figure("power_full_mw", result.full.power * 1e3);
    figure("power_half_mw", result.half.power * 1e3);
    figure("power_idle_mw", result.idle.power * 1e3);
    figure("half_share_pct", 100 * result.half.power / result.full.power);
    figure("idle_share_pct", 100 * result.idle.power / result.full.power);

    // windows
    const std::pair<const char*, const ModePower*> modes[3] = {{"full", &result.full}, {"half", &result.half}, {"idle", &result.idle}};
    for (const auto& [name, mode] : modes) {
        figure(std::string(name) + "_window_from_ns", mode->from * 1e9);
        figure(std::string(name) + "_window_to_ns", mode->to * 1e9);
        figure(std::string(name) + "_trend_pct", 100 * mode->trend);
    }

    figure("vctrl_full_v", result.vctrl_full);
    figure("vctrl_half_v", result.vctrl_half);
    figure("vctrl_full_drift_mv", result.drift_full * 1e3);
    figure("vctrl_half_drift_mv", result.drift_half * 1e3);
    figure("simulated_full_ns", result.simulated_full_ns);
    figure("simulated_half_ns", result.simulated_half_ns);
    figure("deck_cpu_s", result.deck_cpu_s);
    return 0;
}

// ----------------------------------------------------------------------------
// DLL lock
// ----------------------------------------------------------------------------

int rate_of(const Setup& setup) { return rate_for(setup.parameter("fref_mhz") * 1e6); }

int dll() {
    Setup setup = Setup::from_environment();
    double fref = setup.parameter("fref_mhz") * 1e6, duty = setup.parameter("duty_pct") / 100;
    int rate = rate_of(setup);
    double period = 1 / fref;

    // The loop-gain rows read the 50% runs alone, so the other duties skip the
    // pump deck, and at full rate they take a coarse search for the loop's start.
    // A half-rate loop started 2 mV away passed its settle test at another
    // pause with the path offset up to 4 ps apart, so the half band keeps the
    // fine search.
    bool loop_gain_read = std::abs(duty - 0.5) < 1e-6;
    bool coarse = rate == 1 && !loop_gain_read;
    LineDelay settled = settle_vctrl(setup, period, rate, coarse);

    const int cycles = rate ? most_cycles_full : most_cycles_half, least = rate ? least_cycles_full : least_cycles_half, measured = 10;
    DllRun run = run_dll(setup, period, duty, rate, settled.vctrl, cycles, measured, least);
    figure("duty_error_pct", run.errors.duty_error_pct);
    figure("phase_error_deg", run.errors.phase_error_deg);
    figure("path_offset_ps", run.path_offset * 1e12);
    figure("path_offset_shift_ps", run.path_offset_shift * 1e12);
    figure("path_offset_pct", 100 * run.path_offset / period);
    for (int k = 0; k < 4; ++k) figure("phase_delay_" + std::to_string(90 * k) + "_ps", run.phase_delay[k] * 1e12);
    figure("rate", rate);
    figure("vctrl_settled_v", settled.vctrl);
    figure("line_delay_settled_ps", settled.delay * 1e12);
    figure("line_delay_last_change_ps", settled.change * 1e12);
    figure("search_runs", settled.runs);
    figure("delay_slope_ns_per_v", settled.slope * 1e9);
    if (loop_gain_read) {
        double pump = pump_gain(setup, period, rate, run.vctrl_end);
        LoopResponse response = loop_response(pump, settled.slope);
        figure("pump_gain_mv_per_ps", pump * 1e-9);
        figure("loop_gain", response.loop_gain);
        figure("time_constant_cycles", response.time_constant);
    }
    figure("vctrl_end_v", run.vctrl_end);
    figure("vctrl_drift_mv", run.vctrl_drift * 1e3);
    figure("vctrl_shift_mv", run.vctrl_shift * 1e3);
    figure("loop_settled", loop_settled(run));
    figure("cycles_run", run.cycles_run);
    figure("cycles_measured", run.errors.cycles);
    return 0;
}

// ----------------------------------------------------------------------------
// DLL restart, relock, slip and recovery
// ----------------------------------------------------------------------------

// The sequence decks run at the two nominal references only, so another
// reference is refused rather than simulated at the band's nominal period.
int nominal_rate_of(const Setup& setup) {
    double fref = setup.parameter("fref_mhz");
    if (fref != 250 && fref != 500) throw std::runtime_error("the sequence benches take fref_mhz 250 or 500");
    return fref == 500 ? 1 : 0;
}

void print_relock(const std::string& prefix, const Relock& relock) {
    figure(prefix + "locked", relock.lock.locked);
    if (relock.lock.locked) figure(prefix + "relock_cycles", relock.lock.cycles);
    figure(prefix + "lock_periods", relock.final_periods);
    figure(prefix + "flag_cycles", relock.flag_cycles);
    figure(prefix + "harmonic_cycles", relock.harmonic_cycles);
    figure(prefix + "cycles_run", relock.cycles_run);
}

// A run that ends unlocked prints what it has and fails the bench.
int dll_wake() {
    Setup setup = Setup::from_environment();
    int rate = nominal_rate_of(setup);
    double period = rate ? full_period : 2 * full_period;
    // the relock row runs at 50%; the harmonic-lock detector's rows at the duty extremes
    double duty = setup.parameter_or("duty_pct", 50) / 100;
    if (!(duty >= 0.3 && duty <= 0.7)) throw std::runtime_error("dll_wake takes duty_pct from 30 to 70");
    Relock relock = relock_from_preset(setup, period, duty, rate, release_phase, rate ? relock_run_cycles : relock_run_cycles_half,
                                       rate ? "dll_wake_full" : "dll_wake_half");
    print_relock("", relock);
    figure("lock_bound_ps", relock.bound * 1e12);
    if (!relock.lock.locked) throw std::runtime_error("no lock within " + std::to_string(relock.cycles_run) + " cycles");
    return 0;
}

int dll_cases(const std::string& group) {
    Setup setup = Setup::from_environment();
    if (group == "restart") {
        // the running line at 1.5 periods, or the band's long end where shorter
        // (ff 125 C: 2.80 ns of 3)
        auto cases = restart_cases(setup, 1.5, relock_run_cycles);
        figure("running_start_periods", cases.running_periods);
        print_relock("running_", cases.running);
        print_relock("rate_change_", cases.rate_change);
        figure("rate_change_share_plate_min_v", cases.rate_change_share_plate_min);
        figure("no_restart_tripped", cases.no_restart.tripped);
        figure("no_restart_t_slip_ns", cases.no_restart.t_slip * 1e9);
        figure("no_restart_parked_vctrl_v", cases.no_restart.vctrl);
        figure("no_restart_margin_mv", cases.no_restart.margin * 1e3);
    } else if (group == "rearm") {
        Rearm rearm = rearm_slip(setup, 1.5);
        figure("running_periods", rearm.running_periods);
        figure("tripped", rearm.trip.tripped);
        figure("t_slip_ns", rearm.trip.t_slip * 1e9);
        figure("parked_vctrl_v", rearm.trip.vctrl);
        figure("margin_mv", rearm.trip.margin * 1e3);
        figure("harmonic_margin_mv", rearm.harmonic_margin * 1e3);
        // the flag is either detector's, so it holds on the deeper of the two
        figure("trip_margin_mv", std::max(rearm.trip.margin, rearm.harmonic_margin) * 1e3);
        figure("final_periods", rearm.final_periods);
        figure("cycles_run", rearm.cycles_run);
    } else if (group == "recovery") {
        auto cases = recovery_cases(setup, nominal_rate_of(setup));
        for (int k = 0; k < 2; ++k) {
            const Recovery& result = cases[k];
            std::string name = k == 0 ? "dropped_" : "added_";
            figure(name + "passed", result.passed());
            figure(name + "recovered", result.point.recovered);
            if (result.point.recovered) figure(name + "recovery_cycles", result.point.cycles);
            figure(name + "excursion_periods", result.point.excursion);
            figure(name + "tripped", result.trip.tripped);
            if (result.trip.tripped) figure(name + "t_slip_ns", result.trip.t_slip * 1e9);
            if (result.restarted) {
                figure(name + "restart_locked", result.restart.lock.locked);
                if (result.restart.lock.locked) figure(name + "restart_relock_cycles", result.restart.lock.cycles);
            }
            figure(name + "before_periods", result.before_periods);
            figure(name + "final_periods", result.final_periods);
            figure(name + "cycles_run", result.cycles_run);
        }
    } else if (group == "phases" || group == "race") {
        // The line gate's latch closes at the reference's rising edge, so
        // the releases within an eighth of a period of it race the latch.
        // The robustness sweep runs the other six.
        const int steps = 8;
        std::vector<int> phases = {0, steps - 1};
        if (group == "phases") {
            phases.clear();
            for (int k = 1; k < steps - 1; ++k) phases.push_back(k);
        }
        int rate = nominal_rate_of(setup);
        double period = rate ? full_period : 2 * full_period;
        auto sweep = release_sweep(setup, period, 0.7, rate, phases, steps, rate ? relock_run_cycles : relock_run_cycles_half);
        int locked = 0, worst = 0;
        double lowest = 1e9, highest = 0;
        for (std::size_t k = 0; k < sweep.size(); ++k) {
            print_relock("phase" + std::to_string(phases[k]) + "_", sweep[k]);
            locked += sweep[k].lock.locked;
            if (sweep[k].lock.locked) worst = std::max(worst, sweep[k].lock.cycles);
            lowest = std::min(lowest, sweep[k].final_periods);
            highest = std::max(highest, sweep[k].final_periods);
        }
        figure("phases_locked", locked);
        figure("worst_relock_cycles", worst);
        figure("lowest_lock_periods", lowest);
        figure("highest_lock_periods", highest);
    } else {
        throw std::runtime_error("dll_cases takes restart, rearm, recovery, phases or race");
    }
    return 0;
}

int channel_check(const std::string& folder) {
    Setup setup;
    char* here = realpath(".", nullptr);
    if (!here) throw std::runtime_error("cannot resolve the working folder");
    setup.root = here;
    free(here);
    char* out = realpath(folder.c_str(), nullptr);
    if (!out) throw std::runtime_error("no folder " + folder);
    setup.folder = out;
    free(out);
    setup.vdd = 1.8;
    for (const auto& [name, loss_name] : {std::pair<std::string, std::string>{"channel_7db", "loss_7db"}, {"channel_9db", "loss_9db"}}) {
        // one deck: S21 on a 50 MHz grid, then the transient pulse through the same ports
        const double df = 50e6, width = unit_interval, start = 1e-9, edge = tx_edge;
        std::string body = ".include \"" + setup.path("channel/channel.sp") + "\"\n"
                           "vsp sp 0 dc 0 ac 0.5 pwl(0 0 " + number(start) + " 0 " + number(start + edge) + " 0.5 " +
                           number(start + width) + " 0.5 " + number(start + width + edge) + " 0)\n"
                           "vsn sn 0 dc 0 ac 0.5 180 pwl(0 0 " + number(start) + " 0 " + number(start + edge) + " -0.5 " +
                           number(start + width) + " -0.5 " + number(start + width + edge) + " 0)\n"
                           "rsp sp inp 50\nrsn sn inn 50\n"
                           "xch inp inn outp outn " + name + "\n"
                           "rlp outp 0 50\nrln outn 0 50\n"
                           ".control\n"
                           "ac lin 600 " + number(df) + " " + number(600 * df) + "\n"
                           "let sdd = 2 * (v(outp) - v(outn))\n"
                           "let sre = real(sdd)\nlet sim = imag(sdd)\n"
                           "set wr_singlescale\nset wr_vecnames\nset numdgt=10\n"
                           "wrdata " + name + "_ac.txt sre sim\n"
                           "meas ac loss_1ghz find vdb(sdd) at=1e9\n"
                           "tran 1p 18n\n"
                           "let vdiff = 2 * (v(outp) - v(outn))\n"
                           "wrdata " + name + "_tran.txt vdiff\n"
                           ".endc\n";
        std::string log = run_deck(setup, name, body);
        figure(loss_name + "_1ghz_db", -logged_value(log, "loss_1ghz"));

        auto ac = Table::read(folder + "/" + name + "_ac.txt");
        Response response = response_from_columns(ac["sre"].time, ac["sre"].value, ac["sim"].value);
        auto tran = Table::read(folder + "/" + name + "_tran.txt");
        Trapezoid pulse{1.0, start, width, edge};
        auto agreement = compare_pulse(tran["vdiff"], response, pulse, 0.5e-9, 18e-9, 2e-12);
        figure(loss_name + "_pulse_peak_mv", agreement.peak_transient * 1e3);
        figure(loss_name + "_pulse_peak_fft_mv", agreement.peak_spectral * 1e3);
        figure(loss_name + "_pulse_error_pct", agreement.worst_difference * 100);

        std::ofstream csv(folder + "/" + name + "_loss.csv");
        csv << "frequency_hz,sdd21_db\n";
        for (std::size_t k = 0; k < ac["sre"].time.size(); ++k) {
            double re = ac["sre"].value[k], im = ac["sim"].value[k];
            csv << ac["sre"].time[k] << "," << 10 * std::log10(re * re + im * im) << "\n";
        }
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::string usage = "usage: rxbench blocks | lane | power | dll | dll_wake | dll_cases restart|rearm|recovery|phases|race | logic | channel FOLDER | machine_jobs";
    if (argc < 2) {
        std::cerr << usage << "\n";
        return 2;
    }
    std::string command = argv[1];
    try {
        // the token count alone, for scripts that share the tokens
        if (command == "machine_jobs") {
            std::printf("%d\n", machine_jobs());
            return 0;
        }
        int status = 2;
        if (command == "blocks") status = blocks();
        else if (command == "lane") status = lane();
        else if (command == "power") status = power();
        else if (command == "dll") status = dll();
        else if (command == "dll_wake") status = dll_wake();
        else if (command == "dll_cases" && argc == 3) status = dll_cases(argv[2]);
        else if (command == "logic") status = logic_bench();
        else if (command == "channel" && argc == 3) status = channel_check(argv[2]);
        else {
            std::cerr << usage << "\n";
            return 2;
        }
        figure("cpu_minutes", cpu_minutes());
        return status;
    } catch (const std::exception& error) {
        std::cerr << "rxbench " << command << ": " << error.what() << "\n";
        return 1;
    }
}
