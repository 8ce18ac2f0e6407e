// ============================================================================
// rxbench.cpp    block, DLL, channel and lane benches of the slice
// ============================================================================
#include <algorithm>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <future>
#include <iostream>
#include <stdexcept>
#include <string>
#include <sys/resource.h>

#include "../src/spectrum.hpp"
#include "../src/dll_bench.hpp"
#include "../src/front_end.hpp"
#include "../src/lane_bench.hpp"
#include "../src/slicer_bench.hpp"
#include "../src/wake_bench.hpp"

using namespace rx;

namespace {

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

// ----------------------------------------------------------------------------
// Settings from the blocks at this corner (DR-3: no model yet)
// ----------------------------------------------------------------------------

struct Derived {
    LineDelay full;
    DllRun clocks;
    FrontEnd front;
    std::map<int, double> thresholds;
    LaneSettings lane;
};

Derived derive(const Setup& setup, bool print) {
    Derived d;

    // the three groups share nothing, so their decks run side by side
    auto front = std::async(std::launch::async, [&] { return choose_front_end(setup); });
    auto thresholds = std::async(std::launch::async, [&] { return slicer_thresholds(setup, {0, 16, 32, 48, 63}); });
    d.full = settle_vctrl(setup, full_period, 1);
    d.clocks = run_dll(setup, full_period, 0.5, 1, d.full.vctrl, 24, 8);
    d.front = front.get();
    d.thresholds = thresholds.get();

    d.lane.vctrl = d.full.vctrl;
    d.lane.ctle_code = d.front.code;
    for (int b = 0; b < 3; ++b) d.lane.codes[b] = code_for(d.thresholds, d.front.thresholds[b]);
    double offset = std::fmod(d.clocks.clk0_delay - d.front.offset, unit_interval);
    d.lane.launch_offset = offset < 0 ? offset + unit_interval : offset;

    if (print) {
        figure("vctrl_full_v", d.full.vctrl);
        figure("clk0_delay_ps", d.clocks.clk0_delay * 1e12);
        figure("ctle_code", d.front.code);
        for (int code = 0; code < 8; ++code) figure("estimated_eye_code" + std::to_string(code) + "_mv", d.front.smallest_eye[code] * 1e3);
        figure("sample_after_launch_ps", d.front.offset * 1e12);
        for (const auto& [code, volts] : d.thresholds) figure("threshold_code" + std::to_string(code) + "_mv", volts * 1e3);
        figure("code_lower", d.lane.codes[0]);
        figure("code_middle", d.lane.codes[1]);
        figure("code_upper", d.lane.codes[2]);
        figure("sampling_offset_ps", d.lane.launch_offset * 1e12);
    }
    return d;
}

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

int blocks() {
    Setup setup = Setup::from_environment();
    Derived d = derive(setup, true);
    figure("dll_duty_error_pct", d.clocks.errors.duty_error_pct);
    figure("dll_phase_error_deg", d.clocks.errors.phase_error_deg);
    LineDelay half = settle_vctrl(setup, 2 * full_period, 0);
    figure("vctrl_half_v", half.vctrl);
    return 0;
}

int lane() {
    Setup setup = Setup::from_environment();
    Derived d = derive(setup, false);
    LaneResult result = run_lane(setup, d.lane);
    figure("symbol_errors", result.comparison.errors);
    figure("symbols_compared", result.comparison.compared);
    figure("latency_symbols", result.latency);
    figure("eye_height_lower_mv", result.eyes[0] * 1e3);
    figure("eye_height_middle_mv", result.eyes[1] * 1e3);
    figure("eye_height_upper_mv", result.eyes[2] * 1e3);
    figure("eye_height_min_mv", std::min({result.eyes[0], result.eyes[1], result.eyes[2]}) * 1e3);
    figure("sampling_offset_ps", d.lane.launch_offset * 1e12);
    figure("ctle_code", d.lane.ctle_code);
    figure("code_lower", d.lane.codes[0]);
    figure("code_middle", d.lane.codes[1]);
    figure("code_upper", d.lane.codes[2]);
    figure("vctrl_v", d.lane.vctrl);
    figure("energy_pj_per_bit", result.energy_pj_per_bit);
    figure("symbols_simulated", result.symbols_simulated);
    figure("bits_simulated", 2 * result.symbols_simulated);
    figure("simulated_ns", result.simulated_ns);
    return 0;
}

int dll() {
    Setup setup = Setup::from_environment();
    double fref = setup.parameter("fref_mhz") * 1e6, duty = setup.parameter("duty_pct") / 100;
    if (fref != 250e6 && fref != 500e6) throw std::runtime_error("fref_mhz must be 250 or 500");
    int rate = fref == 500e6 ? 1 : 0;
    double period = 1 / fref;
    LineDelay settled = settle_vctrl(setup, period, rate);
    const int cycles = rate ? 60 : 40, measured = 10;
    DllRun run = run_dll(setup, period, duty, rate, settled.vctrl, cycles, measured);
    figure("duty_error_pct", run.errors.duty_error_pct);
    figure("phase_error_deg", run.errors.phase_error_deg);
    figure("path_offset_ps", run.path_offset * 1e12);
    figure("clk0_delay_ps", run.clk0_delay * 1e12);
    figure("vctrl_settled_v", settled.vctrl);
    figure("vctrl_end_v", run.vctrl_end);
    figure("vctrl_drift_mv", run.vctrl_drift * 1e3);
    figure("cycles_run", run.cycles_run);
    figure("cycles_measured", run.errors.cycles);
    return 0;
}

// ----------------------------------------------------------------------------
// DLL restart, relock and slip
// ----------------------------------------------------------------------------

double cpu_minutes() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return (usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec)) / 60;
}

