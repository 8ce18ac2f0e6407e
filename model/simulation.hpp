// ============================================================================
// simulation.hpp    link model clocked around rx_logic
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <optional>
#include <random>
#include <vector>

#include "link.hpp"
#include "logic.hpp"

namespace rx {

enum class FarEnd { prbs, random, silent, stuck_low };

struct ModelSetup {
    bool mismatch = false;                              // theta_sample in place of theta_nominal
    bool nine_db = false;                               // 9 dB channel (full rate only)
    bool noise = true;                                  // noise, jitter and the decision band
    std::uint64_t seed = 1;
    std::array<std::array<double, 8>, 2> t0{};          // s, [rate][CTLE code], sampling offset of phase 0
    std::array<double, slicers> extra_offset{};         // V, added to a slicer's threshold
    std::optional<std::array<PulseResponse, 8>> responses;   // replaces the channel's responses at every rate
};

// One word out of the logic, as the bench sees it
struct WordSeen {
    double time = 0;
    long wclk_cycle = 0;
    bool error_free = false;
};

class LinkSimulation {
public:
    LinkSimulation(const ModelParameters& parameters, Logic& logic, const ModelSetup& setup);

    // port and far end
    void reference(int rate);                   // the port's clock; the far end follows it
    void far_end(FarEnd data);
    void lose_edge();                           // one reference pulse lost now
    void drift_into_window(bool drifted);       // vctrl floated into the slip window while stopped

    // control domain
    void reset();
    void step(long wclk_cycles = 1);
    void write(int address, int value);
    int read(int address);

    const LogicPins& pins() const { return pins_; }
    double now() const { return now_; }
    long wclk_cycle() const { return wclk_count_; }
    int reference_rate() const { return reference_rate_; }

    // counts since the last clear
    void clear_counts();
    long words_seen() const { return words_; }
    long words_in_error() const { return word_errors_; }
    long restarts() const { return restarts_; }
    long bad_releases() const { return bad_releases_; }
    long symbols_simulated() const { return symbols_simulated_; }

    std::function<void(const WordSeen&)> on_word;
    std::function<void()> on_wclk;

    double threshold(int slicer, int code) const;

private:
    enum class Line { stopped, locking, locked, slipped };

    void edge_wclk(bool rising);
    void edge_clk250(bool rising);
    void update_line();
    void update_taps();
    double fraction(long n);
    int decide_symbol(long n, int phase);
    void launch_word();
    void check_word();

    const ModelParameters& parameters_;
    Logic& logic_;
    ModelSetup setup_;
    LogicPins pins_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    double now_ = 0;
    long wclk_count_ = 0;
    int reference_rate_ = full_rate;
    double next_wclk_ = 0;
    double next_clk250_ = 0;
    bool wclk_level_ = false;
    bool clk250_running_ = false;

    // far end: symbol n is sent at symbol_origin_ + (n - symbol_base_) UI
    FarEnd far_end_ = FarEnd::prbs;
    long symbol_base_ = 0;
    double symbol_origin_ = 0;
    std::vector<double> fractions_;
    std::vector<int> levels_;                   // -1 while the far end is idle
    std::vector<int> prbs_;

    // line
    Line line_ = Line::stopped;
    double locked_at_ = 0;
    double slip_at_ = 0;
    double stopped_since_ = 0;
    bool preset_seen_ = false;
    bool drifted_ = false;
    bool last_dll_en_ = false;

    // data path
    int taps_rate_ = -1, taps_code_ = -1;
    std::array<Taps, 4> taps_;
    long next_decision_ = 0;                    // symbol index of the next decision

    long words_ = 0, word_errors_ = 0, restarts_ = 0, bad_releases_ = 0, symbols_simulated_ = 0;
};

}  // namespace rx
