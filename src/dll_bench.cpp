// ============================================================================
// dll_bench.cpp    open-loop line delay and closed-loop DLL runs
// ============================================================================
#include "dll_bench.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace rx {

// ----------------------------------------------------------------------------
// DLL
// ----------------------------------------------------------------------------

LineDelay settle_vctrl(const Setup& setup, double period, int rate) {
    const int edge = 2;   // the edge measured; the line starts empty, so edges pair by count
    auto delay_at = [&](double vctrl, int step) {
        std::string name = "vcdl_open_r" + std::to_string(rate) + "_" + std::to_string(step);
        std::string body = supply() + reference(period, 0.5, 0.2e-9, setup.vdd) + logic("en", true, setup.vdd) +
                           logic("rate", rate, setup.vdd) + logic("preset", false, setup.vdd) + logic("pfd_en", false, setup.vdd) +
                           "vvctrl vctrl 0 " + number(vctrl) + "\n"
                           "xref refclk en refa refb vdd 0 ref_buf\n"
                           "xdiv refb wclk vdd 0 ref_div\n"
                           "xline refa rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd 0 vcdl\n"
                           "xpfd tap0 tap4 pfd_en up dn upb dnb vdd 0 pfd\n"
                           "xgen tap1 tap2 tap3 tap4 g0 g90 g180 g270 vdd 0 clock_gen\n" +
                           transient(20e-12, 0.2e-9 + (edge + 1) * period + 3 * period) +
                           ".control\nsave v(tap0) v(tap4)\nrun\n" + wrdata(name + ".txt", {"v(tap0)", "v(tap4)"}) + ".endc\n";
        run_deck(setup, name, body);
        auto table = Table::read(setup.folder + "/" + name + ".txt");
        auto in = crossings(table["v(tap0)"], threshold_of(setup), Edge::rising);
        auto out = crossings(table["v(tap4)"], threshold_of(setup), Edge::rising);
        if (in.size() <= edge || out.size() <= edge)
            throw std::runtime_error("the line passed too few edges at vctrl = " + number(vctrl));
        return out[edge] - in[edge];
    };

    // false position on delay(vctrl) - period, which falls with vctrl
    double slow = 0.45, fast = setup.vdd;
    double slow_error = delay_at(slow, 0) - period, fast_error = delay_at(fast, 1) - period;
    if (slow_error < 0 || fast_error > 0)
        throw std::runtime_error("the band does not hold the period: " + number((fast_error + period) * 1e9) + " to " +
                                 number((slow_error + period) * 1e9) + " ns");

    LineDelay result;
    int side = 0;
    for (int step = 2; step < 12; ++step) {
        double guess = (slow * fast_error - fast * slow_error) / (fast_error - slow_error);
        double error = delay_at(guess, step) - period;
        result = {guess, error + period, step + 1};
        if (std::abs(error) < 0.5e-12) break;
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
    if (std::abs(result.delay - period) > 2e-12)
        throw std::runtime_error("the line delay did not settle to the period: " + number(result.delay * 1e12) + " ps");
    return result;
}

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
                       transient(20e-12, stop) +
                       ".control\nsave v(refclk) v(ck0) v(ck90) v(ck180) v(ck270) v(xdll.tap0) v(xdll.tap4) v(vctrl)\nrun\n" +
                       wrdata(name + ".txt", {"v(refclk)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(xdll.tap0)",
                                              "v(xdll.tap4)", "v(vctrl)"}) +
                       ".endc\n";
    run_deck(setup, name, body);
    auto table = Table::read(setup.folder + "/" + name + ".txt");

    double from = stop - measured * period, level = threshold_of(setup);
    DllRun result;
    result.cycles_run = cycles;
    result.errors = phase_errors({table["v(ck0)"], table["v(ck90)"], table["v(ck180)"], table["v(ck270)"]}, level, from, stop);

    auto delays = edge_delays(table["v(refclk)"], table["v(ck0)"], level, from - period, stop - period);
    double sum = 0;
    for (double d : delays) sum += std::fmod(d, period);
    result.clk0_delay = sum / delays.size();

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
