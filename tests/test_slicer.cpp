// ============================================================================
// test_slicer.cpp    slicer curve, decision band and slicer-input pulses
// ============================================================================
#include <cmath>
#include <iomanip>
#include <sstream>
#include <string>

#include "../src/front_end.hpp"
#include "../src/slicer_bench.hpp"
#include "check.hpp"

using namespace rx;

namespace {

// Regenerating latch: delay = t0 + tau ln(1 V / overdrive)
double latch_delay(double overdrive, double t0 = 150e-12, double tau = 25e-12) { return t0 + tau * std::log(1.0 / overdrive); }

// Log of a session: threshold -0.2 V + 6.5 mV per code at the measured
// codes, plus a bend of bend_mv at code 32 and above, aperture 12 ps
std::string session_log(int skip_code = -1, int repeat_code = -1, double bend_mv = 0) {
    std::ostringstream log;
    log << std::setprecision(12) << "Circuit: slicer_curve\nqv = 1.8e+00\n";
    for (int code : slicer_curve_codes()) {
        if (code == skip_code) continue;
        log << "curve_code_" << code << " = " << -0.2 + 6.5e-3 * code + (code >= 32 ? 1e-3 * bend_mv : 0.0) << "\n";
        if (code == repeat_code) log << "curve_code_" << code << " = 0.5\n";
    }
    log << "aperture_early = 1.1e-11\naperture_late = 1.3e-11\n";
    log << "band_delay_00 = " << latch_delay(2e-3) << "\nband_delay_01 = " << latch_delay(0.2e-3) << "\n";
    log << "band_delay_10 = " << latch_delay(2e-3, 150e-12, 30e-12) << "\nband_delay_11 = " << latch_delay(0.2e-3, 150e-12, 30e-12) << "\n";
    log << "band_sides_0 = 30\nband_sides_1 = 35\n";
    return log.str();
}

}  // namespace

TEST(decision_band_of_a_known_latch) {
    // delay reaches 1 ns at exp(-(1 ns - 150 ps) / 25 ps) V
    double expected = std::exp(-850e-12 / 25e-12);
    double band = decision_band(2e-3, latch_delay(2e-3), 0.2e-3, latch_delay(0.2e-3), 1e-9);
    EXPECT_NEAR(band / expected, 1.0, 1e-9);

    // a slow latch is undecided over a wider band
    double slow = decision_band(2e-3, latch_delay(2e-3, 150e-12, 50e-12), 0.2e-3, latch_delay(0.2e-3, 150e-12, 50e-12), 1e-9);
    EXPECT_NEAR(slow / std::exp(-850e-12 / 50e-12), 1.0, 1e-9);
    EXPECT(slow > 1e6 * band);
}

TEST(decision_band_rejects_swapped_inputs) {
    EXPECT_THROWS(decision_band(0.2e-3, latch_delay(0.2e-3), 2e-3, latch_delay(2e-3), 1e-9));
    EXPECT_THROWS(decision_band(2e-3, latch_delay(0.2e-3), 0.2e-3, latch_delay(2e-3), 1e-9));
    EXPECT_THROWS(decision_band(2e-3, latch_delay(2e-3), 0.0, latch_delay(0.2e-3), 1e-9));
}

TEST(slicer_curve_from_log) {
    SlicerCurve curve = parse_slicer_curve(session_log(), 1e-9);
    EXPECT_NEAR(curve.threshold[0], -0.2, 1e-12);
    EXPECT_NEAR(curve.threshold[63], -0.2 + 63 * 6.5e-3, 1e-12);
    EXPECT_NEAR(curve.threshold[32], 0.008, 1e-12);
    EXPECT_NEAR(curve.aperture, 12e-12, 1e-15);

    // the wider of the two directions (tau 30 ps against 25 ps)
    EXPECT_NEAR(curve.decision_band / std::exp(-850e-12 / 30e-12), 1.0, 1e-6);
}

TEST(slicer_curve_linear_between_measured_codes) {
    const auto& codes = slicer_curve_codes();
    EXPECT(codes.front() == 0 && codes.back() == dac_codes - 1);
    for (std::size_t index = 1; index < codes.size(); ++index) EXPECT(codes[index] > codes[index - 1]);

    // a step of -10 mV into code 32 stays between codes 31 and 32 only
    SlicerCurve curve = parse_slicer_curve(session_log(-1, -1, -10), 1e-9);
    EXPECT_NEAR(curve.threshold[31], -0.2 + 31 * 6.5e-3, 1e-12);
    EXPECT_NEAR(curve.threshold[32], -0.2 + 32 * 6.5e-3 - 0.01, 1e-12);
    EXPECT_NEAR(curve.threshold[36], -0.2 + 36 * 6.5e-3 - 0.01, 1e-12);
    EXPECT_NEAR(curve.threshold[20], -0.2 + 20 * 6.5e-3, 1e-12);
}