int rate_of(const Setup& setup) {
    double fref = setup.parameter("fref_mhz");
    if (fref != 250 && fref != 500) throw std::runtime_error("fref_mhz must be 250 or 500");
    return fref == 500 ? 1 : 0;
}

void print_relock(const std::string& prefix, const Relock& relock) {
    figure(prefix + "locked", relock.lock.locked);
    if (relock.lock.locked) figure(prefix + "relock_cycles", relock.lock.cycles);
    figure(prefix + "lock_periods", relock.final_periods);
    figure(prefix + "flag_cycles", relock.flag_cycles);
    figure(prefix + "cycles_run", relock.cycles_run);
}

// A run that ends unlocked prints what it has and fails the bench.
int dll_wake() {
    Setup setup = Setup::from_environment();
    int rate = rate_of(setup);
    double period = rate ? full_period : 2 * full_period;
    Relock relock = relock_from_preset(setup, period, 0.5, rate, release_phase, relock_run_cycles, "dll_wake");
    print_relock("", relock);
    figure("lock_bound_ps", relock.bound * 1e12);
    figure("cpu_minutes", cpu_minutes());
    if (!relock.lock.locked) throw std::runtime_error("no lock within " + std::to_string(relock.cycles_run) + " cycles");
    return 0;
}

int dll_cases(const std::string& group) {
    Setup setup = Setup::from_environment();
    if (group == "restart") {
        auto cases = restart_cases(setup, 1.5, 64);
        print_relock("running_", cases.running);
        print_relock("rate_change_", cases.rate_change);
        figure("no_restart_tripped", cases.no_restart.tripped);
        figure("no_restart_t_slip_ns", cases.no_restart.t_slip * 1e9);
        figure("no_restart_parked_vctrl_v", cases.no_restart.vctrl);
        figure("no_restart_margin_mv", cases.no_restart.margin * 1e3);
    } else if (group == "slip") {
        auto trips = slip_times(setup, rate_of(setup));
        for (int k = 0; k < 2; ++k) {
            std::string name = k == 0 ? "dropped_" : "added_";
            figure(name + "tripped", trips[k].tripped);
            figure(name + "t_slip_ns", trips[k].t_slip * 1e9);
            figure(name + "parked_vctrl_v", trips[k].vctrl);
            figure(name + "margin_mv", trips[k].margin * 1e3);
        }
    } else if (group == "phases") {
        int rate = rate_of(setup);
        double period = rate ? full_period : 2 * full_period;
        auto sweep = release_sweep(setup, period, 0.7, rate, 8, 64);
        int locked = 0, worst = 0;
        double lowest = 1e9, highest = 0;
        for (std::size_t k = 0; k < sweep.size(); ++k) {
            print_relock("phase" + std::to_string(k) + "_", sweep[k]);
            locked += sweep[k].lock.locked;
            if (sweep[k].lock.locked) worst = std::max(worst, sweep[k].lock.cycles);
            lowest = std::min(lowest, sweep[k].final_periods);
            highest = std::max(highest, sweep[k].final_periods);
        }
        figure("phases_locked", locked);
        figure("worst_relock_cycles", worst);
        figure("lowest_lock_periods", lowest);
        figure("highest_lock_periods", highest);
    } else {
        throw std::runtime_error("dll_cases takes restart, slip or phases");
    }
    figure("cpu_minutes", cpu_minutes());
    return 0;
}

