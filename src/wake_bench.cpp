// ============================================================================
// wake_bench.cpp    DLL restart, relock, slip and recovery cases
// ============================================================================
#include "wake_bench.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <future>
#include <stdexcept>

#include "dll_bench.hpp"
#include "measure.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------------

std::vector<double> path_delays(const std::vector<double>& in, const std::vector<double>& out) {
    if (out.size() > in.size()) throw std::runtime_error("tap4 has more edges than tap0, so the line did not start empty");
    std::vector<double> delays;
    for (std::size_t k = 0; k < out.size(); ++k) {
        if (out[k] <= in[k]) throw std::runtime_error("tap4 edge " + std::to_string(k) + " comes before its tap0 edge");
        delays.push_back(out[k] - in[k]);
    }
    return delays;
}

LockPoint lock_point(const std::vector<double>& in, const std::vector<double>& out, double period, double bound, int hold,
                     double release) {
    if (period <= 0 || bound <= 0 || hold < 1) throw std::invalid_argument("lock_point: period, bound and hold must be positive");
    auto delays = path_delays(in, out);
    LockPoint point;
    int first = static_cast<int>(delays.size());
    while (first > 0 && std::abs(delays[first - 1] - period) <= bound) --first;
    if (static_cast<int>(delays.size()) - first <= hold) return point;
    point.locked = true;
    point.index = first;
    point.time = out[first];
    point.cycles = static_cast<int>(std::ceil((point.time - release) / period - 1e-9));
    return point;
}

double delay_periods(const std::vector<double>& delays, double period, int count) {
    if (count < 1 || static_cast<int>(delays.size()) < count) throw std::runtime_error("fewer path delays than the averaging count");
    double sum = 0;
    for (std::size_t k = delays.size() - count; k < delays.size(); ++k) sum += delays[k];
    return sum / count / period;
}

SlipTrip slip_trip(const Trace& flag, const Trace& vctrl, double level, double event, double stop, double hold,
                   double average, double vdd, double window) {
    if (!(event < stop) || average <= 0 || stop - average < vctrl.start() || stop > vctrl.stop() || stop > flag.stop())
        throw std::invalid_argument("slip_trip: event, stop and averaging time out of order");
    SlipTrip trip;

    // parked vctrl, trapezoids over the averaging time
    double from = stop - average, sum = 0;
    for (std::size_t k = 1; k < vctrl.time.size(); ++k) {
        double t0 = std::max(vctrl.time[k - 1], from), t1 = std::min(vctrl.time[k], stop);
        if (t1 <= t0) continue;
        sum += 0.5 * (vctrl.at(t0) + vctrl.at(t1)) * (t1 - t0);
    }
    trip.vctrl = sum / average;
    trip.margin = window - std::min(trip.vctrl, vdd - trip.vctrl);

    // flag: high at the end, from its last rise after the event
    if (flag.at(stop) < level) return trip;
    auto rises = crossings(flag, level, Edge::rising, event, stop);
    double rise = rises.empty() ? event : rises.back();
    if (rises.empty() && flag.at(event) < level) return trip;
    trip.t_slip = rise - event;
    trip.held = stop - rise;
    trip.tripped = trip.held >= hold;
    return trip;
}

std::vector<PathDelay> tracked_path(const TapEdges& in, const TapEdges& out, double period) {
    const double short_phase = 0.3 * period;
    auto width = [](const TapEdges& tap, std::size_t k) { return tap.fall[k] - tap.rise[k]; };
    std::vector<PathDelay> path;
    std::size_t source = 0;
    for (std::size_t k = 0; k < out.rise.size(); ++k) {
        if (source >= in.rise.size() || out.rise[k] <= in.rise[source])
            throw std::runtime_error("tap4 edge " + std::to_string(k) + " has no tap0 edge before it");
        path.push_back({in.rise[source], out.rise[k]});
        if (k >= out.fall.size() || source >= in.fall.size()) break;

        // tap0 pulses merged into this tap4 pulse
        std::size_t last = source;
        double best = std::abs(width(out, k) - width(in, source));
        for (std::size_t m = source + 1; m < in.fall.size() && in.rise[m] - in.fall[m - 1] < short_phase; ++m) {
            double miss = std::abs(width(out, k) - (in.fall[m] - in.rise[source]));
            if (miss < best) best = miss, last = m;
        }

        // short tap0 pulses lost in the tap4 low phase after it
        std::size_t next = last + 1;
        if (k + 1 < out.rise.size()) {
            double gap = out.rise[k + 1] - out.fall[k];
            best = 1e300;
            for (std::size_t n = last + 1; n < in.rise.size(); ++n) {
                double miss = std::abs(gap - (in.rise[n] - in.fall[last]));
                if (miss < best) best = miss, next = n;
                if (n >= in.fall.size() || width(in, n) >= short_phase) break;
            }
        }
        source = next;
    }
    return path;
}

