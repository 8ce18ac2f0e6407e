// ============================================================================
// test_model.cpp    link-model equations and parameter file
// ============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>

#include "../model/link.hpp"
#include "../model/simulation.hpp"
#include "../src/measure.hpp"
#include "../src/pattern.hpp"
#include "check.hpp"

using namespace rx;

namespace {

// Flat-topped response of height amplitude over one UI centred on zero
PulseResponse flat_pulse(double amplitude, double unit_interval) {
    PulseResponse pulse;
    pulse.start = -2e-9;
    pulse.step = 5e-12;
    for (double t = pulse.start; t <= 6e-9; t += pulse.step) pulse.value.push_back(std::abs(t) < 0.45 * unit_interval ? amplitude : 0.0);
    return pulse;
}

ModelParameters synthetic(double amplitude) {
    ModelParameters p;
    p.corner = "tt_27C_1v80";
    for (const auto& group : source_groups()) p.sources[group] = "known-answer test";
    for (int rate = 0; rate < 2; ++rate)
        for (int code = 0; code < 8; ++code) p.response[rate][code] = flat_pulse(amplitude * (1 + code), timing(rate).unit_interval);
    for (int code = 0; code < 8; ++code) p.response_9db[code] = flat_pulse(0.5 * amplitude, 500e-12);
    for (int code = 0; code < 8; ++code) p.noise_sigma[code] = 1e-3 * (code + 1);
    p.jitter_sigma = 1.5e-12;
    for (int k = 0; k < codes; ++k) p.theta_nominal[k] = -0.2 + 0.4 * k / 63;
    for (int s = 0; s < slicers; ++s)
        for (int k = 0; k < codes; ++k) p.theta_sample[s][k] = p.theta_nominal[k] + 1e-3 * (s - 6);
    p.decision_band = 0.5e-3;
    p.aperture = 20e-12;
    p.phase_delay[full_rate] = {610e-12, 1110e-12, 1610e-12, 2115e-12};
    p.phase_delay[half_rate] = {700e-12, 1700e-12, 2700e-12, 3690e-12};
    p.relock_cycles = {180, 150};
    p.slip_time = 300e-9;
    return p;
}

std::string text_of(const ModelParameters& p) {
    std::string path = "build/test_model.params";
    p.write(path, "test_model.params");
    std::ifstream file(path);
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    std::remove(path.c_str());
    return text;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

}  // namespace

// ----------------------------------------------------------------------------
// Eyes
// ----------------------------------------------------------------------------

TEST(model_eye_without_isi_is_the_level_spacing) {
    const double a = 0.18;
    ModelParameters p = synthetic(a);
    p.phase_delay[full_rate] = {600e-12, 1100e-12, 1600e-12, 2100e-12};
    const auto& pulse = p.response[full_rate][0];
    auto eyes = lane_eyes(pulse, phase_instants(p, full_rate, 0.0), 500e-12);
    for (double eye : eyes) EXPECT_NEAR(eye, 2 * a / 3, 1e-9);

    auto centre = eye_centre(p, pulse, full_rate);
    for (double eye : centre.eyes) EXPECT_NEAR(eye, 2 * a / 3, 1e-9);
    EXPECT_NEAR(centre.centres[0], -2 * a / 3, 1e-9);
    EXPECT_NEAR(centre.centres[1], 0.0, 1e-9);
    EXPECT_NEAR(centre.centres[2], 2 * a / 3, 1e-9);
    EXPECT(std::abs(centre.t0) < 0.45 * 500e-12);
}

TEST(model_isi_closes_the_eye_by_the_post_cursor) {
    // one post-cursor of a quarter of the main cursor takes 2 * (a/4) from each eye
    const double a = 0.18, ui = 500e-12;
    PulseResponse pulse = flat_pulse(a, ui);
    for (std::size_t k = 0; k < pulse.value.size(); ++k) {
        double t = pulse.start + k * pulse.step;
        if (std::abs(t - ui) < 0.45 * ui) pulse.value[k] = 0.25 * a;
    }
    std::array<double, 4> instants{0, 0, 0, 0};
    auto pattern = pam4_symbols(prbs7_bits(2 * 127));
    auto eyes = eye_heights(periodic_samples(pulse, instants, ui, pattern), periodic_symbols(pattern));
    for (double eye : eyes) EXPECT_NEAR(eye, 2 * a / 3 - 2 * 0.25 * a, 1e-9);
}

TEST(model_periodic_eye_meets_every_phase) {
    // triangle of one UI half-width; phase 3 samples 0.2 UI late, taking 0.8 of
    // the cursor and 0.2 of the next symbol
    const double a = 0.15, ui = 500e-12;
    PulseResponse pulse;
    pulse.start = -2e-9;
    pulse.step = 5e-12;
    for (double t = pulse.start; t <= 4e-9; t += pulse.step) pulse.value.push_back(std::max(0.0, a * (1 - std::abs(t) / ui)));
    auto pattern = pam4_symbols(prbs7_bits(2 * 127));
    auto eyes = eye_heights(periodic_samples(pulse, {0, 0, 0, 0.2 * ui}, ui, pattern), periodic_symbols(pattern));
    for (double eye : eyes) EXPECT_NEAR(eye, 0.8 * a * 2 / 3 - 2 * 0.2 * a, 1e-6);
    auto early = eye_heights(periodic_samples(pulse, {-0.1 * ui, 0, 0, 0}, ui, pattern), periodic_symbols(pattern));
    for (double eye : early) EXPECT_NEAR(eye, 0.9 * a * 2 / 3 - 2 * 0.1 * a, 1e-6);
}

TEST(model_phase_spacing_error_moves_its_instant) {
    ModelParameters p = synthetic(0.1);
    auto instants = phase_instants(p, full_rate, 100e-12);
    EXPECT_NEAR(instants[0], 100e-12, 1e-15);
    EXPECT_NEAR(instants[1], 100e-12, 1e-15);
    EXPECT_NEAR(instants[3], 105e-12, 1e-15);
    auto slow = phase_instants(p, half_rate, 0.0);
    EXPECT_NEAR(slow[3], -10e-12, 1e-15);
}

TEST(model_slicer_input_is_the_superposition) {
    PulseResponse pulse = flat_pulse(0.3, 500e-12);
    for (std::size_t k = 0; k < pulse.value.size(); ++k) {
        double t = pulse.start + k * pulse.step;
        if (t > 0.3e-9 && t < 0.7e-9) pulse.value[k] = -0.05;
    }
    Taps h = taps(pulse, 0.0, 500e-12);
    std::vector<double> x{1.0, -1.0 / 3};
    EXPECT_NEAR(slicer_input(x, 0, h), 0.3, 1e-12);
    EXPECT_NEAR(slicer_input(x, 1, h), -0.1 - 0.05, 1e-12);
    EXPECT_NEAR(slicer_input(x, 2, h), 0.05 / 3, 1e-12);
}

// ----------------------------------------------------------------------------
// Decisions and d[15:0]
// ----------------------------------------------------------------------------

TEST(model_decode_gives_binary_levels) {
    EXPECT(decoded_level(0, 0, 0) == 0);
    EXPECT(decoded_level(1, 0, 0) == 1);
    EXPECT(decoded_level(1, 1, 0) == 2);
    EXPECT(decoded_level(1, 1, 1) == 3);
    EXPECT_THROWS(decoded_level(2, 0, 0));
}

TEST(model_word_puts_the_oldest_symbol_low) {
    EXPECT(pack_word({3, 0, 0, 0, 0, 0, 0, 0}) == 0x0003);
    EXPECT(pack_word({0, 0, 0, 0, 0, 0, 0, 2}) == 0x8000);
    std::array<int, 8> levels{1, 2, 3, 0, 2, 1, 0, 3};
    EXPECT(unpack_word(pack_word(levels)) == levels);
    EXPECT(pack_word({1, 2, 0, 0, 0, 0, 0, 0}) == 0x0009);
    EXPECT(pack_word({2, 1, 0, 0, 0, 0, 0, 0}) == 0x0006);
    EXPECT_THROWS(pack_word({4, 0, 0, 0, 0, 0, 0, 0}));
}

TEST(model_decision_band_draws_a_coin) {
    std::mt19937_64 coin(7);
    int ones = 0;
    for (int n = 0; n < 1000; ++n) ones += decide(0.0101, 0.0100, 1e-3, coin);
    EXPECT(ones > 400 && ones < 600);
    for (int n = 0; n < 100; ++n) EXPECT(decide(0.0120, 0.0100, 1e-3, coin) == 1);
    for (int n = 0; n < 100; ++n) EXPECT(decide(0.0080, 0.0100, 1e-3, coin) == 0);
}

// ----------------------------------------------------------------------------
// Error-rate estimate
// ----------------------------------------------------------------------------

TEST(model_error_rate_of_known_margins) {
    // level 1 with 2 sigma below and 3 sigma above, level 3 with 4 sigma below
    const double sigma = 5e-3;
    std::vector<double> samples{-0.1 / 3 - 0.01 + 2 * sigma, 0.1 + 4 * sigma};
    std::vector<int> sent{1, 3};
    std::array<double, 3> theta{-0.1 / 3 - 0.01, -0.1 / 3 - 0.01 + 5 * sigma, 0.1};
    std::vector<std::array<double, 3>> thresholds{theta, theta};
    double q2 = 0.02275013, q3 = 0.001349898, q4 = 3.167124e-5;
    double expected = std::log10((q2 + q3 + q4) / 2);
    EXPECT_NEAR(log10_error_rate(samples, {0, 0}, sent, thresholds, sigma, 1e-12), expected, 1e-4);

    // jitter on a slope of 1 mV/ps adds its own share to sigma
    double jittered = log10_error_rate(samples, {3e9 * 1.0, 0}, sent, thresholds, 4e-3, 1e-12);
    EXPECT_NEAR(jittered, std::log10((q2 + q3 + 0.5 * std::erfc(0.02 / 4e-3 / std::sqrt(2.0))) / 2), 1e-4);
}

TEST(model_error_rate_far_beyond_erfc) {
    std::vector<std::array<double, 3>> theta{{-0.1, 0.0, 0.1}};
    double exponent = log10_error_rate({0.05}, {0}, {2}, theta, 1e-3, 0);
    // 50 sigma on both sides: log10(2 Q(50))
    EXPECT_NEAR(exponent, std::log10(2.0) + (-1250 - std::log(50 * std::sqrt(2 * M_PI)) + std::log1p(-1.0 / 2500)) / std::log(10.0), 1e-3);
}

TEST(model_thresholds_in_the_wrong_order_are_caught) {
    std::vector<double> samples{0.05};
    EXPECT_THROWS(log10_error_rate(samples, {0}, {2}, {{{0.0, -0.1, 0.1}}}, 1e-3, 0));
    EXPECT_THROWS(log10_error_rate(samples, {0}, {2}, {{{-0.1, 0.1, 0.0}}}, 1e-3, 0));
    EXPECT_THROWS(log10_error_rate(samples, {0}, {2}, {{{-0.1, 0.0, 0.0}}}, 1e-3, 0));
    log10_error_rate(samples, {0}, {2}, {{{-0.1, 0.0, 0.1}}}, 1e-3, 0);
}

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

TEST(model_parameters_round_trip) {
    ModelParameters p = synthetic(0.2);
    ModelParameters q = ModelParameters::parse(text_of(p), "round trip");
    EXPECT(q.corner == "tt_27C_1v80");
    EXPECT_NEAR(q.response[half_rate][3].at(0.0), 0.8, 1e-6);
    EXPECT_NEAR(q.theta_sample[11][63], 0.2 + 5e-3, 1e-9);
    EXPECT_NEAR(q.phase_delay[half_rate][3], 3690e-12, 1e-17);
    EXPECT_NEAR(q.relock_cycles[full_rate], 150, 0);
    EXPECT_NEAR(q.noise_sigma[7], 8e-3, 1e-12);
    EXPECT(q.sources.at("wake") == "known-answer test");
}

TEST(model_parameters_missing_file_fails) { EXPECT_THROWS(ModelParameters::read("tests/cases/no_such_file.params")); }

TEST(model_parameters_garbled_fail) {
    std::string good = text_of(synthetic(0.2));
    EXPECT_THROWS(ModelParameters::parse(replaced(good, "slip.time", "slip.tim"), "garbled key"));
    EXPECT_THROWS(ModelParameters::parse(replaced(good, "3e-07", "3e-O7"), "garbled number"));
    EXPECT_THROWS(ModelParameters::parse(replaced(good, "decision.band", "# decision.band"), "missing key"));
    EXPECT_THROWS(ModelParameters::parse(replaced(good, "1.5e-12", "1.5e-12 2e-12"), "two values for one"));
    EXPECT_THROWS(ModelParameters::parse(good + "slip.time 1e-7\n", "twice"));
    EXPECT_THROWS(ModelParameters::parse(good.substr(0, good.size() / 2), "cut short"));
    EXPECT_THROWS(ModelParameters::parse("", "empty"));
}

TEST(model_parameters_committed_file_reads) {
    ModelParameters p = ModelParameters::read("tests/cases/model_tt.params");
    EXPECT(p.corner == "tt_27C_1v80");
    for (int code = 0; code < 8; ++code) EXPECT(p.response[full_rate][code].value.size() > 500);
    EXPECT(p.theta_nominal[0] < p.theta_nominal[63]);
}

// ----------------------------------------------------------------------------
// Clocked model around a scripted logic
// ----------------------------------------------------------------------------

namespace {

// Restarts the DLL as the logic must (line empty, preset, release), or skips
// the preset, then holds fixed codes and records every d[15:0] it captures
class ScriptedLogic : public Logic {
public:
    bool with_preset = true;
    std::array<int, 12> codes{};
    std::vector<std::uint16_t> captured;
    std::vector<double> capture_times;
    std::vector<bool> slips;
    const LinkSimulation* link = nullptr;

