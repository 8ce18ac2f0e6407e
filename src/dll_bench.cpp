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
constexpr double line_step_half = 10e-12;  // open-loop runs, half-rate band
constexpr double line_step_full = 20e-12;  // open-loop runs, full-rate band
constexpr double agreement = 1e-12;        // two successive edges
constexpr int first_edge = 4;              // earlier edges fill the line and the bias
constexpr int max_edges = 9;               // count limit of each vctrl
constexpr double start_edge = 0.2e-9;      // first reference edge
constexpr double far_point = 0.05;         // of the period, a bracketing point
constexpr int far_edge = 2;                // where a bracketing point ends

// The open-loop delay still drifts by about 10 ps over its nine edges at
// tt full rate (some 3 mV of vctrl), and the closed loop settles a few mV
// away from the open-loop lock. The search stops once its next guess lies
// within 2 mV of its best settled point, and the closed loop pulls in the rest.
constexpr double resolution = 2e-3;

// At ff, 125 C, 500 MHz the guesses of the line sized for its drawing still
// closed in by 1.5 mV a step after five refinements, so the search takes up
// to seven. A search that resolves earlier stops where it did.
constexpr int refinements = 7;

// At ff, 125 C, 500 MHz single edges near the lock scatter by +-5 ps on
// the 20 ps step, so no point there agrees to 1 ps within 2 mV of the lock:
// the search ended with 1988 ps accepted at 0.7602 V and the period between
// it and 0.7578 V. A bracket that narrow (1 mV of vctrl is about 4 ps) is
// taken, and the closed loop pulls in the rest.
constexpr double bracket_taken = 2.5e-3;

// A start for the closed loop alone needs no slope, and about 5 mV of error
// lies inside the loop's own start-up swing.
constexpr double agreement_coarse = 2e-12;
constexpr double resolution_coarse = 5e-3;
constexpr int refinements_coarse = 3;

// 1 mV of vctrl moves the line by about 4 ps at tt full rate, 0.2 % of the
// period and about 0.2 deg on each phase spacing. The static path offset
// (-5 to -7.6 ps at ss, 500 MHz) is left out, because the loop cannot remove it.
//
// vctrl at ss, 500 MHz peaks near cycle 19 and then falls slowly, so the
// means of two windows either side of the peak can agree while vctrl still
// moves. The change across the measured window is held to 1 mV as well.
//
// At ss, 500 MHz and 50% duty vctrl passed both tests at cycle 34 while the
// path offset still crept by about 0.3 ps a cycle (-12.3 ps there, -5.0 ps
// at cycle 60), so the path offset must also hold from one window to the next.
constexpr double settled_shift = 1e-3;
constexpr double settled_drift = 1e-3;
constexpr double settled_offset_shift = 0.5e-12;

// PFD error each way in the pump-gain deck, and its cycles
constexpr double pump_error = 50e-12;
constexpr int pump_first_cycle = 3;
constexpr int pump_cycles = 4;

// ngspice stalls ("Timestep too small") on two breakpoints a rounding step
// apart, as the release of en and the reference's falling edge were at
// 520 MHz and 50% duty. Releases and run ends are placed on whole picoseconds,
// which leaves the nominal references as they were.
double on_picosecond(double time) { return std::round(time * 1e12) * 1e-12; }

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

// The line in one ngspice session, so its subcircuits are expanded once.
// Every vctrl runs from its own operating point and pauses once a period
// from edge far_edge on; it ends at the first agreement, which is the edge
// a full run would give. On the 20 ps step single edges
// at the slow end of the half band scattered by up to 10 ps, so no two ever
// agreed within 1 ps. The half band uses 10 ps and the full band keeps 20 ps.
class LineSearch {
public:
    LineSearch(const Setup& setup, double period, int rate, double tolerance)
        : setup_(setup), period_(period), rate_(rate), tolerance_(tolerance), name_("vcdl_open_r" + std::to_string(rate)),
          session_(setup, name_, deck()) {}

    Point at(double vctrl);
    void finish() { session_.finish(); }
    int runs() const { return runs_; }

private:
    std::string deck() const;

    const Setup& setup_;
    double period_;
    int rate_;
    double tolerance_;
    std::string name_;
    Session session_;
    int runs_ = 0;
};

