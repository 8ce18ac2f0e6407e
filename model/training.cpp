// ============================================================================
// training.cpp    training, wake and error-rate runs on the model
// ============================================================================
#include "training.hpp"

#include <cmath>
#include <stdexcept>

#include "../src/pattern.hpp"

namespace rx {

namespace {

constexpr long power_up_limit = 4000;       // wclk cycles
constexpr long training_limit = 4000000;    // wclk cycles

const PulseResponse& response_of(const ModelParameters& parameters, int rate, bool nine_db, int code) {
    if (nine_db && rate != full_rate) throw std::invalid_argument("the 9 dB channel is run at full rate only");
    return nine_db ? parameters.response_9db[code] : parameters.response[rate][code];
}

}  // namespace

bool wait_status(LinkSimulation& link, int set, int clear, long limit) {
    for (long n = 0; n < limit; ++n) {
        int status = link.read(reg::status);
        if ((status & set) == set && (status & clear) == 0) return true;
        link.step(1);
    }
    return false;
}

std::array<double, 8> eye_centres(const ModelParameters& parameters, int rate, bool nine_db) {
    std::array<double, 8> t0{};
    for (int code = 0; code < 8; ++code) t0[code] = eye_centre(parameters, response_of(parameters, rate, nine_db, code), rate).t0;
    return t0;
}

double launch_offset(const ModelParameters& parameters, int rate, double t0) {
    double unit_interval = timing(rate).unit_interval;
    double offset = std::fmod(parameters.phase_delay[rate][0] + parameters.aperture - t0, unit_interval);
    return offset < 0 ? offset + unit_interval : offset;
}

// ----------------------------------------------------------------------------
// Training
// ----------------------------------------------------------------------------

TrainingResult train_on_model(const ModelParameters& parameters, const TrainingRun& run) {
    ModelSetup setup;
    setup.mismatch = run.mismatch;
    setup.nine_db = run.nine_db;
    setup.seed = run.seed;
    // power-up runs at full rate; the half-rate responses are read only for a half-rate run
    for (int rate = 0; rate < 2; ++rate)
        if (rate == full_rate || (run.rate == half_rate && !run.nine_db)) setup.t0[rate] = eye_centres(parameters, rate, run.nine_db);

    auto logic = verilated_logic();
    LinkSimulation link(parameters, *logic, setup);
    link.reset();
    if (!wait_status(link, reg::status_wake_done, reg::status_busy, power_up_limit))
        throw std::runtime_error("the logic did not finish its power-up restart");

    int rate_bit = run.rate == full_rate ? reg::control_rate : 0;
    if (run.rate != full_rate) {
        link.write(reg::control, reg::control_idle | reg::control_rate);
        link.write(reg::control, reg::control_idle);
        link.reference(run.rate);
        link.step(8);
        link.write(reg::control, 0);
        if (!wait_status(link, reg::status_wake_done, reg::status_busy, power_up_limit))
            throw std::runtime_error("the logic did not wake at the new rate");
    }

    TrainingResult result;
    long start = link.wclk_cycle();
    link.clear_counts();
    WalkPoint last;
    last.ctle_code = -1;
    link.on_wclk = [&] {
        const LogicPins& pins = link.pins();
        if (pins.ctle_code == last.ctle_code && pins.thresholds == last.thresholds && pins.null_en == last.null_en) return;
        last = {link.now(), pins.ctle_code, pins.thresholds, pins.null_en};
        result.walk.push_back(last);
    };
    link.write(reg::control, rate_bit | reg::control_train);
    link.step(4);
    bool finished = wait_status(link, 0, reg::status_busy, training_limit);
    if (!finished) throw std::runtime_error("training did not end within " + std::to_string(training_limit) + " wclk cycles");

    // the thresholds port takes the kept codes a cycle after busy clears
    link.step(4);
    link.on_wclk = nullptr;

    int status = link.read(reg::status);
    result.trained = status & reg::status_trained;
    result.cal_failed = status & reg::status_cal_failed;
    result.cause = link.read(reg::cause);
    result.ctle_code = link.read(reg::code) & 7;
    result.margin = link.read(reg::margin);
    result.thresholds = link.pins().thresholds;
    result.wclk_cycles = link.wclk_cycle() - start;
    result.symbols = link.symbols_simulated();
    result.code_t0 = setup.t0[run.rate];
    result.t0 = setup.t0[run.rate][result.ctle_code];
    result.launch_offset = launch_offset(parameters, run.rate, result.t0);
    result.eyes = lane_eyes(response_of(parameters, run.rate, run.nine_db, result.ctle_code),
                            phase_instants(parameters, run.rate, result.t0), timing(run.rate).unit_interval);
    return result;
}

// ----------------------------------------------------------------------------
// Wake
// ----------------------------------------------------------------------------

// Trained on the mismatch sample, idle for 2000 word clocks, then woken; the
// count runs from the wclk edge that takes the wake write.
WakeRun wake_on_model(const ModelParameters& parameters, int rate, std::uint64_t seed) {
    WakeRun wake;
    ModelSetup setup;
    setup.mismatch = true;
    setup.seed = seed;
    for (int r = 0; r < 2; ++r) setup.t0[r] = eye_centres(parameters, r, false);

    auto logic = verilated_logic();
    LinkSimulation link(parameters, *logic, setup);
    link.reset();
    if (!wait_status(link, reg::status_wake_done, reg::status_busy, power_up_limit))
        throw std::runtime_error("the logic did not finish its power-up restart");
    int rate_bit = rate == full_rate ? reg::control_rate : 0;
    if (rate != full_rate) {
        link.write(reg::control, reg::control_idle | reg::control_rate);
        link.write(reg::control, reg::control_idle);
        link.reference(rate);
        link.step(8);
        link.write(reg::control, 0);
        if (!wait_status(link, reg::status_wake_done, reg::status_busy, power_up_limit))
            throw std::runtime_error("the logic did not wake at the new rate");
    }
    link.write(reg::control, rate_bit | reg::control_train);
    link.step(4);
    if (!wait_status(link, 0, reg::status_busy, training_limit)) throw std::runtime_error("training did not end");
    link.step(4);
    int status = link.read(reg::status);
    wake.training.trained = status & reg::status_trained;
    wake.training.cal_failed = status & reg::status_cal_failed;
    wake.training.ctle_code = link.pins().ctle_code;
    wake.training.thresholds = link.pins().thresholds;

    link.write(reg::control, rate_bit | reg::control_idle);
    link.step(2000);
    long first = -1;
    link.on_word = [&](const WordSeen& word) {
        if (first < 0 && word.error_free) first = word.wclk_cycle;
    };
    link.write(reg::control, rate_bit);
    long woken = link.wclk_cycle();
    for (long n = 0; n < 5000 && first < 0; ++n) link.step(1);
    wake.words = first < 0 ? -1 : first - woken + 1;
    wake.wake_done = wait_status(link, reg::status_wake_done, 0, 2000);
    link.on_word = nullptr;
    return wake;
}

// ----------------------------------------------------------------------------
// Error rate
// ----------------------------------------------------------------------------

double log10_rate_at(const ModelParameters& parameters, const PulseResponse& response, int rate, double t0,
                     const TrainingResult& trained, bool mismatch) {
    auto pattern = pam4_symbols(prbs7_bits(2 * 127));
    auto instants = phase_instants(parameters, rate, t0);
    std::vector<double> slopes;
    auto samples = periodic_samples(response, instants, timing(rate).unit_interval, pattern, &slopes);

    std::vector<std::array<double, 3>> thresholds;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        int phase = static_cast<int>(k % 4);
        std::array<double, 3> theta{};
        for (int s = 0; s < 3; ++s) {
            int slicer = 3 * phase + s;
            theta[s] = (mismatch ? parameters.theta_sample[slicer] : parameters.theta_nominal)[trained.thresholds[slicer]];
        }
        thresholds.push_back(theta);
    }
    return log10_error_rate(samples, slopes, periodic_symbols(pattern), thresholds, parameters.noise_sigma[trained.ctle_code],
                            parameters.jitter_sigma);
}

ErrorRate error_rate_9db(const ModelParameters& parameters, std::uint64_t seed) {
    ErrorRate rate;
    rate.training = train_on_model(parameters, {full_rate, true, true, seed});
    const PulseResponse& response = parameters.response_9db[rate.training.ctle_code];
    rate.noise = parameters.noise_sigma[rate.training.ctle_code];
    rate.jitter = parameters.jitter_sigma;
    rate.symbols = rate.training.symbols;
    rate.positions = 4 * 127;
    if (!rate.training.trained) return rate;

    rate.exponent = -log10_rate_at(parameters, response, full_rate, rate.training.t0, rate.training, true);
    double unit_interval = timing(full_rate).unit_interval;
    for (double t0 = rate.training.t0 - 0.5 * unit_interval; t0 <= rate.training.t0 + 0.5 * unit_interval + 1e-15; t0 += 5e-12)
        rate.bathtub.push_back({t0, log10_rate_at(parameters, response, full_rate, t0, rate.training, true)});
    return rate;
}

}  // namespace rx