RecoveryPoint recovery_point(const std::vector<PathDelay>& path, double period, double bound, int hold, double event) {
    if (period <= 0 || bound <= 0 || hold < 1) throw std::invalid_argument("recovery_point: period, bound and hold must be positive");
    int count = static_cast<int>(path.size());
    int after = 0;
    while (after < count && path[after].in < event) ++after;
    RecoveryPoint point;
    for (int k = after; k < count; ++k) point.excursion = std::max(point.excursion, std::abs(path[k].delay() / period - 1));

    int first = count;
    while (first > after && std::abs(path[first - 1].delay() - period) <= bound) --first;
    if (count - first < hold) return point;
    point.recovered = true;
    point.index = first;
    point.cycles = std::max(0, static_cast<int>(std::ceil((path[first].out - event) / period - 1e-9)));
    return point;
}

double path_periods(const std::vector<PathDelay>& path, double period, int count) {
    if (count < 1 || static_cast<int>(path.size()) < count) throw std::runtime_error("fewer path delays than the averaging count");
    double sum = 0;
    for (std::size_t k = path.size() - count; k < path.size(); ++k) sum += path[k].delay();
    return sum / count / period;
}

// ----------------------------------------------------------------------------
// Deck pieces
// ----------------------------------------------------------------------------

namespace {

constexpr double first_edge = 0.2e-9;
constexpr double source_edge = 50e-12;

struct Pulse {
    double rise;
    double width;     // 50% to 50%
};

std::vector<Pulse> pulse_train(double start, double period, double duty, int count) {
    std::vector<Pulse> pulses;
    for (int k = 0; k < count; ++k) pulses.push_back({start + k * period, duty * period});
    return pulses;
}

// Reference source with the given pulses, 50 ohm, 50 ps edges
std::string reference_train(const std::vector<Pulse>& pulses, double vdd) {
    std::vector<std::pair<double, double>> points{{0, 0}};
    for (const auto& pulse : pulses) {
        double high = pulse.width - source_edge;
        if (high <= 0 || pulse.rise <= points.back().first) throw std::invalid_argument("reference pulses overlap or are too short");
        points.push_back({pulse.rise, 0});
        points.push_back({pulse.rise + source_edge, vdd});
        points.push_back({pulse.rise + source_edge + high, vdd});
        points.push_back({pulse.rise + 2 * source_edge + high, 0});
    }
    return "vrefclk refclk_s 0 " + pwl(points) + "\nrrefclk refclk_s refclk 50\n";
}

struct Controls {
    std::vector<std::pair<double, bool>> en, preset, clken, rate;
    bool en0 = false, preset0 = false, clken0 = false, rate0 = true;
};

// The control domain's restart from time `start`: line held empty for two
// word clocks, preset for two more, then preset low and en high together.
// Both steps keep the product's length. The pump wakes with the restart and
// must settle before the preset kicks vctrl, and a shorter preset leaves vctrl
// and the pump short of where the product releases them. Either cut moved the
// relock at ss by a cycle or two.
double restart(Controls& controls, double start, double period) {
    double preset = start + 8 * period, release = start + 16 * period;
    controls.en.push_back({start, false});
    controls.preset.push_back({preset, true});
    controls.preset.push_back({release, false});
    controls.en.push_back({release, true});
    return release;
}

const std::vector<std::string> wake_vectors = {"v(xdll.tap0)", "v(xdll.tap4)", "v(vctrl)", "v(slip)", "v(xdll.harmonic)", "v(xdll.xharm.f2)", "v(xdll.xharm.vth)"};
constexpr int check_every = 4;   // reference cycles between the pauses of a run that ends once its case is decided
constexpr int trip_average = 4;  // reference cycles before the end over which a trip's parked levels are averaged

// The deck saves what the runs write out, no more.
std::string save_line(const std::vector<std::string>& vectors) {
    std::string line = "save";
    for (const auto& vector : vectors) line += " " + vector;
    return line + "\n";
}

// One deck of a case, with the times its measurement needs. A deck with a
// test `decided` pauses every check_every periods from `check_from` and ends
// at the first pause where the test holds on the table so far; any other
// deck runs to `stop`.
struct Deck {
    std::string name, body;
    std::vector<std::string> vectors;   // written out at every pause: wake_vectors and the deck's own
    double period = 0, release = 0, event = 0, stop = 0;
    double check_from = 0;
    std::function<bool(const Deck&, const Table&, double)> decided;
};

// A run's table and the time at which it ended
struct Run {
    Table table;
    double end = 0;
};

// The phase buffers drive no slicers or DAC clock pins here. That load is a
// third of the deck's devices and moved the taps by under 0.06 ps and vctrl
// by under 0.02 mV, which is all these decks read.
Deck wake_deck(const Setup& setup, const std::string& name, const std::vector<Pulse>& pulses, const Controls& controls,
               double vctrl, double stop, const std::vector<std::string>& extra = {}) {
    Deck deck;
    deck.name = name;
    deck.stop = stop;
    deck.vectors = wake_vectors;
    deck.vectors.insert(deck.vectors.end(), extra.begin(), extra.end());
    deck.body = supply() + bias_block() + reference_train(pulses, setup.vdd) +
                steps("en", controls.en0, controls.en, setup.vdd) +
                steps("preset", controls.preset0, controls.preset, setup.vdd) +
                steps("clken", controls.clken0, controls.clken, setup.vdd) +
                steps("rate", controls.rate0, controls.rate, setup.vdd) +
                ".include \"" + setup.path("blocks/dll.sp") + "\"\n"
                "xdll refclk en rate preset clken vbn ck0 ck90 ck180 ck270 wclk vctrl vdd 0 slip dll\n"
                "cwclk wclk 0 20f\n"
                "xsyncp sync slip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                "xsyncn sync slip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                ".ic v(vctrl)=" + number(vctrl) + "\n"
                ".options klu\n"
                ".control\n" + save_line(deck.vectors) + ".endc\n";
    return deck;
}

// One deck in an ngspice session, paused where the deck asks for it
Run run_wake_deck(const Setup& setup, const Deck& deck) {
    Session session(setup, deck.name, deck.body);
    const std::string file = deck.name + ".txt";
    Run run;
    double at = deck.decided ? std::min(deck.check_from, deck.stop) : deck.stop;
    for (bool first = true;; first = false) {
        std::string commands = "delete all\n";
        if (at < deck.stop) commands += "stop when time > " + number(at) + "\n";
        commands += first ? "tran 2e-11 " + number(deck.stop) + "\n" : std::string("resume\n");
        session.step(commands + wrdata(file, deck.vectors));
        run.table = Table::read(setup.folder + "/" + file);
        run.end = run.table["v(slip)"].stop();
        if (at >= deck.stop) {
            // the table can end a rounding error short of the stop time in the deck
            if (run.end < deck.stop - 1e-12) throw std::runtime_error(deck.name + " ended at " + number(run.end * 1e9) + " ns, before its stop time");
            run.end = std::min(run.end, deck.stop);
            break;
        }
        if (deck.decided(deck, run.table, run.end)) break;
        at = std::min(at + check_every * deck.period, deck.stop);
    }
    session.finish();
    return run;
}

// The decks side by side, then their runs in the same order
std::vector<Run> run_wake_decks(const Setup& setup, const std::vector<Deck>& decks) {
    std::vector<std::future<Run>> jobs;
    for (const auto& deck : decks) jobs.push_back(std::async(std::launch::async, run_wake_deck, std::cref(setup), std::cref(deck)));
    std::vector<Run> runs;
    for (auto& job : jobs) runs.push_back(job.get());
    return runs;
}

// Pulses of a tap from the start of the run, while the line is empty and low
TapEdges tap_edges(const Setup& setup, const Table& table, const std::string& tap, double end) {
    TapEdges edges;
    edges.rise = crossings(table[tap], threshold_of(setup), Edge::rising, 0, end);
    if (edges.rise.empty()) return edges;
    edges.fall = crossings(table[tap], threshold_of(setup), Edge::falling, edges.rise.front(), end);
    return edges;
}

std::vector<PathDelay> path_of(const Setup& setup, const Table& table, double end, double period) {
    return tracked_path(tap_edges(setup, table, "v(xdll.tap0)", end), tap_edges(setup, table, "v(xdll.tap4)", end), period);
}

Relock relock_after(const Setup& setup, const Run& run, const Deck& deck) {
    const Table& table = run.table;
    double level = threshold_of(setup), period = deck.period, release = deck.release, stop = run.end;
    auto in = crossings(table["v(xdll.tap0)"], level, Edge::rising, release, stop);
    auto out = crossings(table["v(xdll.tap4)"], level, Edge::rising, release, stop);
    Relock result;
    result.bound = lock_bound * period;
    result.cycles_run = static_cast<int>(std::lround((stop - release) / period));
    result.lock = lock_point(in, out, period, result.bound, lock_hold, release);
    result.final_periods = delay_periods(path_delays(in, out), period, 8);

    const Trace& flag = table["v(slip)"];
    auto falls = crossings(flag, level, Edge::falling, release, stop);
    if (flag.at(stop) >= level) result.flag_cycles = result.cycles_run;
    else result.flag_cycles = falls.empty() ? 0 : (falls.back() - release) / period;

    // the harmonic-lock detector alone: its time above the threshold after
    // the release, on the trace's own points
    const Trace& harmonic = table["v(xdll.harmonic)"];
    double high = 0;
    for (std::size_t k = 1; k < harmonic.time.size(); ++k) {
        double t0 = std::max(harmonic.time[k - 1], release), t1 = std::min(harmonic.time[k], stop);
        if (t1 > t0 && 0.5 * (harmonic.value[k - 1] + harmonic.value[k]) >= level) high += t1 - t0;
    }
    result.harmonic_cycles = high / period;
    return result;
}

// A relock is decided once the path has held within its bound for the hold
// with the slip flag low: the loop then stays where it is.
void decide_by_lock(const Setup& setup, Deck& deck) {
    deck.check_from = deck.release + (lock_hold + check_every) * deck.period;
    deck.decided = [&setup](const Deck& self, const Table& table, double end) {
        return relock_after(setup, Run{table, end}, self).lock.locked && table["v(slip)"].at(end) < threshold_of(setup);
    };
}

SlipTrip slip_after(const Setup& setup, const Run& run, const Deck& deck) {
    return slip_trip(run.table["v(slip)"], run.table["v(vctrl)"], threshold_of(setup), deck.event, run.end, slip_dwell * deck.period,
                     trip_average * deck.period, setup.vdd, slip_window);
}

// Over the last lock_hold cycles after the event, the loop runs locked: the
// flag low, every tap 0 edge with a tap 4 edge one period later within the
// lock bound, and the means of vctrl over single cycles within 3 mV of one
// another, so that no slipped loop drifting to a rail can pass.
bool relocked(const Setup& setup, const Table& table, double event, double end, double period) {
    double from = end - lock_hold * period, level = threshold_of(setup);
    if (from < event + 2 * period || table["v(slip)"].at(end) >= level) return false;
    auto in = crossings(table["v(xdll.tap0)"], level, Edge::rising, from - period, end - 1.5 * period);
    auto out = crossings(table["v(xdll.tap4)"], level, Edge::rising, from - period, end);
    if (in.size() < static_cast<std::size_t>(lock_hold) - 2) return false;
    for (double t : in) {
        auto next = std::upper_bound(out.begin(), out.end(), t + 0.5 * period);
        if (next == out.end() || std::abs(*next - t - period) > lock_bound * period) return false;
    }
    const Trace& vctrl = table["v(vctrl)"];
    double low = 1e9, high = -1e9;
    for (int k = 0; k < lock_hold; ++k) {
        double t0 = from + k * period, sum = 0;
        const int points = 20;
        for (int n = 0; n < points; ++n) sum += vctrl.at(t0 + (n + 0.5) * period / points);
        low = std::min(low, sum / points), high = std::max(high, sum / points);
    }
    return high - low <= 3e-3;
}

// A slip case is decided once the flag has held for its dwell, or once the
// loop has relocked after the event and can no longer slip.
void decide_by_trip(const Setup& setup, Deck& deck) {
    deck.check_from = deck.event + (slip_dwell / 2 + check_every) * deck.period;
    deck.decided = [&setup](const Deck& self, const Table& table, double end) {
        return slip_after(setup, Run{table, end}, self).tripped || relocked(setup, table, self.event, end, self.period);
    };
}

}  // namespace