std::string LineSearch::deck() const {
    return supply() + reference(period_, 0.5, start_edge, setup_.vdd) + logic("en", true, setup_.vdd) + logic("rate", rate_, setup_.vdd) +
           logic("preset", false, setup_.vdd) + logic("pfd_en", false, setup_.vdd) +
           "vvctrl vctrl 0 0.9\n"
           "xref refclk en refa refb vdd 0 ref_buf\n"
           "xdiv refb wclk vdd 0 ref_div\n"
           + line_and_loads() +
           ".options klu\n.control\nsave v(tap0) v(tap4)\n.endc\n";
}

Point LineSearch::at(double vctrl) {
    std::string file = name_ + "_" + std::to_string(runs_++) + ".txt";
    double stop = start_edge + (max_edges + 3) * period_;
    std::string commands = "alter vvctrl dc = " + number(vctrl) + "\n";
    for (int edge = far_edge + 1;; ++edge) {
        bool last = edge >= max_edges + 3;
        commands += "delete all\n";
        if (!last) commands += "stop when time > " + number(start_edge + edge * period_) + "\n";
        commands += edge > far_edge + 1 ? std::string("resume\n")
                                        : "tran " + number(rate_ ? line_step_full : line_step_half) + " " + number(stop) + "\n";
        commands += wrdata(file, {"v(tap0)", "v(tap4)"});
        session_.step(commands);
        commands.clear();

        auto table = Table::read(setup_.folder + "/" + file);
        auto in = crossings(table["v(tap0)"], threshold_of(setup_), Edge::rising);
        auto out = crossings(table["v(tap4)"], threshold_of(setup_), Edge::rising);
        std::size_t count = std::min({in.size(), out.size(), static_cast<std::size_t>(max_edges)});

        // A point further than 5 % of the period from it only brackets the
        // period and steers the interpolation, so it ends at edge far_edge.
        // That delay lay within 0.8 % of the settled one on every grid point
        // at tt.
        double latest = count > 0 ? out[count - 1] - in[count - 1] : 0;
        if (count > static_cast<std::size_t>(far_edge) && latest > 0 && std::abs(latest - period_) > far_point * period_)
            return {vctrl, {latest, 0, static_cast<int>(count - 1)}, false};

        // A partial run that does not agree yet throws as a full one would.
        try {
            return {vctrl, settled_delay(in, out, tolerance_, first_edge, max_edges), true};
        } catch (const std::runtime_error& error) {
            if (!last && count < static_cast<std::size_t>(max_edges)) continue;
            // A point far from lock may scatter beyond the agreement on every
            // edge. Its last delay still brackets the period, but it is never
            // the one accepted.
            if (count <= static_cast<std::size_t>(first_edge) || latest <= 0)
                throw std::runtime_error("vctrl = " + number(vctrl) + " V: " + error.what());
            return {vctrl, {latest, 0, static_cast<int>(count - 1)}, false};
        }
    }
}

// The refining points lie a few mV apart, where the edge scatter of a few ps
// swamps the slope, so the chord is widened to span at least 20 mV.
double slope_across(std::vector<Point> points, double period) {
    constexpr double least_span = 20e-3;
    std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.vctrl < b.vctrl; });
    std::size_t low = points.size();
    for (std::size_t k = 0; k + 1 < points.size(); ++k)
        if (points[k].settled.delay >= period && points[k + 1].settled.delay <= period) low = k;
    if (low == points.size()) throw std::runtime_error("slope_across: no points either side of the period");
    std::size_t high = low + 1;
    while (points[high].vctrl - points[low].vctrl < least_span) {
        bool below = low > 0, above = high + 1 < points.size();
        if (!below && !above) break;
        if (below && (!above || points[high].vctrl - points[low - 1].vctrl <= points[high + 1].vctrl - points[low].vctrl)) --low;
        else ++high;
    }
    double span = points[high].vctrl - points[low].vctrl;
    if (!(span > 0)) throw std::runtime_error("slope_across: points at one vctrl");
    return (points[low].settled.delay - points[high].settled.delay) / span;
}

}  // namespace

