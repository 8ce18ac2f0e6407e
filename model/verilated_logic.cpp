// ============================================================================
// verilated_logic.cpp    rx_logic through Verilator
// ============================================================================
#include "logic.hpp"

#include "Vrx_logic.h"
#include "verilated.h"

namespace rx {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vrx_logic(context_.get())) {}
    ~VerilatedLogic() override { top_->final(); }

    void eval(LogicPins& pins) override {
        top_->wclk = pins.wclk;
        top_->rst_n = pins.rst_n;
        top_->reg_write = pins.reg_write;
        top_->reg_address = pins.reg_address & 0xf;
        top_->reg_wdata = pins.reg_wdata & 0xff;
        top_->slip = pins.slip;
        top_->clk250 = pins.clk250;
        top_->d = pins.d;
        top_->eval();

        pins.reg_rdata = top_->reg_rdata;
        pins.ctle_code = top_->ctle_code;
        for (int i = 0; i < 12; ++i) {
            int bit = 6 * i, code = 0;
            for (int b = 0; b < 6; ++b, ++bit) code |= ((top_->thresholds[bit / 32] >> (bit % 32)) & 1) << b;
            pins.thresholds[i] = code;
        }
        pins.analog_en = top_->analog_en;
        pins.null_en = top_->null_en;
        pins.tx_idle = top_->tx_idle;
        pins.dll_en = top_->dll_en;
        pins.dll_preset = top_->dll_preset;
        pins.rate = top_->rate;
        pins.word = top_->word;
        pins.word_valid = top_->word_valid;
        pins.prbs_gen_symbols = top_->prbs_gen_symbols;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> verilated_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace rx