LineSetting vctrl_for_delay(const Setup& setup, double delay, int rate, bool or_longest) {
    // The reference runs at the band's own rate: 1 ns pulses never reach the
    // end of the half band at its slow end (ss).
    const int edge = 2;
    double period = rate ? full_period : 2 * full_period, stop = first_edge + (edge + 1) * period + 2 * delay;
    std::string name = "line_r" + std::to_string(rate);
    std::string body = supply() + reference(period, 0.5, first_edge, setup.vdd) + logic("en", true, setup.vdd) + logic("rate", rate, setup.vdd) +
                       logic("preset", false, setup.vdd) + logic("pfd_en", false, setup.vdd) +
                       "vvctrl vctrl 0 0.9\n"
                       "xref refclk en refa refb vdd 0 ref_buf\n"
                       + line_and_loads() +
                       ".options klu\n.control\nsave v(tap0) v(tap4)\n.endc\n";

    // every step in one ngspice session, so the line is expanded once
    Session session(setup, name, body);
    auto delay_at = [&](double vctrl, int step) {
        std::string file = name + "_" + std::to_string(step) + ".txt";
        session.step("alter vvctrl dc = " + number(vctrl) + "\ntran 2e-11 " + number(stop) + "\n" + wrdata(file, {"v(tap0)", "v(tap4)"}));
        auto table = Table::read(setup.folder + "/" + file);
        auto in = crossings(table["v(tap0)"], threshold_of(setup), Edge::rising);
        auto out = crossings(table["v(tap4)"], threshold_of(setup), Edge::rising);
        if (in.size() <= edge || out.size() <= edge) throw std::runtime_error("the line passed too few edges at vctrl = " + number(vctrl));
        return out[edge] - in[edge];
    };

    double slow = 0.45, fast = setup.vdd;
    double slow_error = delay_at(slow, 0) - delay;
    if (slow_error < 0 && or_longest) {
        session.finish();
        return {slow, slow_error + delay};
    }
    double fast_error = delay_at(fast, 1) - delay;
    if (slow_error < 0 || fast_error > 0)
        throw std::runtime_error("the band does not hold " + number(delay * 1e9) + " ns: " + number((fast_error + delay) * 1e9) + " to " +
                                 number((slow_error + delay) * 1e9) + " ns");
    // The half band of the line sized for its drawing bends so far at ss,
    // -40 C that the search crept in by 7 mV a step at the sixth, so it
    // takes up to ten steps; a search that ends earlier ends where it did.
    int side = 0;
    for (int step = 2; step < 12; ++step) {
        double guess = (slow * fast_error - fast * slow_error) / (fast_error - slow_error);
        double error = delay_at(guess, step) - delay;
        if (std::abs(error) < 0.01 * delay) {
            session.finish();
            return {guess, error + delay};
        }
        if (error > 0) {
            slow = guess, slow_error = error;
            if (side == 1) fast_error /= 2;   // Illinois step against a stuck end
            side = 1;
        } else {
            fast = guess, fast_error = error;
            if (side == -1) slow_error /= 2;
            side = -1;
        }
    }
    throw std::runtime_error("no vctrl within 1% of " + number(delay * 1e9) + " ns");
}

