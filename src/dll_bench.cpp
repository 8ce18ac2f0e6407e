// ============================================================================
// dll_bench.cpp    open-loop line delay and closed-loop DLL runs
// ============================================================================
#include "dll_bench.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace rx {

namespace {

constexpr double print_step = 20e-12;      // also the largest internal step
constexpr double line_step_half = 10e-12;  // open-loop decks, half-rate band
constexpr double line_step_full = 20e-12;  // open-loop decks, full-rate band
constexpr double agreement = 1e-12;        // two successive edges
constexpr int first_edge = 4;              // earlier edges fill the line and the bias
constexpr int max_edges = 9;               // count limit of the search

}  // namespace

// ----------------------------------------------------------------------------
// Settled delay and phase averages
// ----------------------------------------------------------------------------

SettledDelay settled_delay(const std::vector<double>& in, const std::vector<double>& out, double tolerance, int first_edge,
                           int max_edges) {
    if (tolerance <= 0 || first_edge < 1 || max_edges <= first_edge)
        throw std::invalid_argument("settled_delay: tolerance or edge counts out of range");
    std::size_t count = std::min({in.size(), out.size(), static_cast<std::size_t>(max_edges)});
    if (count <= static_cast<std::size_t>(first_edge)) throw std::runtime_error("settled_delay: too few edge pairs");
    double last = 0;
    for (std::size_t n = 0; n < count; ++n) {
        double delay = out[n] - in[n];
        if (delay <= 0) throw std::runtime_error("settled_delay: output edge " + std::to_string(n) + " ahead of its input edge");
        if (n >= static_cast<std::size_t>(first_edge) && std::abs(delay - last) < tolerance) return {delay, delay - last, static_cast<int>(n)};
        last = delay;
    }
    throw std::runtime_error("settled_delay: no two successive edges within " + number(tolerance * 1e12) + " ps in " +
                             std::to_string(count) + " edges");
}

double mean_phase(const std::vector<double>& delays, double period) {
    if (delays.empty() || period <= 0) throw std::invalid_argument("mean_phase: no delays or no period");
    double c = 0, s = 0;
    for (double d : delays) {
        double angle = 2 * M_PI * d / period;
        c += std::cos(angle);
        s += std::sin(angle);
    }
    double angle = std::atan2(s, c);
    if (angle < 0) angle += 2 * M_PI;
    return angle / (2 * M_PI) * period;
}

// ----------------------------------------------------------------------------
// Open-loop line delay
// ----------------------------------------------------------------------------

namespace {

struct Point {
    double vctrl;
    SettledDelay settled;
    bool accepted;           // settled within the count limit
};

// One deck runs the values in turn, each from its own operating point. On
// the 20 ps step single edges at the slow end of the half band scattered by
// up to 10 ps, so no two ever agreed within 1 ps. The half-band decks use
// 10 ps and the full band keeps 20 ps; 5 ps settles every edge to 0.1 ps
// but costs too much CPU for the eighteen DLL runs of each sign-off.
std::vector<Point> line_delays(const Setup& setup, double period, int rate, const std::vector<double>& values, int deck) {
    std::string name = "vcdl_open_r" + std::to_string(rate) + "_" + std::to_string(deck);
    double stop = 0.2e-9 + (max_edges + 3) * period;
    std::string body = supply() + reference(period, 0.5, 0.2e-9, setup.vdd) + logic("en", true, setup.vdd) +
                       logic("rate", rate, setup.vdd) + logic("preset", false, setup.vdd) + logic("pfd_en", false, setup.vdd) +
                       "vvctrl vctrl 0 " + number(values.front()) + "\n"
                       "xref refclk en refa refb vdd 0 ref_buf\n"
                       "xdiv refb wclk vdd 0 ref_div\n"
                       "xline refa rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd 0 vcdl\n"
                       "xpfd tap0 tap4 pfd_en up dn upb dnb vdd 0 pfd\n"
                       "xgen tap1 tap2 tap3 tap4 g0 g90 g180 g270 vdd 0 clock_gen\n"
                       ".options klu\n.control\nsave v(tap0) v(tap4)\n";
    for (std::size_t k = 0; k < values.size(); ++k)
        body += "alter vvctrl dc = " + number(values[k]) + "\ntran " + number(rate ? line_step_full : line_step_half) + " " + number(stop) + "\n" +
                wrdata(name + "_" + std::to_string(k) + ".txt", {"v(tap0)", "v(tap4)"});
    body += ".endc\n";
    run_deck(setup, name, body);

    std::vector<Point> points;
    for (std::size_t k = 0; k < values.size(); ++k) {
        auto table = Table::read(setup.folder + "/" + name + "_" + std::to_string(k) + ".txt");
        auto in = crossings(table["v(tap0)"], threshold_of(setup), Edge::rising);
        auto out = crossings(table["v(tap4)"], threshold_of(setup), Edge::rising);
        // A point far from lock may scatter beyond the agreement on every
        // edge. Its last delay still brackets the period, but it is never
        // the one accepted.
        try {
            points.push_back({values[k], settled_delay(in, out, agreement, first_edge, max_edges), true});
        } catch (const std::runtime_error& error) {
            std::size_t count = std::min({in.size(), out.size(), static_cast<std::size_t>(max_edges)});
            if (count <= static_cast<std::size_t>(first_edge) || out[count - 1] <= in[count - 1])
                throw std::runtime_error("vctrl = " + number(values[k]) + " V: " + error.what());
            points.push_back({values[k], {out[count - 1] - in[count - 1], 0, static_cast<int>(count - 1)}, false});
        }
    }
    return points;
}

}  // namespace