TEST(slicer_curve_rejects_a_bad_log) {
    EXPECT_THROWS(parse_slicer_curve(session_log(16), 1e-9));
    EXPECT_THROWS(parse_slicer_curve(session_log(-1, 40), 1e-9));
    EXPECT_THROWS(parse_slicer_curve("curve_failed = 12\n" + session_log(), 1e-9));
    EXPECT_THROWS(parse_slicer_curve("", 1e-9));

    std::string open_search = session_log();
    open_search.replace(open_search.find("aperture_late = 1.3e-11"), 23, "aperture_late = 9.0e-11");
    EXPECT_THROWS(parse_slicer_curve(open_search, 1e-9));

    // a band search that never flipped ended at its window's edge
    std::string pinned = session_log();
    pinned.replace(pinned.find("band_sides_1 = 35"), 17, "band_sides_1 = 0");
    EXPECT_THROWS(parse_slicer_curve(pinned, 1e-9));

    std::string garbled = session_log();
    garbled.replace(garbled.find("curve_code_8 = "), 15, "curve_code_8 = x");
    EXPECT_THROWS(parse_slicer_curve(garbled, 1e-9));

    // falling curve: codes swapped end for end
    std::ostringstream falling;
    for (int code : slicer_curve_codes()) falling << "curve_code_" << code << " = " << 0.2 - 6.5e-3 * code << "\n";
    falling << "aperture_early = 1.1e-11\naperture_late = 1.3e-11\n";
    falling << "band_delay_00 = 2e-10\nband_delay_01 = 3e-10\nband_delay_10 = 2e-10\nband_delay_11 = 3e-10\n";
    EXPECT_THROWS(parse_slicer_curve(falling.str(), 1e-9));
}

TEST(code_for_picks_the_nearest_threshold) {
    SlicerCurve curve = parse_slicer_curve(session_log(), 1e-9);
    EXPECT(code_for(curve, 0.0) == 31);          // +1.5 mV against -5 mV at code 30
    EXPECT(code_for(curve, 0.113) == 48);        // 112 mV
    EXPECT(code_for(curve, -0.113) == 13);       // -115.5 mV against -109 mV
    EXPECT(code_for(curve, 1.0) == 63);
    EXPECT(code_for(curve, -1.0) == 0);
}

TEST(pulse_response_of_a_known_trace) {
    // idle at 20 mV, a 100 mV triangle from the launch at 1 ns to 1.4 ns
    Trace vd;
    vd.time = {0, 1e-9, 1.2e-9, 1.4e-9, 11e-9};
    vd.value = {0.02, 0.02, 0.12, 0.02, 0.02};
    PulseResponse pulse = pulse_response(vd, 1e-9, 10e-9);
    EXPECT_NEAR(pulse.start, -0.5e-9, 1e-18);
    EXPECT_NEAR(pulse.step, 10e-12, 1e-18);
    EXPECT(pulse.value.size() >= 949 && pulse.value.size() <= 950);
    EXPECT_NEAR(pulse.at(-0.3e-9), 0.0, 1e-12);
    EXPECT_NEAR(pulse.at(0.1e-9), 0.025, 1e-9);
    EXPECT_NEAR(pulse.at(0.2e-9), 0.05, 1e-9);
    EXPECT_NEAR(pulse.at(0.3e-9), 0.025, 1e-9);

    // an earlier launch moves the peak later on the response's own time
    PulseResponse early = pulse_response(vd, 0.9e-9, 10e-9);
    EXPECT_NEAR(early.at(0.3e-9), 0.05, 1e-9);
    EXPECT_NEAR(early.at(0.2e-9), 0.025, 1e-9);

    // a falling pulse stays negative
    Trace falling = vd;
    for (double& v : falling.value) v = 0.04 - v;
    EXPECT_NEAR(pulse_response(falling, 1e-9, 10e-9).at(0.2e-9), -0.05, 1e-9);

    // a trace that ends before the stop or starts after the window
    EXPECT_THROWS(pulse_response(vd, 1e-9, 12e-9));
    Trace short_start = vd;
    short_start.time[0] = 0.8e-9;
    EXPECT_THROWS(pulse_response(short_start, 1e-9, 10e-9));
}