namespace {

// Restart from idle: pump and detector up at a word clock edge, then the restart
Deck preset_deck(const Setup& setup, double period, double duty, int rate, double phase, int cycles, const std::string& name) {
    Controls controls;
    controls.rate0 = rate;
    double wake = first_edge + phase * period;
    controls.clken.push_back({wake, true});
    double release = restart(controls, wake, period);
    double stop = release + cycles * period;
    auto pulses = pulse_train(first_edge, period, duty, static_cast<int>(std::ceil((stop - first_edge) / period)) + 1);
    Deck deck = wake_deck(setup, name, pulses, controls, 0.9, stop);
    deck.period = period;
    deck.release = release;
    decide_by_lock(setup, deck);
    return deck;
}

}  // namespace

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

Relock relock_from_preset(const Setup& setup, double period, double duty, int rate, double phase, int cycles,
                          const std::string& name) {
    Deck deck = preset_deck(setup, period, duty, rate, phase, cycles, name);
    return relock_after(setup, run_wake_decks(setup, {deck}).front(), deck);
}

std::vector<Relock> release_sweep(const Setup& setup, double period, double duty, int rate, const std::vector<int>& phases, int steps,
                                  int cycles) {
    std::vector<Deck> decks;
    for (int k : phases)
        decks.push_back(preset_deck(setup, period, duty, rate, static_cast<double>(k) / steps, cycles, "dll_phase" + std::to_string(k)));
    auto runs = run_wake_decks(setup, decks);
    std::vector<Relock> results;
    for (std::size_t k = 0; k < decks.size(); ++k) results.push_back(relock_after(setup, runs[k], decks[k]));
    return results;
}