int channel_check(const std::string& folder) {
    Setup setup;
    char* here = realpath(".", nullptr);
    if (!here) throw std::runtime_error("cannot resolve the working folder");
    setup.root = here;
    free(here);
    char* out = realpath(folder.c_str(), nullptr);
    if (!out) throw std::runtime_error("no folder " + folder);
    setup.folder = out;
    free(out);
    setup.vdd = 1.8;
    for (const auto& [name, loss_name] : {std::pair<std::string, std::string>{"channel_7db", "loss_7db"}, {"channel_9db", "loss_9db"}}) {
        // one deck: S21 on a 50 MHz grid, then the transient pulse through the same ports
        const double df = 50e6, width = unit_interval, start = 1e-9, edge = tx_edge;
        std::string body = ".include \"" + setup.path("channel/channel.sp") + "\"\n"
                           "vsp sp 0 dc 0 ac 0.5 pwl(0 0 " + number(start) + " 0 " + number(start + edge) + " 0.5 " +
                           number(start + width) + " 0.5 " + number(start + width + edge) + " 0)\n"
                           "vsn sn 0 dc 0 ac 0.5 180 pwl(0 0 " + number(start) + " 0 " + number(start + edge) + " -0.5 " +
                           number(start + width) + " -0.5 " + number(start + width + edge) + " 0)\n"
                           "rsp sp inp 50\nrsn sn inn 50\n"
                           "xch inp inn outp outn " + name + "\n"
                           "rlp outp 0 50\nrln outn 0 50\n"
                           ".control\n"
                           "ac lin 600 " + number(df) + " " + number(600 * df) + "\n"
                           "let sdd = 2 * (v(outp) - v(outn))\n"
                           "let sre = real(sdd)\nlet sim = imag(sdd)\n"
                           "set wr_singlescale\nset wr_vecnames\nset numdgt=10\n"
                           "wrdata " + name + "_ac.txt sre sim\n"
                           "meas ac loss_1ghz find vdb(sdd) at=1e9\n"
                           "tran 1p 18n\n"
                           "let vdiff = 2 * (v(outp) - v(outn))\n"
                           "wrdata " + name + "_tran.txt vdiff\n"
                           ".endc\n";
        std::string log = run_deck(setup, name, body);
        figure(loss_name + "_1ghz_db", -logged_value(log, "loss_1ghz"));

        auto ac = Table::read(folder + "/" + name + "_ac.txt");
        Response response = response_from_columns(ac["sre"].time, ac["sre"].value, ac["sim"].value);
        auto tran = Table::read(folder + "/" + name + "_tran.txt");
        Trapezoid pulse{1.0, start, width, edge};
        auto agreement = compare_pulse(tran["vdiff"], response, pulse, 0.5e-9, 18e-9, 2e-12);
        figure(loss_name + "_pulse_peak_mv", agreement.peak_transient * 1e3);
        figure(loss_name + "_pulse_peak_fft_mv", agreement.peak_spectral * 1e3);
        figure(loss_name + "_pulse_error_pct", agreement.worst_difference * 100);

        std::ofstream csv(folder + "/" + name + "_loss.csv");
        csv << "frequency_hz,sdd21_db\n";
        for (std::size_t k = 0; k < ac["sre"].time.size(); ++k) {
            double re = ac["sre"].value[k], im = ac["sim"].value[k];
            csv << ac["sre"].time[k] << "," << 10 * std::log10(re * re + im * im) << "\n";
        }
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::string usage = "usage: rxbench blocks | lane | dll | dll_wake | dll_cases restart|slip|phases | channel FOLDER";
    if (argc < 2) {
        std::cerr << usage << "\n";
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "blocks") return blocks();
        if (command == "lane") return lane();
        if (command == "dll") return dll();
        if (command == "dll_wake") return dll_wake();
        if (command == "dll_cases" && argc == 3) return dll_cases(argv[2]);
        if (command == "channel" && argc == 3) return channel_check(argv[2]);
        std::cerr << usage << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "rxbench " << command << ": " << error.what() << "\n";
        return 1;
    }
}
