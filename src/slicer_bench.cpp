// ============================================================================
// slicer_bench.cpp    slicer threshold against its DAC code
// ============================================================================
#include "slicer_bench.hpp"

#include <cmath>
#include <iterator>
#include <stdexcept>

namespace rx {

std::map<int, double> slicer_thresholds(const Setup& setup, const std::vector<int>& codes) {
    std::map<int, double> result;
    for (int code : codes) {
        double below = -0.35, above = 0.35;
        for (int step = 0; step < 12; ++step) {
            double middle = 0.5 * (below + above);
            std::string name = "slicer_code" + std::to_string(code) + "_" + std::to_string(step);
            std::string body = supply() + bias_block() + logic("en", true, setup.vdd) + threshold_bits("t", code, setup.vdd) +
                               "vckin ckin_s 0 pulse(0 " + number(setup.vdd) + " 0.5n 50p 50p 0.95n 2n)\nrckin ckin_s ckin 100\n"
                               "xpb ckin en ck vdd 0 phase_buf\n"
                               "vinp inp_s 0 " + number(1.2 + middle / 2) + "\nrinp inp_s inp 50\n"
                               "vinn inn_s 0 " + number(1.2 - middle / 2) + "\nrinn inn_s inn 50\n"
                               "xs inp inn ck en q qb dp dn vdd 0 slicer\n"
                               "xd t5 t4 t3 t2 t1 t0 ck en dp dn vbn vdd 0 thr_dac\n"
                               "xt q q q b1 b0 vdd 0 therm2bin\n" +
                               transient(20e-12, 6.4e-9) +
                               ".control\nsave v(q)\nrun\nmeas tran q_level find v(q) at=6.3n\n.endc\n";
            double q = logged_value(run_deck(setup, name, body), "q_level");
            (q > setup.vdd / 2 ? above : below) = middle;
        }
        result[code] = 0.5 * (below + above);
    }
    return result;
}

int code_for(const std::map<int, double>& thresholds, double target) {
    if (thresholds.size() < 2) throw std::invalid_argument("code_for: need two measured codes");
    int best = -1;
    double best_error = 1e9;
    for (int code = 0; code < 64; ++code) {
        auto upper = thresholds.lower_bound(code);
        if (upper == thresholds.end()) --upper;
        if (upper == thresholds.begin()) ++upper;
        auto lower = std::prev(upper);
        double estimate = lower->second + (upper->second - lower->second) * (code - lower->first) / (upper->first - lower->first);
        if (std::abs(estimate - target) < best_error) {
            best_error = std::abs(estimate - target);
            best = code;
        }
    }
    return best;
}

}  // namespace rx
