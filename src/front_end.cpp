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

constexpr double launch = 3e-9;
constexpr double grid   = 10e-12;
constexpr double before = 0.5e-9;

std::string slicer_loads() {
    std::ostringstream text;
    for (int k = 0; k < 12; ++k)
        text << "xls" << k << " sp sn 0 vdd lq" << k << " lqb" << k << " ldp" << k << " ldn" << k << " vdd 0 slicer\n";
    return text.str();
}

std::string front_end(const Setup& setup, const std::string& channel_name, int code) {
    return supply() + bias_block() +
           ".include \"" + setup.path("channel/channel.sp") + "\"\n"
           "xchannel txp txn rxp rxn " + channel_name + "\n"
           "crxp rxp 0 200f\ncrxn rxn 0 200f\n" +
           logic("en", true, setup.vdd) + logic("null", false, setup.vdd) + ctle_code(code, setup.vdd) +
           "xterm rxp rxn vcm 0 term\n"
           "xctle rxp rxn sp sn c2 c1 c0 en null vbn vdd 0 ctle\n"
           "cw_sp sp 0 30f\ncw_sn sn 0 30f\n" + slicer_loads();
}

// One symbol high out of a low line; half the step per level fraction
std::string pulse_deck(const Setup& setup, const std::string& channel_name, int code, int symbol_uis, double stop, const std::string& file) {
    std::vector<double> fractions(symbol_uis, 1.0);
    fractions.push_back(-1.0);
    return front_end(setup, channel_name, code) + transmitter(fractions, launch, -1.0) + transient(grid, stop) +
           ".control\nsave v(sp) v(sn)\nrun\nlet vd = v(sp) - v(sn)\n" + wrdata(file, {"vd"}) + ".endc\n";
}

// No KLU here: it breaks .noise
std::string noise_deck(const Setup& setup, int code) {
    return front_end(setup, "channel_7db", code) +
           "vtxp txp_s 0 dc 0.9 ac 0.5\nrtxp txp_s txp 50\nvtxn txn_s 0 dc 0.9 ac 0.5 180\nrtxn txn_s txn 50\n"
           "ctxp txp 0 200f\nctxn txn 0 200f\n" +
           ".control\nnoise v(sp, sn) vtxp dec 20 1meg 20g\nsetplot noise2\nprint onoise_total\n.endc\n";
}

PulseResponse sampled(const Setup& setup, const std::string& file, double stop) {
    auto table = Table::read(setup.folder + "/" + file);
    const Trace& vd = table["vd"];
    double idle = vd.at(launch - 10e-12);
    PulseResponse response;
    response.start = -before;
    response.step = grid;
    for (double t = launch - before; t <= stop - grid; t += grid) response.value.push_back(0.5 * (vd.at(t) - idle));
    return response;
}

}  // namespace

FrontEndRuns front_end_runs(const Setup& setup, bool full_rate_only) {
    const double stop_full = launch + 9e-9, stop_half = launch + 14e-9;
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
        runs.full[code] = sampled(setup, "front_end_full_code" + c + ".txt", stop_full);
        if (full_rate_only) continue;
        runs.half[code] = sampled(setup, "front_end_half_code" + c + ".txt", stop_half);
        runs.full_9db[code] = sampled(setup, "front_end_9db_code" + c + ".txt", stop_full);
    }
    return runs;
}

// ----------------------------------------------------------------------------
// Front end choice without the model
// ----------------------------------------------------------------------------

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