LineDelay settle_vctrl(const Setup& setup, double period, int rate) {
    // The delay falls with vctrl. A grid brackets the period, widened to the
    // band ends only when the lock lies outside it, and each later deck
    // brackets the interpolated vctrl closer.
    int decks = 0;
    std::vector<Point> all = line_delays(setup, period, rate, {0.7, 0.9, 1.2}, decks++);
    auto by_vctrl = [](const Point& a, const Point& b) { return a.vctrl < b.vctrl; };
    std::sort(all.begin(), all.end(), by_vctrl);
    std::vector<double> ends;
    if (all.front().settled.delay < period) ends = {0.45, 0.55};
    if (all.back().settled.delay > period) ends = {1.5, setup.vdd};
    if (!ends.empty()) {
        auto more = line_delays(setup, period, rate, ends, decks++);
        all.insert(all.end(), more.begin(), more.end());
        std::sort(all.begin(), all.end(), by_vctrl);
    }
    if (all.front().settled.delay < period || all.back().settled.delay > period)
        throw std::runtime_error("the band does not hold the period: " + number(all.back().settled.delay * 1e9) + " to " +
                                 number(all.front().settled.delay * 1e9) + " ns");

    auto best = [&] {
        Point found{0, {}, false};
        for (const auto& p : all)
            if (p.accepted && (!found.accepted || std::abs(p.settled.delay - period) < std::abs(found.settled.delay - period))) found = p;
        return found;
    };
    auto distance = [&](const Point& p) { return p.accepted ? std::abs(p.settled.delay - period) : 1.0; };

    // Inverse quadratic interpolation through the three points nearest the
    // period follows the curvature that a chord misses at the slow corner.
    // Outside the tightest bracket it gives way to bisection.
    auto guess = [&] {
        std::sort(all.begin(), all.end(), by_vctrl);
        double slow = 0, fast = 0;
        for (std::size_t k = 0; k + 1 < all.size(); ++k)
            if (all[k].settled.delay >= period && all[k + 1].settled.delay <= period) {
                slow = all[k].vctrl;
                fast = all[k + 1].vctrl;
            }
        std::vector<Point> near = all;
        std::sort(near.begin(), near.end(), [&](const Point& a, const Point& b) {
            return std::abs(a.settled.delay - period) < std::abs(b.settled.delay - period);
        });
        double value = 0;
        for (int i = 0; i < 3; ++i) {
            double term = near[i].vctrl;
            for (int j = 0; j < 3; ++j)
                if (j != i) term *= (period - near[j].settled.delay) / (near[i].settled.delay - near[j].settled.delay);
            value += term;
        }
        if (!(value > slow && value < fast)) value = 0.5 * (slow + fast);
        return value;
    };

    for (int refine = 0; refine < 5 && distance(best()) >= agreement; ++refine) {
        double next = guess();
        bool repeated = std::any_of(all.begin(), all.end(), [&](const Point& p) { return std::abs(p.vctrl - next) < 1e-4; });
        if (repeated) break;
        auto more = line_delays(setup, period, rate, {next}, decks++);
        all.insert(all.end(), more.begin(), more.end());
    }

    // At the slow end of the half band single edges scatter by several ps on
    // the 20 ps step, so a vctrl resolved to 1 mV is taken even when its delay
    // is further from the period than the scatter-free 5 ps.
    Point found = best();
    if (!found.accepted) throw std::runtime_error("no vctrl of the search gave a settled line delay");
    double bracket = 1;
    std::sort(all.begin(), all.end(), by_vctrl);
    for (std::size_t k = 0; k + 1 < all.size(); ++k)
        if (all[k].settled.delay >= period && all[k + 1].settled.delay <= period) bracket = all[k + 1].vctrl - all[k].vctrl;
    if (std::abs(found.settled.delay - period) > 5e-12 && bracket > 1e-3)
        throw std::runtime_error("the line delay did not settle to the period: " + number(found.settled.delay * 1e12) + " ps");
    return {found.vctrl, found.settled.delay, found.settled.change, decks};
}

