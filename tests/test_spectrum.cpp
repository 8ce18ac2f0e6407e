// ============================================================================
// test_spectrum.cpp    pulse response against a known RC low-pass
// ============================================================================
#include <cmath>
#include <complex>

#include "../src/spectrum.hpp"
#include "check.hpp"

using namespace rx;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double tau = 100e-12;

Response rc_response(double df, int points, double scale = 1.0) {
    Response response;
    response.df = df;
    for (int k = 0; k < points; ++k) response.values.push_back(scale / std::complex<double>(1.0, 2 * pi * k * df * tau));
    return response;
}

// Exact RC response to a trapezoid with edge -> 0: charge then discharge
double rc_pulse(double t, const Trapezoid& pulse) {
    double on = pulse.start, off = pulse.start + pulse.width;
    if (t < on) return 0;
    double peak = pulse.amplitude * (1 - std::exp(-(std::min(t, off) - on) / tau));
    return t < off ? peak : peak * std::exp(-(t - off) / tau);
}

Trace sampled(const Trapezoid& pulse, double stop) {
    Trace trace;
    for (double t = 0; t <= stop; t += 1e-12) {
        trace.time.push_back(t);
        trace.value.push_back(rc_pulse(t, pulse));
    }
    return trace;
}

}  // namespace

TEST(trapezoid_spectrum_area) {
    Trapezoid pulse{0.8, 1e-9, 500e-12, 60e-12};
    EXPECT_NEAR(std::abs(pulse.spectrum(0)), 0.8 * 500e-12, 1e-20);
    EXPECT_NEAR(pulse.at(1e-9 + 30e-12), 0.4, 1e-9);
    EXPECT_NEAR(pulse.at(1.3e-9), 0.8, 1e-9);
}

TEST(rc_pulse_from_spectrum) {
    Trapezoid pulse{1.0, 2e-9, 500e-12, 1e-12};
    auto agreement = compare_pulse(sampled(pulse, 10e-9), rc_response(50e6, 2000), pulse, 1e-9, 6e-9, 5e-12);
    EXPECT_NEAR(agreement.peak_transient, 1 - std::exp(-5.0), 1e-3);
    EXPECT(agreement.worst_difference < 0.02);
    EXPECT_NEAR(agreement.peak_time_spectral, agreement.peak_time_transient, 10e-12);
}

TEST(wrong_gain_is_caught) {
    Trapezoid pulse{1.0, 2e-9, 500e-12, 1e-12};
    auto agreement = compare_pulse(sampled(pulse, 10e-9), rc_response(50e6, 2000, 2.0), pulse, 1e-9, 6e-9, 5e-12);
    EXPECT(agreement.worst_difference > 0.5);
}

TEST(wrong_grid_is_caught) {
    Trapezoid pulse{1.0, 2e-9, 500e-12, 1e-12};
    Response response = rc_response(50e6, 2000);
    response.df = 100e6;   // values belong to a 50 MHz grid
    auto agreement = compare_pulse(sampled(pulse, 10e-9), response, pulse, 1e-9, 6e-9, 5e-12);
    EXPECT(agreement.worst_difference > 0.2);
}

TEST(window_longer_than_period_fails) {
    Trapezoid pulse{1.0, 2e-9, 500e-12, 1e-12};
    EXPECT_THROWS(compare_pulse(sampled(pulse, 30e-9), rc_response(50e6, 100), pulse, 0, 25e-9, 5e-12));
}

TEST(columns_need_a_uniform_grid) {
    EXPECT_THROWS(response_from_columns({1e6, 2e6, 4e6}, {1, 1, 1}, {0, 0, 0}));
    EXPECT_THROWS(response_from_columns({1e6, 2e6}, {1, 1, 1}, {0, 0}));
    auto response = response_from_columns({1e6, 2e6, 3e6}, {1, 0.5, 0.25}, {0, 0, 0});
    EXPECT(response.values.size() == 4);
    EXPECT_NEAR(response.values[0].real(), 1, 1e-12);
    EXPECT_NEAR(response.values[3].real(), 0.25, 1e-12);
}