    void eval(LogicPins& pins) override {
        if (pins.wclk && !last_wclk_) {
            ++cycle_;
            slips.push_back(pins.slip);
        }
        if (pins.clk250 && !last_clk250_) {
            captured.push_back(pins.d);
            capture_times.push_back(link ? link->now() : 0.0);
        }
        last_wclk_ = pins.wclk;
        last_clk250_ = pins.clk250;
        pins.analog_en = true;
        pins.rate = true;
        pins.dll_preset = with_preset && cycle_ >= 3 && cycle_ < 5;
        pins.dll_en = cycle_ >= 5;
        pins.thresholds = codes;
        pins.ctle_code = 0;
    }

private:
    long cycle_ = 0;
    bool last_wclk_ = false, last_clk250_ = false;
};

}  // namespace

TEST(model_d_carries_decoded_levels_oldest_first) {
    const double a = 0.18;
    ModelParameters p = synthetic(a);
    ScriptedLogic logic;
    for (int phase = 0; phase < 4; ++phase) logic.codes[3 * phase] = 13, logic.codes[3 * phase + 1] = 32, logic.codes[3 * phase + 2] = 50;
    ModelSetup setup;
    setup.noise = false;
    LinkSimulation link(p, logic, setup);
    logic.link = &link;
    link.step(400);

    // after the relock every captured word continues the PRBS7 levels
    auto pattern = pam4_symbols(prbs7_bits(2 * 127));
    double locked = 4 * 8e-9 + p.relock_cycles[full_rate] * 2e-9;
    std::vector<int> levels;
    for (std::size_t k = 0; k < logic.captured.size(); ++k) {
        if (logic.capture_times[k] < locked + 20e-9) continue;
        for (int level : unpack_word(logic.captured[k])) levels.push_back(level);
    }
    EXPECT(levels.size() > 400);
    int start = -1;
    for (int s = 0; s < 127 && start < 0; ++s) {
        bool all = true;
        for (std::size_t n = 0; n < levels.size() && all; ++n) all = levels[n] == pattern[(s + n) % 127];
        if (all) start = s;
    }
    EXPECT(start >= 0);
}

TEST(model_words_before_relock_are_not_the_data) {
    ModelParameters p = synthetic(0.18);
    ScriptedLogic logic;
    for (int phase = 0; phase < 4; ++phase) logic.codes[3 * phase] = 13, logic.codes[3 * phase + 1] = 32, logic.codes[3 * phase + 2] = 50;
    ModelSetup setup;
    setup.noise = false;
    LinkSimulation link(p, logic, setup);
    link.step(40);
    auto pattern = pam4_symbols(prbs7_bits(2 * 127));
    std::vector<int> levels;
    for (auto d : logic.captured)
        for (int level : unpack_word(d)) levels.push_back(level);
    EXPECT(levels.size() > 64);
    bool in_pattern = false;
    for (int s = 0; s < 127 && !in_pattern; ++s) {
        bool all = true;
        for (std::size_t n = 0; n < 64 && all; ++n) all = levels[n] == pattern[(s + n) % 127];
        in_pattern = all;
    }
    EXPECT(!in_pattern);
}

TEST(model_release_without_preset_slips_after_t_slip) {
    ModelParameters p = synthetic(0.18);
    p.slip_time = 100e-9;
    ScriptedLogic logic;
    logic.with_preset = false;
    LinkSimulation link(p, logic, ModelSetup{});
    link.step(40);

    // released on the fifth wclk edge (32 ns), flagged at 132 ns, seen by the next edge
    int first = -1;
    for (std::size_t k = 0; k < logic.slips.size() && first < 0; ++k)
        if (logic.slips[k]) first = static_cast<int>(k);
    EXPECT(first >= 0);
    EXPECT(link.bad_releases() == 1);
    double seen = 8e-9 * first;
    EXPECT(seen >= 132e-9 - 1e-12 && seen < 140e-9);
}
