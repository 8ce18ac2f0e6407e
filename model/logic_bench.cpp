// ============================================================================
// logic_bench.cpp    self-checking bench of rx_logic around the model
// ============================================================================
#include "logic_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <memory>
#include <stdexcept>

#include "../src/pattern.hpp"
#include "training.hpp"

namespace rx {

int CaseResult::failures() const {
    int count = 0;
    for (const auto& check : checks) count += !check.second;
    return count;
}

namespace {

constexpr long power_up_limit = 4000;
constexpr long training_limit = 4000000;
constexpr long wake_limit = 300;            // word clocks, the specification's wake limit
constexpr long stuck_low_cycles = 1000;     // word clocks, many loss windows of the checker

std::string describe(int ctle, const std::array<int, 12>& codes) {
    std::string text = "CTLE " + std::to_string(ctle) + ", slicers";
    for (int code : codes) text += " " + std::to_string(code);
    return text;
}

// ----------------------------------------------------------------------------
// Bench around one logic instance
// ----------------------------------------------------------------------------

class Bench {
public:
    Bench(const ModelParameters& parameters, ModelSetup setup, CaseResult& result)
        : parameters_(parameters), setup_(std::move(setup)), logic_(verilated_logic()), result_(result) {
        for (int rate = 0; rate < 2; ++rate)
            if (setup_.t0[rate] == std::array<double, 8>{}) setup_.t0[rate] = eye_centres(parameters, rate, false);
        link_ = std::make_unique<LinkSimulation>(parameters_, *logic_, setup_);
    }

    LinkSimulation& link() { return *link_; }
    int status() { return link_->read(reg::status); }

    void check(const std::string& what, bool passed) { result_.checks.push_back({what, passed}); }

    void power_up() {
        link_->reset();
        check("power-up restart ends with wake_done", wait_status(*link_, reg::status_wake_done, reg::status_busy, power_up_limit));
    }

    void change_rate(int rate) {
        int old_bit = link_->pins().rate ? reg::control_rate : 0, new_bit = rate == full_rate ? reg::control_rate : 0;
        link_->write(reg::control, reg::control_idle | old_bit);
        link_->write(reg::control, reg::control_idle | new_bit);
        check("rate pin follows the write in idle", link_->pins().rate == (rate == full_rate));
        link_->reference(rate);
        link_->step(8);
        link_->write(reg::control, new_bit);
        check("wake at the new rate ends with wake_done", wait_status(*link_, reg::status_wake_done, reg::status_busy, power_up_limit));
    }

    // CONTROL.train, then until busy clears; a callback may act at every wclk
    void train(std::function<void(long)> during = nullptr, bool check_codes = false) {
        int rate_bit = link_->pins().rate ? reg::control_rate : 0;
        long start = link_->wclk_cycle();
        if (during) link_->on_wclk = [&] { during(link_->wclk_cycle() - start); };
        link_->write(reg::control, rate_bit | reg::control_train);
        link_->step(4);
        bool ended = wait_status(*link_, 0, reg::status_busy, training_limit);
        link_->on_wclk = nullptr;
        check("training ends (busy clears)", ended);

        // codes on the pins as busy clears, and once they have settled
        auto codes = link_->pins().thresholds;
        int ctle = link_->pins().ctle_code;
        link_->step(4);
        if (check_codes)
            check("kept codes on the pins when busy clears (" + describe(ctle, codes) + ", then " +
                      describe(link_->pins().ctle_code, link_->pins().thresholds) + ")",
                  codes == link_->pins().thresholds && ctle == link_->pins().ctle_code);
        result_.flagged = result_.flagged || (status() & reg::status_cal_failed);
    }

    void expect_trained() {
        int status_bits = status();
        check("trained set", status_bits & reg::status_trained);
        check("cal_failed clear", !(status_bits & reg::status_cal_failed));
        check("CAUSE clear", link_->read(reg::cause) == 0);
        check("CODE register equals the ctle_code pin", (link_->read(reg::code) & 7) == link_->pins().ctle_code);
        check("MARGIN at least three codes", link_->read(reg::margin) >= 3);
        check("every threshold inside its eye", thresholds_inside_eyes());
    }

    void expect_flagged(int cause_bits) {
        int status_bits = status();
        check("cal_failed set", status_bits & reg::status_cal_failed);
        check("trained clear", !(status_bits & reg::status_trained));
        int cause = link_->read(reg::cause);
        check("CAUSE names the failure", cause_bits ? (cause & cause_bits) != 0 : (cause & 0x0f) != 0);
    }

