// ============================================================================
// front_end.cpp    pulse response and eye of the front end
// ============================================================================
#include "front_end.hpp"

#include <algorithm>
#include <sstream>

#include "measure.hpp"
#include "pattern.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Front end
// ----------------------------------------------------------------------------

FrontEnd choose_front_end(const Setup& setup) {
    const double launch = 3e-9, stop = launch + 9e-9;
    const auto symbols = pam4_symbols(prbs7_bits(2 * 127));
    FrontEnd best;
    double best_eye = -1e9;

    std::vector<std::pair<std::string, std::string>> decks;
    for (int code = 0; code < 8; ++code) {
        std::string name = "front_end_code" + std::to_string(code);
        std::ostringstream loads;
        for (int k = 0; k < 12; ++k)
            loads << "xls" << k << " sp sn 0 vdd lq" << k << " lqb" << k << " ldp" << k << " ldn" << k << " vdd 0 slicer\n";
        std::string body = supply() + bias_block() + transmitter({1.0, -1.0}, launch, -1.0) + channel(setup) +
                           logic("en", true, setup.vdd) + logic("null", false, setup.vdd) + ctle_code(code, setup.vdd) +
                           "xterm rxp rxn vcm 0 term\n"
                           "xctle rxp rxn sp sn c2 c1 c0 en null vbn vdd 0 ctle\n"
                           "cw_sp sp 0 30f\ncw_sn sn 0 30f\n" + loads.str() +
                           transient(10e-12, stop) +
                           ".control\nsave v(sp) v(sn)\nrun\nlet vd = v(sp) - v(sn)\n" + wrdata(name + ".txt", {"vd"}) + ".endc\n";
        decks.push_back({name, body});
    }
    run_decks(setup, decks);

    for (int code = 0; code < 8; ++code) {
        auto table = Table::read(setup.folder + "/" + decks[code].first + ".txt");
        const Trace& vd = table["vd"];

        // Superposition of the single-symbol response over the repeating PRBS7
        // pattern. The coupling capacitors pass no DC, so the pads idle at zero
        // and each symbol counts from the pattern's mean level.
        double idle = vd.at(launch - 10e-12), mean = 0;
        for (int n = 0; n < 127; ++n) mean += level_fraction(symbols[n]) / 127;
        auto pulse = [&](double tau) {
            double t = launch + tau;
            return (t < 0.5e-9 || t > stop) ? 0.0 : vd.at(t) - idle;
        };
        double best_code_eye = -1e9, best_offset = 0;
        std::array<double, 3> code_eyes{}, code_thresholds{};
        for (double offset = 0; offset < 3e-9; offset += 5e-12) {
            std::vector<double> samples;
            for (int n = 0; n < 127; ++n) {
                double v = idle;
                for (int j = -6; j <= 17; ++j) {
                    int m = ((n - j) % 127 + 127) % 127;
                    v += 0.5 * (level_fraction(symbols[m]) - mean) * pulse(offset + j * unit_interval);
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

}  // namespace rx
