// ============================================================================
// deck.cpp    pieces of the benches' ngspice decks
// ============================================================================
#include "deck.hpp"

#include <sstream>

namespace rx {

std::string supply() { return "vvdd vdd 0 {vdd}\n"; }

std::string transient(double step, double stop) { return ".options klu\n.tran " + number(step) + " " + number(stop) + "\n"; }

std::string level(const std::string& node, double volts) {
    return "v" + node + " " + node + "_s 0 " + number(volts) + "\nr" + node + " " + node + "_s " + node + " 1k\n";
}

std::string logic(const std::string& node, bool high, double vdd) { return level(node, high ? vdd : 0.0); }

std::string release(const std::string& node, double at, double vdd) {
    return "v" + node + " " + node + "_s 0 pwl(0 0 " + number(at) + " 0 " + number(at + 50e-12) + " " + number(vdd) + ")\nr" +
           node + " " + node + "_s " + node + " 1k\n";
}

std::string steps(const std::string& node, bool initial, const std::vector<std::pair<double, bool>>& changes, double vdd) {
    const double edge = 50e-12;
    std::vector<std::pair<double, double>> points{{0, initial ? vdd : 0.0}};
    bool state = initial;
    for (const auto& [time, high] : changes) {
        if (high == state) continue;
        points.push_back({time, state ? vdd : 0.0});
        points.push_back({time + edge, high ? vdd : 0.0});
        state = high;
    }
    if (points.size() == 1) points.push_back({1e-6, points[0].second});
    return "v" + node + " " + node + "_s 0 " + pwl(points) + "\nr" + node + " " + node + "_s " + node + " 1k\n";
}

std::string bias_block() {
    return "iiref vdd iref 20u\n"
           "xbias iref vdd vbn vcm vdd 0 bias\n";
}

std::string reference(double period, double duty, double first_edge, double vdd) {
    double edge = 50e-12, width = duty * period - edge;
    return "vrefclk refclk_s 0 pulse(0 " + number(vdd) + " " + number(first_edge) + " " + number(edge) + " " + number(edge) +
           " " + number(width) + " " + number(period) + ")\nrrefclk refclk_s refclk 50\n";
}

std::string phase_clock(const std::string& p, double first, double vdd) {
    return "vck" + p + " cks" + p + " 0 pulse(0 " + number(vdd) + " " + number(first) + " 40p 40p 0.96n 2n)\n"
           "rck" + p + " cks" + p + " cka" + p + " 100\n"
           "xo1n" + p + " z" + p + " cka" + p + " 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
           "xo1p" + p + " z" + p + " cka" + p + " vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18\n"
           "xo2n" + p + " ckg" + p + " z" + p + " 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
           "xo2p" + p + " ckg" + p + " z" + p + " vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.78 ps=19.78\n"
           "cwg" + p + " ckg" + p + " 0 10f\n"
           "xpb" + p + " ckg" + p + " en ck" + p + " vdd 0 phase_buf\n"
           "xdmp" + p + " dmb" + p + " ck" + p + " vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n"
           "xdmn" + p + " dmb" + p + " ck" + p + " 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n";
}

std::string wrdata(const std::string& file, const std::vector<std::string>& vectors) {
    std::string text = "set wr_singlescale\nset wr_vecnames\nset numdgt=10\nwrdata " + file;
    for (const auto& vector : vectors) text += " " + vector;
    return text + "\n";
}

std::string transmitter(const std::vector<double>& fractions, double start, double idle, double symbol) {
    // EMF of each leg swings +-swing/2 at the outer levels, so swing reaches a matched 100 ohm load
    auto leg = [](double fraction, double sign) { return 0.9 + sign * 0.5 * tx_swing * fraction; };
    std::vector<std::pair<double, double>> p{{0, leg(idle, 1)}}, n{{0, leg(idle, -1)}};
    double last = idle;
    for (std::size_t k = 0; k < fractions.size(); ++k) {
        if (fractions[k] == last) continue;
        double t = start + k * symbol;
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

std::string line_and_loads() {
    return "xline refa rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd 0 vcdl\n"
           "cw_tap0 tap0 0 5f\ncw_tap1 tap1 0 5f\ncw_tap2 tap2 0 5f\ncw_tap3 tap3 0 5f\ncw_tap4 tap4 0 10f\n"
           "xpfd tap0 tap4 pfd_en up dn upb dnb vdd 0 pfd\n"
           "xgen tap1 tap2 tap3 tap4 g0 g90 g180 g270 vdd 0 clock_gen\n";
}

// What the four phase buffers drive in the lane: three slicers a phase, and
// the clock pins of three threshold DACs and of the demux. The DAC and demux
// pins are stood in for by their input gates (DAC: an inverter of 0.42/1 um
// and two 3 um lvt steering nfets; demux: one inverter of 1.68/0.84 um), since
// the whole blocks would triple the run time for the same load.
//
// The three slicers of a phase see one input, so one instance with m=3 stands
// for them, and the DAC gates likewise. ngspice carried an instance's m down
// to the devices inside the slicer only for the device types that the deck
// also calls with m= on a line of its own (the kit's devices are subcircuits
// too), so the DAC gates keep m=3 on all three types that the slicer uses.
std::string clock_loads() {
    std::ostringstream text;
    text << "vscm scm 0 1.2\nvsteer steer 0 0.5\n";
    const char* clocks[4] = {"ck0", "ck90", "ck180", "ck270"};
    for (int k = 0; k < 4; ++k) {
        const char* ck = clocks[k];
        text << "xls" << k << " scm scm " << ck << " vdd lq" << k << " lqb" << k << " ldp" << k << " ldn" << k << " vdd 0 slicer m=3\n"
             << "xlip" << k << " lib" << k << " " << ck << " vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3\n"
             << "xlin" << k << " lib" << k << " " << ck << " 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=3\n"
             << "xlsp" << k << " vdd " << ck << " steer 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3\n"
             << "xlsn" << k << " vdd " << ck << " steer 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3\n"
             << "xldp" << k << " ldm" << k << " " << ck << " vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15\n"
             << "xldn" << k << " ldm" << k << " " << ck << " 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n";
    }
    return text.str();
}

double threshold_of(const Setup& setup) { return setup.vdd / 2; }

}  // namespace rx
