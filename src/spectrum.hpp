// ============================================================================
// spectrum.hpp    pulse response from a sampled transfer function
// ============================================================================
#pragma once

#include <complex>
#include <vector>

#include "waveform.hpp"

namespace rx {

struct Trapezoid {
    double amplitude = 1;     // V
    double start = 0;         // s, foot of the rising edge
    double width = 0;         // s, between the 50% points
    double edge = 0;          // s, 0 to 100%

    double at(double t) const;
    std::complex<double> spectrum(double f) const;
};

// A transfer function sampled at f = 0, df, 2 df, ... (one value a point)
struct Response {
    double df = 0;
    std::vector<std::complex<double>> values;
};

// y(t) = df [X(0) H(0) + 2 Re sum_k X(k df) H(k df) exp(j 2 pi k df t)]
// The result repeats every 1/df, so the window must hold the whole response.
std::vector<double> pulse_response(const Response& response, const Trapezoid& pulse, const std::vector<double>& times);

struct PulseAgreement {
    double peak_transient = 0;
    double peak_spectral = 0;
    double peak_time_transient = 0;
    double peak_time_spectral = 0;
    double worst_difference = 0;   // largest |difference| over the window, as a share of the transient peak
};

PulseAgreement compare_pulse(const Trace& transient, const Response& response, const Trapezoid& pulse,
                             double from, double to, double step);

// Table of f, real, imaginary on a uniform grid starting at df (the f = 0
// point is taken equal to the first, which suits a coupling corner far below df)
Response response_from_columns(const std::vector<double>& f, const std::vector<double>& real, const std::vector<double>& imag);

}  // namespace rx
