// ============================================================================
// front_end.cpp    pulse responses and noise of the front end
// ============================================================================
#include "front_end.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "measure.hpp"
#include "pattern.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Pulse responses
// ----------------------------------------------------------------------------

double PulseResponse::at(double t) const {
    double x = (t - start) / step;
    if (value.empty() || x < 0 || x > value.size() - 1) return 0;
    std::size_t k = std::min(static_cast<std::size_t>(x), value.size() - 2);
    double f = x - k;
    return value[k] + f * (value[k + 1] - value[k]);
}

double PulseResponse::slope(double t) const { return (at(t + 0.5 * step) - at(t - 0.5 * step)) / step; }

namespace {

constexpr double launch      = 3e-9;     // clocked decks, once the phase buffers run
constexpr double idle_launch = 1e-9;     // idle-load decks, which start in their steady state
constexpr double grid        = 10e-12;
constexpr double before      = 0.5e-9;
constexpr double clock_source_edge = 0.1e-9;    // ck0's source edge in the clocked decks before it is moved

std::string slicer_loads() {
    std::ostringstream text;
    for (int k = 0; k < 12; ++k)
        text << "xls" << k << " sp sn 0 vdd lq" << k << " lqb" << k << " ldp" << k << " ldn" << k << " vdd 0 slicer\n";
    return text.str();
}

std::string front_end(const Setup& setup, const std::string& channel_name, int code, const std::string& loads) {
    return supply() + bias_block() +
           ".include \"" + setup.path("channel/channel.sp") + "\"\n"
           "xchannel txp txn rxp rxn " + channel_name + "\n"
           "crxp rxp 0 200f\ncrxn rxn 0 200f\n" +
           logic("en", true, setup.vdd) + logic("null", false, setup.vdd) + ctle_code(code, setup.vdd) +
           "xterm rxp rxn vcm 0 term\n"
           "xctle rxp rxn sp sn c2 c1 c0 en null vbn vdd 0 ctle\n"
           "cw_sp sp 0 30f\ncw_sn sn 0 30f\n" + loads;
}

// One symbol high out of a low line; half the step per level fraction
std::string pulse_deck(const Setup& setup, const std::string& channel_name, int code, int symbol_uis, double stop, const std::string& file) {
    std::vector<double> fractions(symbol_uis, 1.0);
    fractions.push_back(-1.0);
    return front_end(setup, channel_name, code, slicer_loads()) + transmitter(fractions, idle_launch, -1.0) + transient(grid, stop) +
           ".control\nsave v(sp) v(sn)\nrun\nlet vd = v(sp) - v(sn)\n" + wrdata(file, {"vd"}) + ".endc\n";
}

// No KLU here: it breaks .noise
std::string noise_deck(const Setup& setup, int code) {
    return front_end(setup, "channel_7db", code, slicer_loads()) +
           "vtxp txp_s 0 dc 0.9 ac 0.5\nrtxp txp_s txp 50\nvtxn txn_s 0 dc 0.9 ac 0.5 180\nrtxn txn_s txn 50\n"
           "ctxp txp 0 200f\nctxn txn 0 200f\n" +
           ".control\nnoise v(sp, sn) vtxp dec 20 1meg 20g\nsetplot noise2\nprint onoise_total\n.endc\n";
}

// The twelve slicers with their DACs, three a phase on four phase buffers
// driven as clock_gen drives them, for the clocked pulse decks
std::string clocked_loads(const Setup& setup) {
    const int codes[3] = {16, 32, 48};
    std::ostringstream text;
    for (int p = 0; p < 4; ++p) {
        std::string k = std::to_string(p);
        text << phase_clock(k, clock_source_edge + p * unit_interval, setup.vdd);
        for (int s = 0; s < 3; ++s) {
            std::string n = k + std::to_string(s), bits;
            for (int bit = 5; bit >= 0; --bit) bits += (codes[s] >> bit & 1) ? " vdd" : " 0";
            text << "xls" << n << " sp sn ck" << k << " en lq" << n << " lqb" << n << " ldp" << n << " ldn" << n << " vdd 0 slicer\n"
                 << "xld" << n << bits << " ck" << k << " en ldp" << n << " ldn" << n << " vbn vdd 0 thr_dac\n";
        }
    }
    return text.str();
}

// A first run finds the delay from a source edge to the crossing of ck0;
// the sources then move so that phase p crosses `phase` + p UI after the
// launch, modulo the 2 ns period.
std::string clocked_pulse_deck(const Setup& setup, int code, double phase, double stop, const std::string& file) {
    std::ostringstream control;
    control << ".control\nset num_threads=1\nsave v(sp) v(sn) v(ck0)\n"
            << "tran " << number(grid) << " 1.5n\n"
            << "meas tran tck when v(ck0)=" << number(0.5 * setup.vdd) << " rise=1\n"
            << "set tck = \"$&tck\"\n"
            << "destroy all\nsetplot const\n"
            << "let chain = $tck - " << number(clock_source_edge + 20e-12) << "\n";
    for (int p = 0; p < 4; ++p)
        control << "let at = " << number(launch + phase + p * unit_interval - 20e-12) << " - chain\n"
                << "let at = at - 2n * floor(at / 2n)\n"
                << "set at = \"$&at\"\n"
                << "alter @vck" << p << "[pulse] = [ 0 " << number(setup.vdd) << " $at 40p 40p 0.96n 2n ]\n";
    control << "tran " << number(grid) << " " << number(stop) << "\n"
            << "let vd = v(sp) - v(sn)\n" << wrdata(file, {"vd", "v(ck0)"}) << ".endc\n";
    std::vector<double> fractions{1.0, -1.0};
    return front_end(setup, "channel_7db", code, clocked_loads(setup)) + transmitter(fractions, launch, -1.0) + ".options klu\n" +
           control.str();
}

PulseResponse sampled(const Setup& setup, const std::string& file, double launched, double stop) {
    auto table = Table::read(setup.folder + "/" + file);
    return pulse_response(table["vd"], launched, stop);
}

}  // namespace