namespace {

// A running line with en low for one cycle only, so edges stay in the line
// when the mask re-arms and the PFD pairs them wrongly
Deck rearm_deck(const Setup& setup, double running_vctrl) {
    const double full = full_period;
    Controls controls;
    controls.en.push_back({first_edge + 0.5 * full, true});
    double dip = first_edge + (6 + release_phase) * full, rearm = dip + full;
    controls.en.push_back({dip, false});
    controls.en.push_back({rearm, true});
    controls.clken.push_back({rearm, true});
    double stop = rearm + rearm_cycles * full;
    auto pulses = pulse_train(first_edge, full, 0.5, static_cast<int>(std::ceil((stop - first_edge) / full)) + 1);
    Deck deck = wake_deck(setup, "dll_no_restart", pulses, controls, running_vctrl, stop);
    deck.event = rearm;
    deck.period = full;
    decide_by_trip(setup, deck);
    return deck;
}

}  // namespace

// The bottom plate of the loop capacitor's half-rate share (block charge_pump,
// instance xcp of the DLL): at full rate it must never fall below vss, or its
// switch conducts from its drain and the share rejoins the loop (DR-67).
const std::string share_plate = "v(xdll.xcp.cfb)";

RestartCases restart_cases(const Setup& setup, double running, int cycles) {
    const double full = full_period, half = 2 * full_period;
    LineSetting line = vctrl_for_delay(setup, running * full, 1, true);
    double running_vctrl = line.vctrl;

    // line running with the pump off, so it stays at its delay; then the restart
    Controls running_controls;
    running_controls.en.push_back({first_edge + 0.5 * full, true});
    double start = first_edge + (3 + release_phase) * full;
    running_controls.clken.push_back({start, true});
    double release = restart(running_controls, start, full);
    double stop = release + cycles * full;
    auto pulses = pulse_train(first_edge, full, 0.5, static_cast<int>(std::ceil((stop - first_edge) / full)) + 1);
    Deck running_deck = wake_deck(setup, "dll_running", pulses, running_controls, running_vctrl, stop);
    running_deck.period = full;
    running_deck.release = release;
    decide_by_lock(setup, running_deck);

    // half rate running, idle, rate bit and reference to full rate, restart
    Controls change_controls;
    change_controls.clken0 = true;
    change_controls.rate0 = false;
    change_controls.en.push_back({first_edge + 0.5 * half, true});
    double idle = first_edge + (4 + release_phase) * half;
    change_controls.en.push_back({idle, false});
    change_controls.clken.push_back({idle, false});
    double change = first_edge + 6 * half;
    change_controls.rate.push_back({change, true});
    double wake = change + (8 + release_phase) * full;
    change_controls.clken.push_back({wake, true});
    double change_release = restart(change_controls, wake, full);
    double change_stop = change_release + cycles * full;
    auto change_pulses = pulse_train(first_edge, half, 0.5, 6);
    auto after = pulse_train(change, full, 0.5, static_cast<int>(std::ceil((change_stop - change) / full)) + 1);
    change_pulses.insert(change_pulses.end(), after.begin(), after.end());
    Deck change_deck = wake_deck(setup, "dll_rate_change", change_pulses, change_controls, 0.9, change_stop, {share_plate});
    change_deck.period = full;
    change_deck.release = change_release;
    decide_by_lock(setup, change_deck);

    Deck slip_deck = rearm_deck(setup, running_vctrl);
    auto runs = run_wake_decks(setup, {running_deck, change_deck, slip_deck});
    RestartCases cases;
    cases.running_periods = line.delay / full;
    cases.running = relock_after(setup, runs[0], running_deck);
    cases.rate_change = relock_after(setup, runs[1], change_deck);
    // the share's bottom plate from the rate change to the end of the run
    const Trace& plate = runs[1].table[share_plate];
    cases.rate_change_share_plate_min = 1e9;
    for (std::size_t k = 0; k < plate.time.size(); ++k)
        if (plate.time[k] >= change && plate.time[k] <= runs[1].end)
            cases.rate_change_share_plate_min = std::min(cases.rate_change_share_plate_min, plate.value[k]);
    cases.no_restart = slip_after(setup, runs[2], slip_deck);
    return cases;
}

