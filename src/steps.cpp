// ============================================================================
// steps.cpp    block measurements and the lane run at one corner
// ============================================================================
#include "steps.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "pattern.hpp"

namespace rx {

namespace {

// ----------------------------------------------------------------------------
// Deck pieces
// ----------------------------------------------------------------------------

std::string supply() { return "vvdd vdd 0 {vdd}\n"; }

// The print step also caps ngspice's internal step, so it is kept at 10 to
// 20 ps; the truncation-error control still resolves the edges.
std::string transient(double step, double stop) { return ".options klu\n.tran " + number(step) + " " + number(stop) + "\n"; }

// Static level through a resistor, as a logic output would drive it
std::string level(const std::string& node, double volts) {
    return "v" + node + " " + node + "_s 0 " + number(volts) + "\nr" + node + " " + node + "_s " + node + " 1k\n";
}

std::string logic(const std::string& node, bool high, double vdd) { return level(node, high ? vdd : 0.0); }

// Low at the operating point, high from `at` on: the DLL restart releases the
// line input and the PFD together, so the PFD's first-edge mask sees en rise.
std::string release(const std::string& node, double at, double vdd) {
    return "v" + node + " " + node + "_s 0 pwl(0 0 " + number(at) + " 0 " + number(at + 50e-12) + " " + number(vdd) + ")\nr" +
           node + " " + node + "_s " + node + " 1k\n";
}

std::string bias_block() {
    return "iiref vdd iref 20u\n"
           "xbias iref vdd vbn vcm vdd 0 bias\n";
}

// Reference clock from a 50 ohm source with 50 ps edges
std::string reference(double period, double duty, double first_edge, double vdd) {
    double edge = 50e-12, width = duty * period - edge;
    return "vrefclk refclk_s 0 pulse(0 " + number(vdd) + " " + number(first_edge) + " " + number(edge) + " " + number(edge) +
           " " + number(width) + " " + number(period) + ")\nrrefclk refclk_s refclk 50\n";
}

std::string wrdata(const std::string& file, const std::vector<std::string>& vectors) {
    std::string text = "set wr_singlescale\nset wr_vecnames\nset numdgt=10\nwrdata " + file;
    for (const auto& vector : vectors) text += " " + vector;
    return text + "\n";
}

// TX legs for a sequence of level fractions, one a UI from start; before
// start the line idles at the fraction idle. 2 x 50 ohm source, 200 fF pads.
std::string transmitter(const std::vector<double>& fractions, double start, double idle) {
    // EMF of each leg swings +-swing/2 at the outer levels, so swing reaches a matched 100 ohm load
    auto leg = [](double fraction, double sign) { return 0.9 + sign * 0.5 * tx_swing * fraction; };
    std::vector<std::pair<double, double>> p{{0, leg(idle, 1)}}, n{{0, leg(idle, -1)}};
    double last = idle;
    for (std::size_t k = 0; k < fractions.size(); ++k) {
        if (fractions[k] == last) continue;
        double t = start + k * unit_interval;
        p.push_back({t, leg(last, 1)});
        n.push_back({t, leg(last, -1)});
        p.push_back({t + tx_edge, leg(fractions[k], 1)});
        n.push_back({t + tx_edge, leg(fractions[k], -1)});
        last = fractions[k];
    }
    return "vtxp txp_s 0 " + pwl(p) + "\nrtxp txp_s txp 50\n" +
           "vtxn txn_s 0 " + pwl(n) + "\nrtxn txn_s txn 50\n" +
           "ctxp txp 0 200f\nctxn txn 0 200f\n";
}

std::string channel(const Setup& setup) {
    return ".include \"" + setup.path("channel/channel.sp") + "\"\n"
           "xchannel txp txn rxp rxn channel_7db\n"
           "crxp rxp 0 200f\ncrxn rxn 0 200f\n";
}

std::string ctle_code(int code, double vdd) {
    return logic("c2", code & 4, vdd) + logic("c1", code & 2, vdd) + logic("c0", code & 1, vdd);
}

std::string threshold_bits(const std::string& prefix, int code, double vdd) {
    std::string text;
    for (int bit = 5; bit >= 0; --bit) text += logic(prefix + std::to_string(bit), (code >> bit) & 1, vdd);
    return text;
}

// What the four phase buffers drive in the lane: three slicers a phase, and
// the clock pins of three threshold DACs and of the demux. The DAC and demux
// pins are stood in for by their input gates (DAC: an inverter of 0.84/0.42 um
// and two 1 um steering nfets; demux: one inverter of 1.68/0.84 um), since the
// whole blocks would triple the run time for the same load.
std::string clock_loads() {
    std::ostringstream text;
    text << "vscm scm 0 1.2\n";
    const char* clocks[4] = {"ck0", "ck90", "ck180", "ck270"};
    for (int k = 0; k < 12; ++k) {
        const char* ck = clocks[k / 3];
        text << "xls" << k << " scm scm " << ck << " vdd lq" << k << " lqb" << k << " ldp" << k << " ldn" << k << " vdd 0 slicer\n"
             << "xlip" << k << " lib" << k << " " << ck << " vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
             << "xlin" << k << " lib" << k << " " << ck << " 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
             << "xlsp" << k << " vdd " << ck << " lsp" << k << " 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             << "xlsn" << k << " vdd " << ck << " lsn" << k << " 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             << "clsp" << k << " lsp" << k << " 0 2f\nclsn" << k << " lsn" << k << " 0 2f\n";
    }
    for (int k = 0; k < 4; ++k)
        text << "xldp" << k << " ldm" << k << " " << clocks[k] << " vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15\n"
             << "xldn" << k << " ldm" << k << " " << clocks[k] << " 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n";
    return text.str();
}

double threshold_of(const Setup& setup) { return setup.vdd / 2; }

}  // namespace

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
                       "xdll refclk en rate preset clken vbn ck0 ck90 ck180 ck270 wclk vctrl vdd 0 dll\n"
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

// ----------------------------------------------------------------------------
// Front end and slicers
// ----------------------------------------------------------------------------

FrontEnd choose_front_end(const Setup& setup) {
    const double launch = 3e-9, stop = launch + 9e-9;
    const auto symbols = pam4_symbols(prbs7_bits(2 * 127));
    FrontEnd best;
    double best_eye = -1e9;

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
        run_deck(setup, name, body);
        auto table = Table::read(setup.folder + "/" + name + ".txt");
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

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

LanePattern lane_pattern(int run_on) {
    LanePattern pattern;
    pattern.known = {3, 0, 3, 0, 0, 3, 3, 0};
    const int lead_in = 16;
    pattern.compared = 127;
    auto prbs = pam4_symbols(prbs7_bits(2 * (lead_in + pattern.compared + run_on)));
    pattern.symbols = pattern.known;
    pattern.symbols.insert(pattern.symbols.end(), prbs.begin(), prbs.end());
    pattern.first_compared = static_cast<int>(pattern.known.size()) + lead_in;
    return pattern;
}

LaneResult run_lane(const Setup& setup, const LaneSettings& settings) {
    const double reference_edge = 0.2e-9, start = 12e-9;
    const int run_on = 48;   // covers the pipeline latency plus one word (DR-10)
    auto pattern = lane_pattern(run_on);

    double first_launch = reference_edge + settings.launch_offset;
    while (first_launch < start) first_launch += unit_interval;
    double stop = first_launch + pattern.symbols.size() * unit_interval;

    std::vector<double> fractions;
    for (int symbol : pattern.symbols) fractions.push_back(level_fraction(symbol));

    std::ostringstream controls, loads;
    const char* slicers[3] = {"l", "m", "u"};
    for (int phase = 0; phase < 4; ++phase)
        for (int s = 0; s < 3; ++s)
            controls << threshold_bits("th" + std::to_string(phase) + slicers[s], settings.codes[s], setup.vdd);
    std::string thresholds_ports;
    for (int phase = 0; phase < 4; ++phase)
        for (const char* s : {"u", "m", "l"})
            for (int bit = 5; bit >= 0; --bit) thresholds_ports += " th" + std::to_string(phase) + s + std::to_string(bit);
    std::string data_ports;
    std::vector<std::string> saved{"vd", "v(xlane.ck0)", "v(xlane.ck90)", "v(xlane.ck180)", "v(xlane.ck270)", "v(clk250)", "i(vvdd)"};
    for (int bit = 15; bit >= 0; --bit) {
        data_ports += " d" + std::to_string(bit);
        loads << "cd" << bit << " d" << bit << " 0 20f\n";
        saved.push_back("v(d" + std::to_string(bit) + ")");
    }

    std::string stored;
    for (std::size_t k = 1; k < saved.size(); ++k) stored += " " + saved[k];
    std::string body = supply() + "iiref vdd iref 20u\n" + reference(full_period, 0.5, reference_edge, setup.vdd) +
                       transmitter(fractions, first_launch, 0.0) + channel(setup) +
                       logic("en", true, setup.vdd) + release("dll_en", reference_edge + 0.5 * full_period, setup.vdd) +
                       logic("rate", true, setup.vdd) +
                       logic("preset", false, setup.vdd) + logic("null", false, setup.vdd) + ctle_code(settings.ctle_code, setup.vdd) +
                       controls.str() +
                       "vrst rst_s 0 pwl(0 " + number(setup.vdd) + " 6n " + number(setup.vdd) + " 6.05n 0)\nrrst rst_s rst 1k\n" +
                       ".include \"" + setup.path("blocks/lane.sp") + "\"\n"
                       "xlane vdd 0 rxp rxn refclk iref en dll_en rate preset null c2 c1 c0" + thresholds_ports + "\n"
                       "+ rst" + data_ports + " clk250 wclk vctrl lane\n" +
                       loads.str() + "cclk250 clk250 0 20f\ncwclk wclk 0 20f\n" +
                       ".ic v(vctrl)=" + number(settings.vctrl) + "\n" +
                       transient(20e-12, stop) +
                       ".control\nsave v(xlane.sp) v(xlane.sn)" + stored + "\nrun\nlet vd = v(xlane.sp) - v(xlane.sn)\n" +
                       wrdata("lane.txt", saved) + ".endc\n";
    run_deck(setup, "lane", body);
    auto table = Table::read(setup.folder + "/lane.txt");
    double level = threshold_of(setup);

    // received symbols, one word a clk250 rising edge
    std::vector<int> received;
    for (double edge : crossings(table["v(clk250)"], level, Edge::rising, 8e-9, stop)) {
        for (int j = 0; j < 8; ++j) {
            int b1 = table["v(d" + std::to_string(2 * j + 1) + ")"].at(edge) > level;
            int b0 = table["v(d" + std::to_string(2 * j) + ")"].at(edge) > level;
            received.push_back(binary_level(b1, b0));
        }
    }

    LaneResult result;
    result.simulated_ns = stop * 1e9;
    result.symbols_simulated = static_cast<int>(pattern.symbols.size());
    int startup = static_cast<int>(first_launch / unit_interval);
    result.latency = find_latency(received, pattern.known, startup + 64);
    result.comparison = compare_symbols(received, pattern.symbols, result.latency, pattern.first_compared, pattern.compared);

    // slicer input at every sampling edge, matched to the sent symbols
    std::vector<double> edges;
    for (const char* clock : {"v(xlane.ck0)", "v(xlane.ck90)", "v(xlane.ck180)", "v(xlane.ck270)"}) {
        auto rising = crossings(table[clock], level, Edge::rising, first_launch, stop);
        edges.insert(edges.end(), rising.begin(), rising.end());
    }
    std::sort(edges.begin(), edges.end());
    std::vector<double> samples;
    for (double edge : edges) samples.push_back(table["vd"].at(edge));
    int shift = best_shift(samples, pattern.symbols, -4, 12);
    std::vector<double> window;
    std::vector<int> sent;
    for (std::size_t n = 0; n < samples.size(); ++n) {
        int s = static_cast<int>(n) - shift;
        if (s < pattern.first_compared || s >= pattern.first_compared + pattern.compared) continue;
        window.push_back(samples[n]);
        sent.push_back(pattern.symbols[s]);
    }
    result.eyes = eye_heights(window, sent);

    // compared symbols, as sent
    double from = first_launch + pattern.first_compared * unit_interval;
    double to = from + pattern.compared * unit_interval;

    // folded eye around the sampling edges, for the datasheet's plot
    {
        std::ofstream eye(setup.folder + "/eye.csv");
        eye << "time_from_sampling_ps,slicer_input_mv\n";
        const Trace& vd = table["vd"];
        for (std::size_t k = 0; k < vd.time.size(); ++k) {
            double t = vd.time[k];
            if (t < from || t > to) continue;
            auto next = std::lower_bound(edges.begin(), edges.end(), t);
            double nearest = next == edges.end() ? edges.back()
                           : next == edges.begin() ? *next
                           : (*next - t < t - *std::prev(next) ? *next : *std::prev(next));
            eye << (t - nearest) * 1e12 << "," << vd.value[k] * 1e3 << "\n";
        }
    }

    Trace drawn = table["i(vvdd)"];
    for (double& i : drawn.value) i = -i;
    result.energy_pj_per_bit = energy_per_bit(drawn, setup.vdd, from, to, 2.0 / unit_interval) * 1e12;
    return result;
}

}  // namespace rx