int rate_for(double fref) {
    if (!(fref > 0) || !std::isfinite(fref)) throw std::invalid_argument("rate_for: no reference frequency");
    return fref > std::sqrt(250e6 * 500e6) ? 1 : 0;
}

LineDelay settle_vctrl(const Setup& setup, double period, int rate, bool coarse) {
    double tolerance = coarse ? agreement_coarse : agreement;
    double stop_within = coarse ? resolution_coarse : resolution;
    int most_refinements = coarse ? refinements_coarse : refinements;

    // The delay falls with vctrl. A grid brackets the period, widened to the
    // band ends only when the lock lies outside it, and each later run
    // brackets the interpolated vctrl closer.
    LineSearch line(setup, period, rate, tolerance);
    std::vector<Point> all;
    for (double value : {0.7, 0.9, 1.2}) all.push_back(line.at(value));
    auto by_vctrl = [](const Point& a, const Point& b) { return a.vctrl < b.vctrl; };
    std::sort(all.begin(), all.end(), by_vctrl);
    std::vector<double> ends;
    if (all.front().settled.delay < period) ends = {0.45, 0.55};
    if (all.back().settled.delay > period) ends = {1.5, setup.vdd};
    for (double value : ends) all.push_back(line.at(value));
    std::sort(all.begin(), all.end(), by_vctrl);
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
    // It runs on the line's frequency, which is close to linear in vctrl: on
    // the delay, the first guess after the grid fell 14 mV (full rate) and
    // 37 mV (half rate) short of the lock at tt. Outside the tightest bracket
    // it gives way to bisection.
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
                if (j != i)
                    term *= (1 / period - 1 / near[j].settled.delay) / (1 / near[i].settled.delay - 1 / near[j].settled.delay);
            value += term;
        }
        if (!(value > slow && value < fast)) value = 0.5 * (slow + fast);
        return value;
    };
    auto resolved = [&] { return best().accepted && std::abs(guess() - best().vctrl) < stop_within; };

    for (int refine = 0; refine < most_refinements && distance(best()) >= tolerance && !resolved(); ++refine) {
        double next = guess();
        bool repeated = std::any_of(all.begin(), all.end(), [&](const Point& p) { return std::abs(p.vctrl - next) < 1e-4; });
        if (repeated) break;
        all.push_back(line.at(next));
    }
    line.finish();

    // At the slow end of the half band single edges scatter by several ps on
    // the 20 ps step, so a vctrl resolved to 1 mV is taken even when its delay
    // is further from the period than the scatter-free 5 ps.
    Point found = best();
    if (!found.accepted) throw std::runtime_error("no vctrl of the search gave a settled line delay");
    double bracket = 1;
    std::sort(all.begin(), all.end(), by_vctrl);
    for (std::size_t k = 0; k + 1 < all.size(); ++k)
        if (all[k].settled.delay >= period && all[k + 1].settled.delay <= period) bracket = all[k + 1].vctrl - all[k].vctrl;
    if (std::abs(found.settled.delay - period) > 5e-12 && bracket > bracket_taken && !resolved())
        throw std::runtime_error("the line delay did not settle to the period: " + number(found.settled.delay * 1e12) + " ps");
    return {found.vctrl, found.settled.delay, found.settled.change, slope_across(all, period), line.runs()};
}

// ----------------------------------------------------------------------------
// Closed loop
// ----------------------------------------------------------------------------

Window last_periods(const Trace& trace, double stop, double period, int measured, double slack) {
    if (!(period > 0) || measured < 1 || slack < 0) throw std::invalid_argument("last_periods: period or count out of range");
    if (trace.time.size() < 2) throw std::runtime_error("last_periods: trace has fewer than two points");
    if (trace.stop() < stop - slack)
        throw std::runtime_error("last_periods: trace ends at " + number(trace.stop() * 1e9) + " ns, short of " + number(stop * 1e9) + " ns");
    Window window{stop - measured * period, std::min(stop, trace.stop())};
    if (window.from < trace.start()) throw std::runtime_error("last_periods: trace starts inside the window");
    return window;
}

