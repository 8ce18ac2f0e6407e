// ============================================================================
// simulation.cpp    link model clocked around rx_logic
// ============================================================================
#include "simulation.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

#include "../src/pattern.hpp"

namespace rx {

namespace {

constexpr int latency_symbols = 8;      // sampling to the demux output
constexpr double clk250_phase = 0.37;   // first clk250 edge after the release, in reference periods

}  // namespace

LinkSimulation::LinkSimulation(const ModelParameters& parameters, Logic& logic, const ModelSetup& setup)
    : parameters_(parameters), logic_(logic), setup_(setup), random_(setup.seed) {
    prbs_ = pam4_symbols(prbs7_bits(2 * 127));
    if (setup_.nine_db && setup_.responses) throw std::invalid_argument("LinkSimulation: 9 dB channel and own responses together");
}

// ----------------------------------------------------------------------------
// Port and far end
// ----------------------------------------------------------------------------

void LinkSimulation::reference(int rate) {
    if (rate != full_rate && rate != half_rate) throw std::invalid_argument("reference: rate must be 0 (half) or 1 (full)");
    if (rate == reference_rate_) return;
    if (pins_.dll_en) line_ = Line::slipped, slip_at_ = now_ + parameters_.slip_time;
    long sent = symbol_base_ + static_cast<long>(std::floor((now_ - symbol_origin_) / timing(reference_rate_).unit_interval));
    reference_rate_ = rate;
    symbol_base_ = (std::max(sent, next_decision_) / 4 + 4) * 4;
    symbol_origin_ = now_;
    next_decision_ = symbol_base_;
}

void LinkSimulation::far_end(FarEnd data) { far_end_ = data; }

void LinkSimulation::lose_edge() {
    if (line_ == Line::locking || line_ == Line::locked) {
        line_ = Line::slipped;
        slip_at_ = now_ + parameters_.slip_time;
    }
}

void LinkSimulation::drift_into_window(bool drifted) { drifted_ = drifted; }

double LinkSimulation::threshold(int slicer, int code) const {
    const auto& curve = setup_.mismatch ? parameters_.theta_sample[slicer] : parameters_.theta_nominal;
    return curve[code] + setup_.extra_offset[slicer];
}

void LinkSimulation::clear_counts() { words_ = word_errors_ = restarts_ = bad_releases_ = symbols_simulated_ = 0; }

// ----------------------------------------------------------------------------
// Control domain
// ----------------------------------------------------------------------------

void LinkSimulation::reset() {
    pins_.rst_n = false;
    step(4);
    pins_.rst_n = true;
}

void LinkSimulation::step(long wclk_cycles) {
    const double never = std::numeric_limits<double>::infinity();
    for (long edges = 0; edges < 2 * wclk_cycles;) {
        double clk250 = clk250_running_ ? next_clk250_ : never;
        if (clk250 < next_wclk_) {
            edge_clk250(!pins_.clk250);
        } else {
            edge_wclk(!wclk_level_);
            ++edges;
        }
    }
}

void LinkSimulation::write(int address, int value) {
    pins_.reg_write = true;
    pins_.reg_address = address;
    pins_.reg_wdata = value;
    step(1);
    pins_.reg_write = false;
}

int LinkSimulation::read(int address) {
    pins_.reg_address = address;
    logic_.eval(pins_);
    return pins_.reg_rdata;
}

void LinkSimulation::edge_wclk(bool rising) {
    now_ = next_wclk_;
    wclk_level_ = rising;
    pins_.wclk = rising;
    pins_.slip = (line_ == Line::slipped && now_ >= slip_at_) || (drifted_ && !pins_.dll_en);
    logic_.eval(pins_);
    update_line();
    next_wclk_ = now_ + 2 * timing(reference_rate_).period;
    if (rising) {
        ++wclk_count_;
        if (on_wclk) on_wclk();
    }
}

// The line is judged at every wclk edge from the restart pins. A release
// without a preset, with a line that was not empty, or in the wrong band
// mis-pairs the PFD, which ends in a slip.
void LinkSimulation::update_line() {
    const double period = timing(reference_rate_).period;

    if (!pins_.dll_en) {
        if (last_dll_en_) {
            line_ = Line::stopped;
            stopped_since_ = now_;
            preset_seen_ = false;
        }
        if (pins_.dll_preset) preset_seen_ = true, drifted_ = false;
    } else if (!last_dll_en_) {
        ++restarts_;
        bool empty = now_ - stopped_since_ >= period;
        if (preset_seen_ && empty && !pins_.dll_preset && pins_.rate == (reference_rate_ == full_rate)) {
            line_ = Line::locking;
            locked_at_ = now_ + parameters_.relock_cycles[reference_rate_] * period;
        } else {
            ++bad_releases_;
            line_ = Line::slipped;
            slip_at_ = now_ + parameters_.slip_time;
        }
    } else if (pins_.rate != (reference_rate_ == full_rate) && line_ != Line::slipped) {
        line_ = Line::slipped;
        slip_at_ = now_ + parameters_.slip_time;
    }
    last_dll_en_ = pins_.dll_en;

    bool running = pins_.dll_en && pins_.analog_en;
    if (running && !clk250_running_) {
        next_clk250_ = now_ + clk250_phase * period;
        pins_.clk250 = false;
    }
    clk250_running_ = running;
}

// ----------------------------------------------------------------------------
// Data domain
// ----------------------------------------------------------------------------

void LinkSimulation::edge_clk250(bool rising) {
    now_ = next_clk250_;
    if (line_ == Line::locking && now_ >= locked_at_) line_ = Line::locked;
    pins_.clk250 = rising;
    if (!rising) launch_word();
    logic_.eval(pins_);
    if (rising) check_word();
    next_clk250_ = now_ + timing(reference_rate_).period;
}

void LinkSimulation::update_taps() {
    int rate = reference_rate_, code = pins_.ctle_code;
    if (rate == taps_rate_ && code == taps_code_) return;
    const PulseResponse& response = setup_.responses ? (*setup_.responses)[code]
                                  : setup_.nine_db  ? parameters_.response_9db[code]
                                                    : parameters_.response[rate][code];
    auto instants = phase_instants(parameters_, rate, setup_.t0[rate][code]);
    for (int p = 0; p < 4; ++p) taps_[p] = taps(response, instants[p], timing(rate).unit_interval);
    taps_rate_ = rate;
    taps_code_ = code;
}

double LinkSimulation::fraction(long n) {
    if (n < 0) return 0;
    while (static_cast<long>(fractions_.size()) <= n) {
        long m = static_cast<long>(fractions_.size());
        int level = -1;
        if (far_end_ == FarEnd::prbs && !pins_.tx_idle) level = prbs_[m % 127];
        if (far_end_ == FarEnd::random && !pins_.tx_idle) level = static_cast<int>(random_() >> 62);
        if (far_end_ == FarEnd::stuck_low && !pins_.tx_idle) level = 0;
        fractions_.push_back(level < 0 ? 0.0 : level_fraction(level));
        levels_.push_back(level);
    }
    return fractions_[n];
}

int LinkSimulation::decide_symbol(long n, int phase) {
    ++symbols_simulated_;
    if (line_ != Line::locked) return static_cast<int>(random_() >> 62);

    update_taps();
    const Taps& h = taps_[phase];
    for (int k = h.first; k < h.first + static_cast<int>(h.value.size()); ++k) fraction(n - k);
    double y = 0;
    if (!pins_.null_en) {
        y = slicer_input(fractions_, n, h);
        if (setup_.noise) y += slicer_slope(fractions_, n, h) * parameters_.jitter_sigma * gauss_(random_);
    }
    if (setup_.noise) y += parameters_.noise_sigma[pins_.ctle_code] * gauss_(random_);

    double band = setup_.noise ? parameters_.decision_band : 0.0;
    std::array<int, 3> t{};
    for (int s = 0; s < 3; ++s) t[s] = decide(y, threshold(3 * phase + s, pins_.thresholds[3 * phase + s]), band, random_);
    return decoded_level(t[0], t[1], t[2]);
}

// Symbol n of the far end is sampled by phase n mod 4 and leaves the demux a
// fixed latency later; symbols of a stopped clock are skipped.
void LinkSimulation::launch_word() {
    double unit_interval = timing(reference_rate_).unit_interval;
    long sent = symbol_base_ + static_cast<long>(std::floor((now_ - symbol_origin_) / unit_interval));
    long newest = sent - latency_symbols;
    if (next_decision_ < newest - 16) next_decision_ = ((newest - 16 - symbol_base_) / 8) * 8 + symbol_base_;

    std::array<int, 8> levels{};
    for (int j = 0; j < 8; ++j, ++next_decision_) {
        levels[j] = decide_symbol(next_decision_, static_cast<int>((next_decision_ - symbol_base_) % 4));
    }
    pins_.d = pack_word(levels);
}

void LinkSimulation::check_word() {
    if (!pins_.word_valid) return;
    std::array<int, 16> received{};
    for (int i = 0; i < 16; ++i) received[i] = gray_level((pins_.word >> (2 * i + 1)) & 1, (pins_.word >> (2 * i)) & 1);

    bool error_free = false;
    for (long last = next_decision_ - 1; last >= next_decision_ - 64 && !error_free; --last) {
        if (last - 15 < 0) break;
        bool all = true;
        for (int i = 0; i < 16 && all; ++i) {
            long n = last - 15 + i;
            fraction(n);
            all = levels_[n] == received[i];
        }
        error_free = all;
    }
    ++words_;
    if (!error_free) ++word_errors_;
    if (on_word) on_word({now_, wclk_count_, error_free});
}

}  // namespace rx
