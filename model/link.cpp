// ============================================================================
// link.cpp    symbol-by-symbol equations of the link model
// ============================================================================
#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "../src/lane_bench.hpp"
#include "../src/measure.hpp"
#include "../src/pattern.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Slicer input
// ----------------------------------------------------------------------------

Taps taps(const PulseResponse& response, double instant, double unit_interval) {
    if (response.value.size() < 2 || !(response.step > 0)) throw std::invalid_argument("taps: empty pulse response");
    double end = response.start + response.step * (response.value.size() - 1);
    Taps result;
    result.first = static_cast<int>(std::ceil((response.start - instant) / unit_interval));
    for (int k = result.first; instant + k * unit_interval <= end; ++k) {
        double t = instant + k * unit_interval;
        result.value.push_back(response.at(t));
        result.slope.push_back(response.slope(t));
    }
    return result;
}

namespace {

double convolve(const std::vector<double>& fractions, long n, int first, const std::vector<double>& h) {
    double y = 0;
    for (std::size_t j = 0; j < h.size(); ++j) {
        long m = n - (first + static_cast<long>(j));
        if (m >= 0 && m < static_cast<long>(fractions.size())) y += fractions[m] * h[j];
    }
    return y;
}

}  // namespace

double slicer_input(const std::vector<double>& fractions, long n, const Taps& taps) {
    return convolve(fractions, n, taps.first, taps.value);
}

double slicer_slope(const std::vector<double>& fractions, long n, const Taps& taps) {
    return convolve(fractions, n, taps.first, taps.slope);
}

std::array<double, 4> phase_instants(const ModelParameters& parameters, int rate, double t0) {
    RateTiming clock = timing(rate);
    const auto& tau = parameters.phase_delay[rate];
    std::array<double, 4> instants{};
    for (int p = 0; p < 4; ++p) instants[p] = t0 + std::remainder(tau[p] - tau[0] - p * clock.unit_interval, clock.period);
    return instants;
}

// ----------------------------------------------------------------------------
// Decisions
// ----------------------------------------------------------------------------

int decide(double y, double theta, double band, std::mt19937_64& coin) {
    if (std::abs(y - theta) < band) return static_cast<int>(coin() >> 63);
    return y > theta ? 1 : 0;
}

int decoded_level(int lower, int middle, int upper) {
    if ((lower | middle | upper) & ~1) throw std::invalid_argument("decoded_level: decisions must be 0 or 1");
    int b1 = middle, b0 = lower ^ middle ^ upper;
    return 2 * b1 + b0;
}

std::uint16_t pack_word(const std::array<int, 8>& levels) {
    std::uint16_t d = 0;
    for (int j = 0; j < 8; ++j) {
        if (levels[j] < 0 || levels[j] > 3) throw std::invalid_argument("pack_word: level out of 0..3");
        d |= static_cast<std::uint16_t>(levels[j] << (2 * j));
    }
    return d;
}

std::array<int, 8> unpack_word(std::uint16_t d) {
    std::array<int, 8> levels{};
    for (int j = 0; j < 8; ++j) levels[j] = (d >> (2 * j)) & 3;
    return levels;
}

// ----------------------------------------------------------------------------
// Eyes
// ----------------------------------------------------------------------------

std::vector<double> sequence_samples(const PulseResponse& response, const std::array<double, 4>& instants,
                                     double unit_interval, const std::vector<int>& symbols) {
    std::vector<double> fractions;
    for (int s : symbols) fractions.push_back(level_fraction(s));
    std::array<Taps, 4> phase_taps;
    for (int p = 0; p < 4; ++p) phase_taps[p] = taps(response, instants[p], unit_interval);
    std::vector<double> samples;
    for (std::size_t n = 0; n < symbols.size(); ++n) samples.push_back(slicer_input(fractions, n, phase_taps[n % 4]));
    return samples;
}

std::vector<double> periodic_samples(const PulseResponse& response, const std::array<double, 4>& instants,
                                     double unit_interval, const std::vector<int>& pattern, std::vector<double>* slopes) {
    const long period = static_cast<long>(pattern.size());
    if (period % 4 == 0) throw std::invalid_argument("periodic_samples: the pattern must not be a multiple of four symbols");

    // repeat long enough that every tap sees the pattern, then take four
    // periods, in which every symbol meets every phase once
    std::array<Taps, 4> phase_taps;
    int reach = 0;
    for (int p = 0; p < 4; ++p) {
        phase_taps[p] = taps(response, instants[p], unit_interval);
        reach = std::max(reach, phase_taps[p].first + static_cast<int>(phase_taps[p].value.size()));
        reach = std::max(reach, -phase_taps[p].first);
    }
    long lead = (reach / (4 * period) + 1) * 4 * period;
    std::vector<double> fractions;
    for (long m = 0; m < lead + 4 * period + reach; ++m) fractions.push_back(level_fraction(pattern[m % period]));

    std::vector<double> samples;
    if (slopes) slopes->clear();
    for (long n = lead; n < lead + 4 * period; ++n) {
        samples.push_back(slicer_input(fractions, n, phase_taps[n % 4]));
        if (slopes) slopes->push_back(slicer_slope(fractions, n, phase_taps[n % 4]));
    }
    return samples;
}