double mean_over(const Trace& trace, double from, double to) {
    if (trace.time.size() < 2 || !(from < to) || from < trace.start() || to > trace.stop())
        throw std::runtime_error("mean_over: window outside the trace");
    auto value = [&](std::size_t k, double t) {
        const auto &x = trace.time, &y = trace.value;
        return y[k - 1] + (y[k] - y[k - 1]) * (t - x[k - 1]) / (x[k] - x[k - 1]);
    };
    double sum = 0;
    for (std::size_t k = 1; k < trace.time.size(); ++k) {
        double t0 = std::max(trace.time[k - 1], from), t1 = std::min(trace.time[k], to);
        if (t1 > t0) sum += 0.5 * (value(k, t0) + value(k, t1)) * (t1 - t0);
    }
    return sum / (to - from);
}

namespace {

// The window's end comes from the period and can land a rounding step past
// the run's last point (520 MHz), so it is cut to the trace.
DllRun measure_dll(const Setup& setup, const Table& table, double period, int cycles, int measured) {
    Window window = last_periods(table["v(vctrl)"], start_edge + cycles * period, period, measured, print_step);
    double from = window.from, stop = window.to, level = threshold_of(setup);
    const std::array<const char*, 4> clocks = {"v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"};
    DllRun result;
    result.cycles_run = cycles;
    result.errors = phase_errors({table[clocks[0]], table[clocks[1]], table[clocks[2]], table[clocks[3]]}, level, from, stop);

    for (int k = 0; k < 4; ++k)
        result.phase_delay[k] = mean_phase(edge_delays(table["v(refclk)"], table[clocks[k]], level, from - period, stop - period), period);
    result.clk0_delay = result.phase_delay[0];

    // tap4 edge n against tap0 edge n + 1 (one period later) once locked
    auto path_offset = [&](double first, double last) {
        auto in = crossings(table["v(xdll.tap0)"], level, Edge::rising, first, last);
        auto out = crossings(table["v(xdll.tap4)"], level, Edge::rising, first, last);
        double offset_sum = 0;
        int pairs = 0;
        for (double t : in) {
            auto next = std::upper_bound(out.begin(), out.end(), t + 0.5 * period);
            if (next == out.end() || *next - t > 1.5 * period) continue;
            offset_sum += *next - t - period;
            ++pairs;
        }
        if (pairs == 0) throw std::runtime_error("no tap0/tap4 edge pairs between " + number(first * 1e9) + " and " + number(last * 1e9) + " ns");
        return offset_sum / pairs;
    };
    double before = std::max(start_edge, from - measured * period);
    result.path_offset = path_offset(from - 2 * period, stop);
    result.path_offset_shift = result.path_offset - path_offset(before - 2 * period, from);

    const Trace& vctrl = table["v(vctrl)"];
    result.vctrl_end = vctrl.at(stop);
    result.vctrl_drift = result.vctrl_end - vctrl.at(from);
    result.vctrl_shift = mean_over(vctrl, from, stop) - mean_over(vctrl, before, from);
    return result;
}

}  // namespace

LoopResponse loop_response(double pump_gain, double slope) {
    if (!(pump_gain > 0) || !(slope > 0)) throw std::runtime_error("loop_response: pump gain or delay slope not positive");
    double gain = pump_gain * slope;
    if (!(gain < 1)) throw std::runtime_error("loop_response: loop gain of " + number(gain) + " a cycle");
    return {gain, -1 / std::log(1 - gain)};
}