PulseResponse pulse_response(const Trace& vd, double launched, double stop) {
    double idle = vd.at(launched - 10e-12);
    PulseResponse response;
    response.start = -before;
    response.step = grid;
    for (double t = launched - before; t <= stop - grid; t += grid) response.value.push_back(0.5 * (vd.at(t) - idle));
    return response;
}

FrontEndRuns front_end_runs(const Setup& setup, bool full_rate_only) {
    const double stop_full = idle_launch + 9e-9, stop_half = idle_launch + 14e-9;
    std::vector<std::pair<std::string, std::string>> decks;
    for (int code = 0; code < 8; ++code) {
        std::string c = std::to_string(code);
        decks.push_back({"front_end_noise_code" + c, noise_deck(setup, code)});
        decks.push_back({"front_end_full_code" + c, pulse_deck(setup, "channel_7db", code, 1, stop_full, "front_end_full_code" + c + ".txt")});
        if (full_rate_only) continue;
        decks.push_back({"front_end_half_code" + c, pulse_deck(setup, "channel_7db", code, 2, stop_half, "front_end_half_code" + c + ".txt")});
        decks.push_back({"front_end_9db_code" + c, pulse_deck(setup, "channel_9db", code, 1, stop_full, "front_end_9db_code" + c + ".txt")});
    }
    auto logs = run_decks(setup, decks);

    FrontEndRuns runs;
    const int per_code = full_rate_only ? 2 : 4;
    for (int code = 0; code < 8; ++code) {
        std::string c = std::to_string(code);
        runs.noise[code] = logged_value(logs[per_code * code], "onoise_total");
        runs.full[code] = sampled(setup, "front_end_full_code" + c + ".txt", idle_launch, stop_full);
        if (full_rate_only) continue;
        runs.half[code] = sampled(setup, "front_end_half_code" + c + ".txt", idle_launch, stop_half);
        runs.full_9db[code] = sampled(setup, "front_end_9db_code" + c + ".txt", idle_launch, stop_full);
    }
    return runs;
}

