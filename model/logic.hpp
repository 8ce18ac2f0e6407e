// ============================================================================
// logic.hpp    pins of rx_logic and its Verilated instance
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <memory>

namespace rx {

struct LogicPins {
    // inputs
    bool wclk = false;
    bool rst_n = false;
    bool reg_write = false;
    int reg_address = 0;
    int reg_wdata = 0;
    bool slip = false;
    bool clk250 = false;
    std::uint16_t d = 0;

    // outputs
    int reg_rdata = 0;
    int ctle_code = 0;
    std::array<int, 12> thresholds{};       // slicer i = 3 * phase + s
    bool analog_en = false;
    bool null_en = false;
    bool tx_idle = false;
    bool dll_en = false;
    bool dll_preset = false;
    bool rate = false;
    std::uint32_t word = 0;
    bool word_valid = false;
    std::uint16_t prbs_gen_symbols = 0;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(LogicPins& pins) = 0;     // inputs in, settle, outputs out
};

std::unique_ptr<Logic> verilated_logic();

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------

namespace reg {

constexpr int control = 0, status = 1, cause = 2, slips = 3, code = 4, margin = 5, errors = 6, settle = 7;

constexpr int control_rate = 1, control_idle = 2, control_train = 4;

constexpr int status_trained = 1, status_cal_failed = 2, status_busy = 4, status_lock = 8, status_wake_done = 16,
              status_rate_refused = 32;

constexpr int cause_null = 1, cause_margin = 2, cause_rail = 4, cause_timeout = 8;

}  // namespace reg

}  // namespace rx