std::vector<int> periodic_symbols(const std::vector<int>& pattern) {
    std::vector<int> sent;
    for (int k = 0; k < 4; ++k) sent.insert(sent.end(), pattern.begin(), pattern.end());
    return sent;
}

std::array<double, 3> lane_eyes(const PulseResponse& response, const std::array<double, 4>& instants, double unit_interval) {
    LanePattern pattern = lane_pattern(lane_run_on);
    auto samples = sequence_samples(response, instants, unit_interval, pattern.symbols);
    std::vector<double> window(samples.begin() + pattern.first_compared, samples.begin() + pattern.first_compared + pattern.compared);
    std::vector<int> sent(pattern.symbols.begin() + pattern.first_compared,
                          pattern.symbols.begin() + pattern.first_compared + pattern.compared);
    return eye_heights(window, sent);
}

EyeCentre eye_centre(const ModelParameters& parameters, const PulseResponse& response, int rate) {
    RateTiming clock = timing(rate);
    auto pattern = pam4_symbols(prbs7_bits(2 * 127));

    double peak = response.start;
    double largest = -std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < response.value.size(); ++k)
        if (response.value[k] > largest) largest = response.value[k], peak = response.start + k * response.step;

    EyeCentre best;
    double widest = -std::numeric_limits<double>::infinity();
    auto sent = periodic_symbols(pattern);
    for (double t0 = peak - 0.75 * clock.unit_interval; t0 <= peak + 0.75 * clock.unit_interval; t0 += 5e-12) {
        auto samples = periodic_samples(response, phase_instants(parameters, rate, t0), clock.unit_interval, pattern);
        auto eyes = eye_heights(samples, sent);
        double smallest = *std::min_element(eyes.begin(), eyes.end());
        if (smallest <= widest) continue;
        widest = smallest;
        best.t0 = t0;
        best.eyes = eyes;
        std::array<double, 4> lowest, highest;
        lowest.fill(std::numeric_limits<double>::infinity());
        highest.fill(-std::numeric_limits<double>::infinity());
        for (std::size_t n = 0; n < samples.size(); ++n) {
            lowest[sent[n]] = std::min(lowest[sent[n]], samples[n]);
            highest[sent[n]] = std::max(highest[sent[n]], samples[n]);
        }
        for (int b = 0; b < 3; ++b) best.centres[b] = 0.5 * (lowest[b + 1] + highest[b]);
    }
    return best;
}

// ----------------------------------------------------------------------------
// Error-rate estimate
// ----------------------------------------------------------------------------

namespace {

// ln Q(x), with the asymptotic form where erfc underflows
double log_q(double x) {
    if (x < 25) return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));
    return -0.5 * x * x - std::log(x * std::sqrt(2 * M_PI)) + std::log1p(-1 / (x * x));
}

}  // namespace

double log10_error_rate(const std::vector<double>& samples, const std::vector<double>& slopes, const std::vector<int>& sent,
                        const std::vector<std::array<double, 3>>& thresholds, double sigma_n, double sigma_j) {
    if (samples.empty() || samples.size() != slopes.size() || samples.size() != sent.size() || samples.size() != thresholds.size())
        throw std::invalid_argument("log10_error_rate: samples, slopes, symbols and thresholds differ in count");
    if (sigma_n < 0 || sigma_j < 0) throw std::invalid_argument("log10_error_rate: negative sigma");

    std::vector<double> terms;
    for (std::size_t n = 0; n < samples.size(); ++n) {
        const auto& theta = thresholds[n];
        if (!(theta[0] < theta[1] && theta[1] < theta[2]))
            throw std::invalid_argument("log10_error_rate: thresholds of sample " + std::to_string(n) + " are not in rising order");
        double sigma = std::hypot(sigma_n, slopes[n] * sigma_j);
        if (!(sigma > 0)) throw std::invalid_argument("log10_error_rate: no noise and no jitter");
        int s = sent[n];
        if (s < 0 || s > 3) throw std::invalid_argument("log10_error_rate: symbol out of 0..3");
        if (s > 0) terms.push_back(log_q((samples[n] - theta[s - 1]) / sigma));
        if (s < 3) terms.push_back(log_q((theta[s] - samples[n]) / sigma));
    }

    // per symbol: both sides add, then the mean over the symbols
    double top = *std::max_element(terms.begin(), terms.end()), sum = 0;
    for (double t : terms) sum += std::exp(t - top);
    return (top + std::log(sum / samples.size())) / std::log(10.0);
}

}  // namespace rx