Rearm rearm_slip(const Setup& setup, double running) {
    LineSetting line = vctrl_for_delay(setup, running * full_period, 1, true);
    Deck deck = rearm_deck(setup, line.vctrl);
    Run run = run_wake_decks(setup, {deck}).front();
    Rearm result;
    result.running_periods = line.delay / full_period;
    result.trip = slip_after(setup, run, deck);
    double from = run.end - trip_average * deck.period;
    result.harmonic_margin = mean_over(run.table["v(xdll.xharm.f2)"], from, run.end) - mean_over(run.table["v(xdll.xharm.vth)"], from, run.end);
    result.final_periods = path_periods(path_of(setup, run.table, run.end, full_period), full_period, 8);
    result.cycles_run = static_cast<int>(std::lround((run.end - deck.event) / full_period));
    return result;
}

// ----------------------------------------------------------------------------
// Recovery after one dropped or added reference pulse
// ----------------------------------------------------------------------------

bool Recovery::passed() const {
    if (point.recovered && point.cycles <= recovery_limit && trip.held == 0) return true;
    return restarted && restart.lock.locked && std::abs(final_periods - 1) <= lock_bound;
}

namespace {

enum class Event { dropped, added };

struct Stimulus {
    std::vector<Pulse> pulses;
    double event = 0;
};

// 50% duty train up to `stop`, with the pulse of recovery_event_cycle left
// out, or one more 40% of the low time wide in the middle of that low time
Stimulus event_train(Event kind, double period, double stop) {
    const int at = recovery_event_cycle;
    Stimulus stimulus;
    stimulus.pulses = pulse_train(first_edge, period, 0.5, static_cast<int>(std::ceil((stop - first_edge) / period)) + 1);
    if (kind == Event::dropped) {
        stimulus.pulses.erase(stimulus.pulses.begin() + at);
        stimulus.event = first_edge + at * period;
    } else {
        double low = 0.5 * period;
        stimulus.event = first_edge + at * period + 0.5 * period + 0.3 * low;
        stimulus.pulses.insert(stimulus.pulses.begin() + at + 1, {stimulus.event, 0.4 * low});
    }
    return stimulus;
}

// Loop running from the start: pump enabled, en up after the first edge
Controls running_loop(int rate, double period) {
    Controls controls;
    controls.clken0 = true;
    controls.rate0 = rate;
    controls.en.push_back({first_edge + 0.5 * period, true});
    return controls;
}

struct RecoveryCase {
    Event kind;
    double vctrl = 0, period = 0;
    int rate = 0;
    std::string name;
};

Deck recovery_deck(const Setup& setup, const RecoveryCase& what) {
    double period = what.period;
    double event = first_edge + recovery_event_cycle * period;
    double stop = event + (recovery_limit + recovery_hold + 1) * period;
    Stimulus stimulus = event_train(what.kind, period, stop);
    Deck deck = wake_deck(setup, what.name, stimulus.pulses, running_loop(what.rate, period), what.vctrl, stop);
    deck.period = period;
    deck.event = stimulus.event;
    deck.check_from = deck.event + (recovery_hold + check_every) * period;
    deck.decided = [&setup](const Deck& self, const Table& table, double end) {
        if (slip_after(setup, Run{table, end}, self).tripped) return true;
        auto point = recovery_point(path_of(setup, table, end, self.period), self.period, lock_bound * self.period, recovery_hold, self.event);
        return point.recovered && table["v(slip)"].at(end) < threshold_of(setup);
    };
    return deck;
}

// The same case again, with the control domain's restart once the flag has
// held for the dwell: at the first reference cycle after it, at the phase of
// the other restarts. The run is the first one up to that point.
Deck restart_deck(const Setup& setup, const RecoveryCase& what, double rise) {
    double period = what.period;
    Controls controls = running_loop(what.rate, period);
    double start = first_edge + (std::ceil((rise + slip_dwell * period - first_edge) / period) + release_phase) * period;
    double release = restart(controls, start, period);
    double stop = release + (what.rate ? relock_run_cycles : relock_run_cycles_half) * period;
    Stimulus stimulus = event_train(what.kind, period, stop);
    Deck deck = wake_deck(setup, what.name + "_restart", stimulus.pulses, controls, what.vctrl, stop);
    deck.period = period;
    deck.event = stimulus.event;
    deck.release = release;
    decide_by_lock(setup, deck);
    return deck;
}

Recovery recovery_after(const Setup& setup, const Run& run, const Deck& deck) {
    double period = deck.period;
    auto path = path_of(setup, run.table, run.end, period);
    Recovery result;
    result.point = recovery_point(path, period, lock_bound * period, recovery_hold, deck.event);
    result.trip = slip_after(setup, run, deck);
    std::vector<PathDelay> early;
    for (const auto& pair : path)
        if (pair.in < deck.event) early.push_back(pair);
    result.before_periods = path_periods(early, period, 4);
    result.final_periods = path_periods(path, period, 8);
    result.cycles_run = static_cast<int>(std::lround((run.end - deck.event) / period));
    return result;
}

}  // namespace