    // Error-free words over a stretch of traffic, judged against what was sent
    void expect_clean_words(long cycles) {
        link_->write(reg::errors, 0);
        link_->clear_counts();
        link_->step(cycles);
        check("words error-free after training (" + std::to_string(link_->words_seen()) + " words)",
              link_->words_seen() > cycles / 2 && link_->words_in_error() == 0);
    }

    // Word clocks from the wake write to the first error-free word
    long wake(long idle_cycles, std::function<void(long)> during_idle = nullptr, std::function<void(long)> after = nullptr) {
        int rate_bit = link_->pins().rate ? reg::control_rate : 0;
        link_->write(reg::control, rate_bit | reg::control_idle);
        bool quiet = true;
        for (long n = 0; n < idle_cycles; ++n) {
            if (during_idle) during_idle(n);
            link_->step(1);
            const LogicPins& pins = link_->pins();
            quiet = quiet && !pins.analog_en && !pins.dll_en && !pins.dll_preset;
        }
        check("idle holds analog_en, dll_en and dll_preset low", quiet);

        long first = -1;
        link_->on_word = [&](const WordSeen& word) {
            if (first < 0 && word.error_free) first = word.wclk_cycle;
        };
        link_->write(reg::control, rate_bit);
        long woken = link_->wclk_cycle();
        for (long n = 0; n < 3 * wake_limit && first < 0; ++n) {
            if (after) after(n);
            link_->step(1);
        }
        link_->on_word = nullptr;
        check("wake_done rises", wait_status(*link_, reg::status_wake_done, reg::status_busy, 2000));
        return first < 0 ? -1 : first - woken + 1;
    }

    // Noise-free samples of each phase at the kept code against the phase's
    // thresholds, lower, middle and upper
    bool thresholds_inside_eyes() {
        int rate = link_->reference_rate(), code = link_->pins().ctle_code;
        const PulseResponse& response = setup_.responses ? (*setup_.responses)[code] : parameters_.response[rate][code];
        auto pattern = pam4_symbols(prbs7_bits(2 * 127));
        auto instants = phase_instants(parameters_, rate, setup_.t0[rate][code]);
        for (int p = 0; p < 4; ++p) {
            std::array<double, 4> same{instants[p], instants[p], instants[p], instants[p]};
            auto samples = periodic_samples(response, same, timing(rate).unit_interval, pattern);
            auto sent = periodic_symbols(pattern);
            std::array<double, 4> lowest, highest;
            lowest.fill(std::numeric_limits<double>::infinity());
            highest.fill(-std::numeric_limits<double>::infinity());
            for (std::size_t n = 0; n < samples.size(); ++n) {
                lowest[sent[n]] = std::min(lowest[sent[n]], samples[n]);
                highest[sent[n]] = std::max(highest[sent[n]], samples[n]);
            }
            for (int s = 0; s < 3; ++s) {
                double theta = link_->threshold(3 * p + s, link_->pins().thresholds[3 * p + s]);
                if (!(theta > highest[s] && theta < lowest[s + 1])) return false;
            }
        }
        return true;
    }