// ----------------------------------------------------------------------------
// Closed loop
// ----------------------------------------------------------------------------

DllRun run_dll(const Setup& setup, double period, double duty, int rate, double vctrl, int cycles, int measured) {
    if (measured < 3 || measured >= cycles) throw std::invalid_argument("run_dll: measured cycles out of range");
    std::string name = "dll_" + std::to_string(static_cast<int>(std::lround(1e-6 / period))) + "_" +
                       std::to_string(static_cast<int>(std::lround(duty * 100)));
    double first = 0.2e-9, stop = first + cycles * period;
    std::string body = supply() + bias_block() + reference(period, duty, first, setup.vdd) + release("en", first + 0.5 * period, setup.vdd) +
                       logic("rate", rate, setup.vdd) + logic("preset", false, setup.vdd) + logic("clken", true, setup.vdd) +
                       ".include \"" + setup.path("blocks/dll.sp") + "\"\n"
                       "xdll refclk en rate preset clken vbn ck0 ck90 ck180 ck270 wclk vctrl vdd 0 slip dll\n"
                       "cwclk wclk 0 20f\n" +
                       clock_loads() +
                       ".ic v(vctrl)=" + number(vctrl) + "\n" +
                       transient(print_step, stop) +
                       ".control\nsave v(refclk) v(ck0) v(ck90) v(ck180) v(ck270) v(xdll.tap0) v(xdll.tap4) v(vctrl)\nrun\n" +
                       wrdata(name + ".txt", {"v(refclk)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(xdll.tap0)",
                                              "v(xdll.tap4)", "v(vctrl)"}) +
                       ".endc\n";
    run_deck(setup, name, body);
    auto table = Table::read(setup.folder + "/" + name + ".txt");

    double from = stop - measured * period, level = threshold_of(setup);
    const std::array<const char*, 4> clocks = {"v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"};
    DllRun result;
    result.cycles_run = cycles;
    result.errors = phase_errors({table[clocks[0]], table[clocks[1]], table[clocks[2]], table[clocks[3]]}, level, from, stop);

    for (int k = 0; k < 4; ++k)
        result.phase_delay[k] = mean_phase(edge_delays(table["v(refclk)"], table[clocks[k]], level, from - period, stop - period), period);
    result.clk0_delay = result.phase_delay[0];

    // tap4 edge n against tap0 edge n + 1 (one period later) once locked
    auto in = crossings(table["v(xdll.tap0)"], level, Edge::rising, from - 2 * period, stop);
    auto out = crossings(table["v(xdll.tap4)"], level, Edge::rising, from - 2 * period, stop);
    double offset_sum = 0;
    int pairs = 0;
    for (double t : in) {
        auto next = std::upper_bound(out.begin(), out.end(), t + 0.5 * period);
        if (next == out.end() || *next - t > 1.5 * period) continue;
        offset_sum += *next - t - period;
        ++pairs;
    }
    if (pairs == 0) throw std::runtime_error("no tap0/tap4 edge pairs in the measured cycles");
    result.path_offset = offset_sum / pairs;
    result.vctrl_end = table["v(vctrl)"].at(stop);
    result.vctrl_drift = result.vctrl_end - table["v(vctrl)"].at(from);
    return result;
}

}  // namespace rx