// ----------------------------------------------------------------------------
// Front end choice without the model
// ----------------------------------------------------------------------------

std::array<PulseResponse, 8> clocked_full_responses(const Setup& setup, const std::array<double, 8>& phase) {
    const double stop = launch + 9e-9;
    std::vector<std::pair<std::string, std::string>> decks;
    for (int code = 0; code < 8; ++code) {
        std::string name = "front_end_clocked_code" + std::to_string(code);
        decks.push_back({name, clocked_pulse_deck(setup, code, phase[code], stop, name + ".txt")});
    }
    run_decks(setup, decks);

    std::array<PulseResponse, 8> responses;
    for (int code = 0; code < 8; ++code) {
        std::string file = "front_end_clocked_code" + std::to_string(code) + ".txt";
        auto table = Table::read(setup.folder + "/" + file);
        for (double edge : crossings(table["v(ck0)"], threshold_of(setup), Edge::rising, launch, stop)) {
            double miss = std::remainder(edge - launch - phase[code], unit_interval);
            if (std::abs(miss) > 10e-12)
                throw std::runtime_error(file + ": ck0 crosses " + number(miss * 1e12) + " ps from its place after the launch");
        }
        responses[code] = sampled(setup, file, launch, stop);
    }
    return responses;
}

FrontEnd choose_front_end(const FrontEndRuns& runs) {
    const auto symbols = pam4_symbols(prbs7_bits(2 * 127));
    FrontEnd best;
    double best_eye = -1e9;

    for (int code = 0; code < 8; ++code) {
        const PulseResponse& pulse = runs.full[code];

        // The coupling capacitors pass no DC, so each symbol counts from the
        // pattern's mean level.
        double mean = 0;
        for (int n = 0; n < 127; ++n) mean += level_fraction(symbols[n]) / 127;
        double best_code_eye = -1e9, best_offset = 0;
        std::array<double, 3> code_eyes{}, code_thresholds{};
        for (double offset = 0; offset < 3e-9; offset += 5e-12) {
            std::vector<double> samples;
            for (int n = 0; n < 127; ++n) {
                double v = 0;
                for (int j = -6; j <= 17; ++j) {
                    int m = ((n - j) % 127 + 127) % 127;
                    v += (level_fraction(symbols[m]) - mean) * pulse.at(offset + j * unit_interval);
                }
                samples.push_back(v);
            }
            std::vector<int> sent(symbols.begin(), symbols.begin() + 127);
            auto eyes = eye_heights(samples, sent);
            double smallest = *std::min_element(eyes.begin(), eyes.end());
            if (smallest > best_code_eye) {
                best_code_eye = smallest;
                best_offset = offset;
                code_eyes = eyes;
                std::array<double, 4> lowest{1e9, 1e9, 1e9, 1e9}, highest{-1e9, -1e9, -1e9, -1e9};
                for (int n = 0; n < 127; ++n) {
                    lowest[sent[n]] = std::min(lowest[sent[n]], samples[n]);
                    highest[sent[n]] = std::max(highest[sent[n]], samples[n]);
                }
                for (int b = 0; b < 3; ++b) code_thresholds[b] = 0.5 * (lowest[b + 1] + highest[b]);
            }
        }
        best.smallest_eye.push_back(best_code_eye);
        if (best_code_eye > best_eye) {
            best_eye = best_code_eye;
            best.code = code;
            best.offset = best_offset;
            best.eyes = code_eyes;
            best.thresholds = code_thresholds;
        }
    }
    return best;
}

FrontEnd choose_front_end(const Setup& setup) { return choose_front_end(front_end_runs(setup)); }

}  // namespace rx