    // The generator's eight levels a clk250 cycle must run through the PRBS7
    // pattern, 16 symbols a wclk cycle at full rate
    void expect_generator() {
        auto pattern = pam4_symbols(prbs7_bits(2 * 127));
        std::vector<int> starts;
        for (int sample = 0; sample < 8; ++sample) {
            link_->step(1);
            auto levels = unpack_word(link_->pins().prbs_gen_symbols);
            int found = -1;
            for (int start = 0; start < 127 && found < 0; ++start) {
                bool all = true;
                for (int j = 0; j < 8 && all; ++j) all = gray_level(levels[j] >> 1, (levels[j] >> 1) ^ (levels[j] & 1)) == pattern[(start + j) % 127];
                if (all) found = start;
            }
            starts.push_back(found);
        }
        bool follows = starts.front() >= 0;
        for (std::size_t k = 1; k < starts.size(); ++k) follows = follows && starts[k] == (starts[k - 1] + 16) % 127;
        check("prbs_gen_symbols runs through the PRBS7 pattern in the d order", follows);
    }

private:
    const ModelParameters& parameters_;
    ModelSetup setup_;
    std::unique_ptr<Logic> logic_;
    std::unique_ptr<LinkSimulation> link_;
    CaseResult& result_;
};

CaseResult named(const std::string& name, bool cannot_succeed = false) {
    CaseResult result;
    result.name = name;
    result.cannot_succeed = cannot_succeed;
    return result;
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

CaseResult training_case(const ModelParameters& parameters, int rate) {
    CaseResult result = named(rate == full_rate ? "training_full_rate" : "training_half_rate");
    Bench bench(parameters, ModelSetup{}, result);
    bench.power_up();
    if (rate != full_rate) bench.change_rate(rate);
    bench.train(nullptr, true);
    bench.expect_trained();
    bench.check("rate pin matches the rate", bench.link().pins().rate == (rate == full_rate));
    bench.check("checker in lock", bench.status() & reg::status_lock);
    bench.expect_clean_words(400);
    bench.check("ERRORS reads zero after clean traffic", bench.link().read(reg::errors) == 0);
    if (rate == full_rate) bench.expect_generator();
    return result;
}

// Unequal offsets on all three slicers of every phase; each middle threshold
// must land within one DAC step of the slicer's own zero
CaseResult null_case(const ModelParameters& parameters) {
    CaseResult result = named("null_unequal_offsets");
    ModelSetup setup;
    const std::array<double, slicers> offsets{0.021, -0.014, 0.009, -0.006, 0.017, -0.024, 0.012, 0.003, -0.019, -0.011, 0.026, 0.007};
    setup.extra_offset = offsets;
    Bench bench(parameters, setup, result);
    bench.power_up();
    bench.train();
    bench.expect_trained();
    double step = (parameters.theta_nominal.back() - parameters.theta_nominal.front()) / (codes - 1);
    bool nulled = true;
    std::string residuals;
    for (int p = 0; p < 4; ++p) {
        int slicer = 3 * p + 1;
        double residual = bench.link().threshold(slicer, bench.link().pins().thresholds[slicer]);
        nulled = nulled && std::abs(residual) <= step;
        char text[16];
        std::snprintf(text, sizeof text, " %.1f", residual * 1e3);
        residuals += text;
    }
    bench.check("every middle threshold within one DAC step of zero (mV:" + residuals + ")", nulled);
    bench.expect_clean_words(400);
    return result;
}

// No noise, no jitter and no decision band: no code splits the decisions evenly
CaseResult noise_free_case(const ModelParameters& parameters) {
    CaseResult result = named("training_noise_free");
    ModelSetup setup;
    setup.noise = false;
    Bench bench(parameters, setup, result);
    bench.power_up();
    bench.train();
    bench.expect_trained();
    bench.expect_clean_words(400);
    return result;
}

CaseResult wake_live_case(const ModelParameters& parameters) {
    CaseResult result = named("idle_wake_live_data");
    Bench bench(parameters, ModelSetup{}, result);
    bench.power_up();
    bench.train();
    bench.expect_trained();
    auto codes = bench.link().pins().thresholds;
    int ctle = bench.link().pins().ctle_code;

    bench.link().far_end(FarEnd::random);
    long words = bench.wake(500);
    bench.check("wake reaches error-free words within 300 word clocks (" + std::to_string(words) + ")", words > 0 && words <= wake_limit);
    bench.check("codes kept through idle (" + describe(ctle, codes) + " before, " +
                describe(bench.link().pins().ctle_code, bench.link().pins().thresholds) + " after)",
                bench.link().pins().thresholds == codes && bench.link().pins().ctle_code == ctle);
    bench.check("no time-out cause after wake", (bench.link().read(reg::cause) & reg::cause_timeout) == 0);
    bench.expect_clean_words(400);
    return result;
}

CaseResult long_idle_case(const ModelParameters& parameters) {
    CaseResult result = named("long_idle_vctrl_in_window");
    Bench bench(parameters, ModelSetup{}, result);
    bench.power_up();
    bench.train();
    int slips = bench.link().read(reg::slips);
    bench.link().clear_counts();
    long words = bench.wake(3000, [&](long n) { if (n == 100) bench.link().drift_into_window(true); });
    bench.check("no restart counted as a slip in idle", bench.link().read(reg::slips) == slips);
    bench.check("one restart, the wake's own", bench.link().restarts() == 1);
    bench.check("wake reaches error-free words within 300 word clocks (" + std::to_string(words) + ")", words > 0 && words <= wake_limit);
    return result;
}

CaseResult slip_at_wake_case(const ModelParameters& parameters) {
    CaseResult result = named("slip_at_wake");
    Bench bench(parameters, ModelSetup{}, result);
    bench.power_up();
    bench.train();
    int slips = bench.link().read(reg::slips);
    // The edge is lost on the first word clock of the relock. A fixed word count
    // would fall after the lock once the relock is shorter than that count.
    bool lost = false;
    long words = bench.wake(500, nullptr, [&](long) {
        if (!lost && bench.link().pins().dll_en) bench.link().lose_edge(), lost = true;
    });
    bench.check("the edge was lost during the relock", lost);
    bench.check("SLIPS counts the restart", bench.link().read(reg::slips) == slips + 1);
    bench.check("wake with one slip reaches error-free words within 300 word clocks (" + std::to_string(words) + ")",
                words > 0 && words <= wake_limit);
    bench.expect_clean_words(400);
    return result;
}

CaseResult slip_in_training_case(const ModelParameters& parameters) {
    CaseResult result = named("slip_during_training");
    Bench bench(parameters, ModelSetup{}, result);
    bench.power_up();

    // the slip comes once the null is over and the eye search has run a while
    long null_over = -1;
    bench.train([&](long cycle) {
        if (null_over < 0 && cycle > 8 && !bench.link().pins().null_en) null_over = cycle;
        if (null_over >= 0 && cycle == null_over + 3000) bench.link().lose_edge();
    });
    bench.check("the slip came during the eye search", null_over >= 0);
    bench.check("SLIPS counts one restart", bench.link().read(reg::slips) == 1);
    bench.expect_trained();
    bench.expect_clean_words(400);
    return result;
}

CaseResult rate_outside_idle_case(const ModelParameters& parameters) {
    CaseResult result = named("rate_written_outside_idle");
    Bench bench(parameters, ModelSetup{}, result);
    bench.power_up();
    bench.train();
    bench.link().clear_counts();
    bench.link().write(reg::control, 0);
    bench.link().step(50);
    bench.check("rate pin stays at full rate", bench.link().pins().rate);
    bench.check("STATUS.rate_refused set", bench.status() & reg::status_rate_refused);
    bench.check("no DLL restart", bench.link().restarts() == 0);
    bench.expect_clean_words(400);
    return result;
}

CaseResult offset_case(const ModelParameters& parameters) {
    CaseResult result = named("slicer_offset_beyond_dac", true);
    ModelSetup setup;
    double span = std::max(std::abs(parameters.theta_nominal.front()), std::abs(parameters.theta_nominal.back()));
    setup.extra_offset[4] = span + 0.05;
    Bench bench(parameters, setup, result);
    bench.power_up();
    bench.train();
    bench.expect_flagged(reg::cause_null);
    return result;
}

CaseResult silent_case(const ModelParameters& parameters) {
    CaseResult result = named("silent_far_end", true);
    Bench bench(parameters, ModelSetup{}, result);
    bench.link().far_end(FarEnd::silent);
    bench.power_up();
    bench.train();
    bench.expect_flagged(0);
    return result;
}

// A far end that sticks at its lowest level after training gives all-zero
// words, which satisfy the PRBS7 recurrence; only the checker's zero-run rule
// keeps it from locking again with its reference seeded at zero
CaseResult stuck_low_case(const ModelParameters& parameters) {
    CaseResult result = named("far_end_stuck_low");
    Bench bench(parameters, ModelSetup{}, result);
    bench.power_up();
    bench.train();
    bench.expect_trained();
    bench.check("checker in lock", bench.status() & reg::status_lock);
    bench.link().far_end(FarEnd::stuck_low);
    bench.link().step(stuck_low_cycles);
    bench.check("checker out of lock on a far end stuck low", !(bench.status() & reg::status_lock));
    bench.check("ERRORS counts the stuck far end", bench.link().read(reg::errors) > 0);
    return result;
}

// A post-cursor as large as the main cursor closes every eye at every code
CaseResult closed_eye_case(const ModelParameters& parameters) {
    CaseResult result = named("closed_eye", true);
    ModelSetup setup;
    std::array<PulseResponse, 8> closed = parameters.response[full_rate];
    double unit_interval = timing(full_rate).unit_interval;
    for (int code = 0; code < 8; ++code)
        for (std::size_t k = 0; k < closed[code].value.size(); ++k)
            closed[code].value[k] += parameters.response[full_rate][code].at(closed[code].start + k * closed[code].step - unit_interval);
    setup.responses = closed;
    Bench bench(parameters, setup, result);
    bench.power_up();
    bench.train();
    bench.expect_flagged(0);
    return result;
}

}  // namespace

std::vector<CaseResult> run_logic_bench(const ModelParameters& parameters) {
    std::vector<CaseResult> results;
    results.push_back(training_case(parameters, full_rate));
    results.push_back(training_case(parameters, half_rate));
    results.push_back(null_case(parameters));
    results.push_back(noise_free_case(parameters));
    results.push_back(wake_live_case(parameters));
    results.push_back(long_idle_case(parameters));
    results.push_back(slip_at_wake_case(parameters));
    results.push_back(slip_in_training_case(parameters));
    results.push_back(rate_outside_idle_case(parameters));
    results.push_back(offset_case(parameters));
    results.push_back(silent_case(parameters));
    results.push_back(stuck_low_case(parameters));
    results.push_back(closed_eye_case(parameters));
    return results;
}

}  // namespace rx