double pump_gain(const Setup& setup, double period, int rate, double vctrl) {
    // One PFD and pump pair with tap 4 late, one with it early, each into its
    // own loop capacitor from vctrl; the difference of their ramps cancels the
    // pump's own offset.
    double first = start_edge + period;
    auto tap = [&](const std::string& name, double delay) {
        return "v" + name + " " + name + "_src 0 pulse(0 " + number(setup.vdd) + " " + number(first + delay) + " 40p 40p " +
               number(0.5 * period - 40e-12) + " " + number(period) + ")\nr" + name + " " + name + "_src " + name + " 500\n";
    };
    std::string body = supply() + bias_block() + logic("rate", rate, setup.vdd) + logic("clken", true, setup.vdd) +
                       release("en", on_picosecond(start_edge + 0.5 * period), setup.vdd) +
                       ".include \"" + setup.path("blocks/dll.sp") + "\"\n" + tap("late0", 0) + tap("late4", pump_error) +
                       tap("early0", 0) + tap("early4", -pump_error) +
                       "xpfdl late0 late4 en upl dnl upbl dnbl vdd 0 pfd\n"
                       "xcpl upl upbl dnl dnbl clken rate vctrll vbn vdd 0 charge_pump\n"
                       "xpfde early0 early4 en upe dne upbe dnbe vdd 0 pfd\n"
                       "xcpe upe upbe dne dnbe clken rate vctrle vbn vdd 0 charge_pump\n"
                       ".ic v(vctrll)=" + number(vctrl) + " v(vctrle)=" + number(vctrl) + "\n"
                       ".options klu\n.control\nsave v(vctrll) v(vctrle)\n.endc\n";
    std::string name = "pump_gain_r" + std::to_string(rate);
    Session session(setup, name, body);
    double stop = first + (pump_first_cycle + pump_cycles + 0.5) * period;
    session.step("tran " + number(print_step) + " " + number(on_picosecond(stop)) + "\n" + wrdata(name + ".txt", {"v(vctrll)", "v(vctrle)"}));
    session.finish();

    // between reference edges, where the pump is idle
    Table table = Table::read(setup.folder + "/" + name + ".txt");
    double from = first + (pump_first_cycle - 0.5) * period, to = from + pump_cycles * period;
    double late = table["v(vctrll)"].at(to) - table["v(vctrll)"].at(from);
    double early = table["v(vctrle)"].at(to) - table["v(vctrle)"].at(from);
    return (late - early) / (2 * pump_error * pump_cycles);
}

bool loop_settled(const DllRun& run) {
    return std::abs(run.vctrl_shift) <= settled_shift && std::abs(run.vctrl_drift) <= settled_drift &&
           std::abs(run.path_offset_shift) <= settled_offset_shift;
}

DllRun run_dll(const Setup& setup, double period, double duty, int rate, double vctrl, int cycles, int measured, int least) {
    if (least == 0) least = cycles;
    if (measured < 3 || measured >= least || least > cycles) throw std::invalid_argument("run_dll: cycle counts out of range");
    std::string name = "dll_" + std::to_string(static_cast<int>(std::lround(1e-6 / period))) + "_" +
                       std::to_string(static_cast<int>(std::lround(duty * 100)));

    std::string body = supply() + bias_block() + reference(period, duty, start_edge, setup.vdd) +
                       release("en", on_picosecond(start_edge + 0.5 * period), setup.vdd) + logic("rate", rate, setup.vdd) +
                       logic("preset", false, setup.vdd) + logic("clken", true, setup.vdd) +
                       ".include \"" + setup.path("blocks/dll.sp") + "\"\n"
                       "xdll refclk en rate preset clken vbn ck0 ck90 ck180 ck270 wclk vctrl vdd 0 slip dll\n"
                       "cwclk wclk 0 20f\n" +
                       clock_loads() +
                       ".ic v(vctrl)=" + number(vctrl) + "\n"
                       ".options klu\n"
                       ".control\nsave v(refclk) v(ck0) v(ck90) v(ck180) v(ck270) v(xdll.tap0) v(xdll.tap4) v(vctrl)\n.endc\n";
    Session session(setup, name, body);

    // The run pauses after `least` cycles and then every other cycle, and
    // ends at the first pause where the loop has settled or at `cycles`.
    const std::vector<std::string> saved = {"v(refclk)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(xdll.tap0)", "v(xdll.tap4)",
                                            "v(vctrl)"};
    DllRun result;
    for (int at = least;; at = std::min(at + 2, cycles)) {
        std::string commands = "delete all\n";
        if (at < cycles) commands += "stop when time > " + number(start_edge + at * period) + "\n";
        commands += at == least ? "tran " + number(print_step) + " " + number(on_picosecond(start_edge + cycles * period)) + "\n"
                                : std::string("resume\n");
        commands += wrdata(name + ".txt", saved);
        session.step(commands);
        result = measure_dll(setup, Table::read(setup.folder + "/" + name + ".txt"), period, at, measured);
        if (at == cycles || loop_settled(result)) break;
    }
    session.finish();
    return result;
}

}  // namespace rx
