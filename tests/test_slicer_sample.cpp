// ============================================================================
// test_slicer_sample.cpp    mismatch sample log, header and curves
// ============================================================================
#include <cmath>
#include <iomanip>
#include <sstream>
#include <string>

#include "../src/slicer_sample.hpp"
#include "check.hpp"

using namespace rx;

namespace {

const std::vector<int> sampled{0, 32, 63};

// Slicer k: offset 2 mV * (k - 6), gain 0.9 + 0.01 k on -0.27 V + 8.57 mV per code
double known_threshold(int slicer, int code) { return 2e-3 * (slicer - 6) + (0.9 + 0.01 * slicer) * (-0.27 + 0.54 * code / 63.0); }

std::string sample_log(int skip = -1, int repeat = -1, int swap = -1) {
    std::ostringstream log;
    log << std::setprecision(12) << "Circuit: slicer_sample\nqv0 = 1.8e+00\n";
    for (int code : sampled)
        for (int slicer = 0; slicer < sample_slicers; ++slicer) {
            if (slicer == skip && code == 32) continue;
            int read = slicer == swap ? 63 - code : code;
            log << "sample_" << slicer << "_code_" << code << " = " << known_threshold(slicer, read) << "\n";
            if (slicer == repeat && code == 63) log << "sample_" << slicer << "_code_" << code << " = 0.1\n";
        }
    return log.str();
}

std::array<double, dac_codes> linear_nominal() {
    std::array<double, dac_codes> nominal{};
    for (int code = 0; code < dac_codes; ++code) nominal[code] = -0.27 + 0.54 * code / 63.0;
    return nominal;
}

}  // namespace

TEST(slicer_sample_from_log) {
    SlicerSample sample = parse_slicer_sample(sample_log(), sampled);
    EXPECT_NEAR(sample.measured[0].at(0), known_threshold(0, 0), 1e-9);
    EXPECT_NEAR(sample.measured[11].at(63), known_threshold(11, 63), 1e-9);
    EXPECT_NEAR(sample.measured[7].at(32), known_threshold(7, 32), 1e-9);
    EXPECT(sample.measured[3].size() == 3);
}

TEST(slicer_sample_rejects_a_bad_log) {
    EXPECT_THROWS(parse_slicer_sample(sample_log(4), sampled));
    EXPECT_THROWS(parse_slicer_sample(sample_log(-1, 9), sampled));
    EXPECT_THROWS(parse_slicer_sample(sample_log(-1, -1, 2), sampled));
    EXPECT_THROWS(parse_slicer_sample(sample_log() + "sample_failed = 5\n", sampled));
    EXPECT_THROWS(parse_slicer_sample("", sampled));
}

TEST(sample_curve_passes_through_measured_points) {
    auto nominal = linear_nominal();
    nominal[10] += 5e-3;
    std::map<int, double> measured{{0, -0.2}, {32, 0.01}, {63, 0.25}};
    auto curve = sample_curve(nominal, measured);
    EXPECT_NEAR(curve[0], -0.2, 1e-12);
    EXPECT_NEAR(curve[32], 0.01, 1e-12);
    EXPECT_NEAR(curve[63], 0.25, 1e-12);
    EXPECT_NEAR(curve[16], -0.095, 1e-9);
    EXPECT_NEAR(curve[48], 0.01 + 0.24 * 16 / 31.0, 1e-9);

    // a bump of the nominal curve is kept, scaled by 0.21 V / 0.2743 V
    double scale = 0.21 / (nominal[32] - nominal[0]);
    EXPECT_NEAR(curve[10] - (-0.2 + scale * (linear_nominal()[10] - nominal[0])), scale * 5e-3, 1e-9);
}

TEST(sample_curve_rejects_missing_ends_and_a_flat_nominal) {
    auto nominal = linear_nominal();
    EXPECT_THROWS(sample_curve(nominal, {{0, -0.2}, {32, 0.0}}));
    EXPECT_THROWS(sample_curve(nominal, {{32, 0.0}, {63, 0.2}}));
    nominal[63] = nominal[32];
    EXPECT_THROWS(sample_curve(nominal, {{0, -0.2}, {32, 0.0}, {63, 0.2}}));
}

TEST(mismatch_header_switches_mismatch_on) {
    std::string header = "* tt_27C_1v80\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n";
    std::string on = mismatch_header(header);
    EXPECT(on.find(".param MC_MM_SWITCH=1") != std::string::npos);
    EXPECT(on.find("MC_MM_SWITCH=0") == std::string::npos);
    EXPECT(on.find(".param MC_PR_SWITCH=0") != std::string::npos);
    EXPECT(on.find(".option seed=1") != std::string::npos);
    EXPECT_THROWS(mismatch_header("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n"));
    EXPECT_THROWS(mismatch_header("* tt\n.option seed=1\n.temp 27\n"));
}

TEST(sample_windows_keep_the_bracket) {
    const std::vector<int> order{0, 63, 32};
    for (std::size_t index = 0; index < order.size(); ++index) {
        auto windows = sample_windows(order, index);
        EXPECT(windows.size() >= 2);
        for (const auto& window : windows) {
            double bracket = 2 * window.half / std::pow(2.0, window.steps);
            EXPECT(bracket > 0.37e-3 && bracket < 0.45e-3);
        }

        // the last window spans the whole input range
        EXPECT(windows.back().centre == "0");
        EXPECT_NEAR(windows.back().half, 0.45, 1e-12);

        // tightest first
        for (std::size_t k = 1; k < windows.size(); ++k) EXPECT(windows[k].half > windows[k - 1].half);
    }
}

TEST(sample_windows_of_each_code) {
    const std::vector<int> order{0, 63, 32};

    // code 0 below zero, from -0.45 to -0.05 V
    auto low = sample_windows(order, 0);
    EXPECT(low.front().centre == "-0.25");
    EXPECT_NEAR(low.front().half, 0.2, 1e-12);

    // code 63 first on its end window's grid around minus the slicer's code-0
    // threshold, then the whole end window
    auto high = sample_windows(order, 1);
    EXPECT(high.front().centre == "(0.05 + (floor((0 - th0 - 0.1)/0.000390625 + 0.5) + 128)*0.000390625)");
    EXPECT_NEAR(high.front().half, 0.05, 1e-12);
    EXPECT(high[1].centre == "0.25");
    EXPECT_NEAR(high[1].half, 0.2, 1e-12);

    // code 32 on the line from code 0 to code 63, 32/63 of the way
    auto middle = sample_windows(order, 2);
    EXPECT(middle.front().centre == "(th0 + (th63 - th0)*0.507936508)");
    EXPECT(middle[1].centre == middle.front().centre);

    // a code between others measured later has no neighbours yet
    EXPECT_THROWS(sample_windows({0, 32, 63}, 1));
    EXPECT_THROWS(sample_windows(order, 3));
}
