// ============================================================================
// spectrum.cpp    pulse response from a sampled transfer function
// ============================================================================
#include "spectrum.hpp"

#include <cmath>
#include <stdexcept>

namespace rx {

namespace {
constexpr double pi = 3.14159265358979323846;

double sinc(double x) { return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x); }
}  // namespace

double Trapezoid::at(double t) const {
    double rise_mid = start + edge / 2, fall_mid = rise_mid + width;
    auto ramp = [&](double mid) {
        if (edge <= 0) return t >= mid ? 1.0 : 0.0;
        double x = (t - (mid - edge / 2)) / edge;
        return x <= 0 ? 0.0 : x >= 1 ? 1.0 : x;
    };
    return amplitude * (ramp(rise_mid) - ramp(fall_mid));
}

std::complex<double> Trapezoid::spectrum(double f) const {
    // rect of the width convolved with a unit-area rect of the edge
    double centre = start + edge / 2 + width / 2;
    return amplitude * width * sinc(f * width) * sinc(f * edge) * std::polar(1.0, -2 * pi * f * centre);
}

std::vector<double> pulse_response(const Response& response, const Trapezoid& pulse, const std::vector<double>& times) {
    if (response.values.size() < 2 || !(response.df > 0)) throw std::invalid_argument("pulse_response: empty response");
    std::vector<std::complex<double>> product(response.values.size());
    for (std::size_t k = 0; k < product.size(); ++k) product[k] = response.values[k] * pulse.spectrum(k * response.df);

    std::vector<double> y;
    y.reserve(times.size());
    for (double t : times) {
        double sum = product[0].real();
        for (std::size_t k = 1; k < product.size(); ++k)
            sum += 2 * (product[k] * std::polar(1.0, 2 * pi * k * response.df * t)).real();
        y.push_back(response.df * sum);
    }
    return y;
}

PulseAgreement compare_pulse(const Trace& transient, const Response& response, const Trapezoid& pulse,
                             double from, double to, double step) {
    if (!(to > from) || !(step > 0)) throw std::invalid_argument("compare_pulse: empty window");
    if (to - from > 1.0 / response.df) throw std::invalid_argument("compare_pulse: window longer than 1/df");
    std::vector<double> times;
    for (double t = from; t <= to; t += step) times.push_back(t);
    auto spectral = pulse_response(response, pulse, times);

    PulseAgreement result;
    std::vector<double> measured;
    for (double t : times) measured.push_back(transient.at(t));
    for (std::size_t n = 0; n < times.size(); ++n) {
        if (std::abs(measured[n]) > std::abs(result.peak_transient)) {
            result.peak_transient = measured[n];
            result.peak_time_transient = times[n];
        }
        if (std::abs(spectral[n]) > std::abs(result.peak_spectral)) {
            result.peak_spectral = spectral[n];
            result.peak_time_spectral = times[n];
        }
    }
    if (result.peak_transient == 0) throw std::runtime_error("compare_pulse: the transient pulse is flat");
    for (std::size_t n = 0; n < times.size(); ++n)
        result.worst_difference = std::max(result.worst_difference, std::abs(measured[n] - spectral[n]) / std::abs(result.peak_transient));
    return result;
}

Response response_from_columns(const std::vector<double>& f, const std::vector<double>& real, const std::vector<double>& imag) {
    if (f.size() < 2 || f.size() != real.size() || f.size() != imag.size())
        throw std::invalid_argument("response_from_columns: columns differ or are too short");
    double df = f[0];
    if (!(df > 0)) throw std::invalid_argument("response_from_columns: the grid must start at df > 0");
    Response response;
    response.df = df;
    response.values.push_back({real[0], imag[0]});
    for (std::size_t k = 0; k < f.size(); ++k) {
        if (std::abs(f[k] - (k + 1) * df) > 1e-6 * df) throw std::invalid_argument("response_from_columns: grid is not uniform");
        response.values.push_back({real[k], imag[k]});
    }
    return response;
}

}  // namespace rx