std::array<Recovery, 2> recovery_cases(const Setup& setup, int rate) {
    double period = rate ? full_period : 2 * full_period;
    double vctrl = vctrl_for_delay(setup, period, rate).vctrl;
    std::array<RecoveryCase, 2> cases{{{Event::dropped, vctrl, period, rate, "dll_recovery_dropped"},
                                       {Event::added, vctrl, period, rate, "dll_recovery_added"}}};
    std::vector<Deck> decks;
    for (const auto& what : cases) decks.push_back(recovery_deck(setup, what));
    auto runs = run_wake_decks(setup, decks);
    std::array<Recovery, 2> results;
    for (int k = 0; k < 2; ++k) results[k] = recovery_after(setup, runs[k], decks[k]);

    // restart of every tripped case, side by side
    std::vector<Deck> restarts;
    std::vector<int> tripped;
    for (int k = 0; k < 2; ++k) {
        if (!results[k].trip.tripped) continue;
        restarts.push_back(restart_deck(setup, cases[k], decks[k].event + results[k].trip.t_slip));
        tripped.push_back(k);
    }
    auto restart_runs = run_wake_decks(setup, restarts);
    for (std::size_t n = 0; n < restarts.size(); ++n) {
        Recovery& result = results[tripped[n]];
        result.restarted = true;
        result.restart = relock_after(setup, restart_runs[n], restarts[n]);
        result.final_periods = result.restart.final_periods;
    }
    return results;
}

}  // namespace rx
