// ============================================================================
// measure.cpp    clock, eye, symbol and energy measurements
// ============================================================================
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace rx {

// ----------------------------------------------------------------------------
// Four-phase clocks
// ----------------------------------------------------------------------------

PhaseErrors phase_errors(const std::array<Trace, 4>& clocks, double threshold, double from, double to) {
    std::array<std::vector<double>, 4> rises, falls;
    for (int k = 0; k < 4; ++k) {
        rises[k] = crossings(clocks[k], threshold, Edge::rising, from, to);
        falls[k] = crossings(clocks[k], threshold, Edge::falling, from, to);
        if (rises[k].size() < 3) throw std::runtime_error("clock " + std::to_string(90 * k) + " has fewer than three rising edges");
    }

    PhaseErrors result;
    double period_sum = 0;
    int period_count = 0;
    for (const auto& edges : rises) {
        period_sum += edges.back() - edges.front();
        period_count += static_cast<int>(edges.size()) - 1;
    }
    result.period_s = period_sum / period_count;
    result.cycles = std::numeric_limits<int>::max();

    for (int k = 0; k < 4; ++k) {
        // duty: each whole cycle that starts on a rising edge and closes on the next
        double high_sum = 0;
        int cycles = 0;
        for (std::size_t n = 0; n + 1 < rises[k].size(); ++n) {
            auto fall = std::upper_bound(falls[k].begin(), falls[k].end(), rises[k][n]);
            if (fall == falls[k].end() || *fall > rises[k][n + 1])
                throw std::runtime_error("clock " + std::to_string(90 * k) + " misses a falling edge");
            high_sum += *fall - rises[k][n];
            ++cycles;
        }
        double duty = high_sum / cycles / result.period_s;
        result.duty_error_pct = std::max(result.duty_error_pct, std::abs(duty - 0.5) * 100.0);
        result.cycles = std::min(result.cycles, cycles);

        // spacing to the next phase
        const auto& next = rises[(k + 1) % 4];
        double spacing_sum = 0;
        int spacings = 0;
        for (double edge : rises[k]) {
            auto following = std::upper_bound(next.begin(), next.end(), edge);
            if (following == next.end()) continue;
            spacing_sum += *following - edge;
            ++spacings;
        }
        if (spacings == 0) throw std::runtime_error("clock " + std::to_string(90 * k) + " has no following phase edge");
        double degrees = spacing_sum / spacings / result.period_s * 360.0;
        result.phase_error_deg = std::max(result.phase_error_deg, std::abs(degrees - 90.0));
    }
    return result;
}

std::vector<double> edge_delays(const Trace& reference, const Trace& signal, double threshold, double from, double to) {
    auto starts = crossings(reference, threshold, Edge::rising, from, to);
    auto ends = crossings(signal, threshold, Edge::rising, from, 1e300);
    std::vector<double> delays;
    for (double start : starts) {
        auto end = std::upper_bound(ends.begin(), ends.end(), start);
        if (end != ends.end()) delays.push_back(*end - start);
    }
    if (delays.empty()) throw std::runtime_error("no edge pair found");
    return delays;
}

// ----------------------------------------------------------------------------
// Eyes
// ----------------------------------------------------------------------------

int best_shift(const std::vector<double>& samples, const std::vector<int>& symbols, int min_shift, int max_shift) {
    if (samples.empty() || symbols.empty()) throw std::invalid_argument("best_shift: empty input");
    double mean = 0;
    for (double v : samples) mean += v;
    mean /= static_cast<double>(samples.size());

    int best = min_shift;
    double best_score = -std::numeric_limits<double>::infinity();
    for (int shift = min_shift; shift <= max_shift; ++shift) {
        double score = 0;
        int used = 0;
        for (std::size_t n = 0; n < samples.size(); ++n) {
            long s = static_cast<long>(n) - shift;
            if (s < 0 || s >= static_cast<long>(symbols.size())) continue;
            score += (samples[n] - mean) * (2.0 * symbols[static_cast<std::size_t>(s)] - 3.0);
            ++used;
        }
        if (used == 0) continue;
        score /= used;
        if (score > best_score) {
            best_score = score;
            best = shift;
        }
    }
    if (!std::isfinite(best_score)) throw std::runtime_error("best_shift: no shift overlaps the symbols");
    return best;
}

std::array<double, 3> eye_heights(const std::vector<double>& samples, const std::vector<int>& symbols) {
    if (samples.size() != symbols.size()) throw std::invalid_argument("eye_heights: samples and symbols differ in count");
    std::array<double, 4> lowest, highest;
    lowest.fill(std::numeric_limits<double>::infinity());
    highest.fill(-std::numeric_limits<double>::infinity());
    for (std::size_t n = 0; n < samples.size(); ++n) {
        int s = symbols[n];
        if (s < 0 || s > 3) throw std::invalid_argument("eye_heights: symbol out of 0..3");
        lowest[s] = std::min(lowest[s], samples[n]);
        highest[s] = std::max(highest[s], samples[n]);
    }
    for (int s = 0; s < 4; ++s)
        if (!std::isfinite(lowest[s])) throw std::runtime_error("eye_heights: level " + std::to_string(s) + " never sent");
    return {lowest[1] - highest[0], lowest[2] - highest[1], lowest[3] - highest[2]};
}

// ----------------------------------------------------------------------------
// Symbols out of the demux
// ----------------------------------------------------------------------------

int find_latency(const std::vector<int>& received, const std::vector<int>& known, int max_latency) {
    if (known.empty()) throw std::invalid_argument("find_latency: empty known sequence");
    std::vector<int> fits;
    for (int latency = 0; latency <= max_latency; ++latency) {
        if (latency + known.size() > received.size()) break;
        bool all = true;
        for (std::size_t n = 0; n < known.size() && all; ++n) all = received[latency + n] == known[n];
        if (all) fits.push_back(latency);
    }
    if (fits.empty()) throw std::runtime_error("the known sequence is not in the received symbols");
    if (fits.size() > 1) throw std::runtime_error("the known sequence fits at " + std::to_string(fits.size()) + " latencies");
    return fits.front();
}

Comparison compare_symbols(const std::vector<int>& received, const std::vector<int>& sent, int latency, int first, int count) {
    if (first < 0 || count < 0 || first + count > static_cast<int>(sent.size()))
        throw std::out_of_range("compare_symbols: window outside the sent symbols");
    Comparison result;
    for (int n = first; n < first + count; ++n) {
        std::size_t k = static_cast<std::size_t>(n + latency);
        if (k >= received.size()) break;   // the run ended: what was not received is not compared
        ++result.compared;
        if (received[k] != sent[static_cast<std::size_t>(n)]) ++result.errors;
    }
    return result;
}

// ----------------------------------------------------------------------------
// Energy
// ----------------------------------------------------------------------------

double energy_per_bit(const Trace& current, double vdd, double from, double to, double bit_rate) {
    if (!(to > from)) throw std::invalid_argument("energy_per_bit: empty window");
    if (from < current.start() || to > current.stop()) throw std::out_of_range("energy_per_bit: window outside the trace");
    // trapezoids over the trace's own points, with the window's ends interpolated
    double charge = 0;
    double t_prev = from, i_prev = current.at(from);
    for (std::size_t k = 0; k < current.time.size(); ++k) {
        double t = current.time[k];
        if (t <= from) continue;
        if (t >= to) break;
        charge += 0.5 * (current.value[k] + i_prev) * (t - t_prev);
        t_prev = t;
        i_prev = current.value[k];
    }
    charge += 0.5 * (current.at(to) + i_prev) * (to - t_prev);
    double bits = (to - from) * bit_rate;
    return vdd * charge / bits;
}

}  // namespace rx
