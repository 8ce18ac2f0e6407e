// ============================================================================
// test_power.cpp    mode power window against the word clock
// ============================================================================
#include "../src/power_bench.hpp"
#include "check.hpp"

using namespace rx;

namespace {

// On a 10 ps grid: 100 points a nanosecond, 800 a word clock cycle of 8 ns
const double word = 8e-9, step = 10e-12;

// Word clock rising at 0.5 ns and every cycle after it, from 0 to `end` ns;
// stopped low from `stops` ns on
Trace word_clock(int end, int stops = 1000) {
    Trace trace;
    for (int k = 0; k <= 100 * end; ++k) {
        trace.time.push_back(k * step);
        trace.value.push_back(k < 100 * stops && (k + 800 - 50) % 800 < 400 ? 1.8 : 0.0);
    }
    return trace;
}

// Supply current of `low` amperes up to `change` ns, `high` after it, with a
// pulse of `pulse` amperes and 100 ps at every nanosecond
Trace current(int end, double low, double high, int change, double pulse = 1e-3) {
    Trace trace;
    for (int k = 0; k <= 100 * end; ++k) {
        trace.time.push_back(k * step);
        trace.value.push_back((k < 100 * change ? low : high) + (k % 100 < 10 ? pulse : 0.0));
    }
    return trace;
}

}  // namespace

TEST(mode_power_averages_whole_word_clock_cycles) {
    // 10 mA plus 0.1 mA of pulses, at 1.8 V
    ModePower power = mode_power(current(40, 10e-3, 10e-3, 0), word_clock(40), 1.8, 0.9, 16e-9, word, 2);
    EXPECT_NEAR(power.power, 1.8 * 10.1e-3, 1e-7);
    EXPECT_NEAR(power.from, 16e-9, 1e-18);
    EXPECT_NEAR(power.to, 32e-9, 1e-18);
    EXPECT_NEAR(power.trend, 0, 1e-4);
}

TEST(mode_power_trend_across_the_window) {
    // 20 mA until 20 ns, 10 mA after: 20.1 and 10.1 mA in the halves of the
    // window, less the 10 ps ramp of the step
    ModePower power = mode_power(current(40, 20e-3, 10e-3, 20), word_clock(40), 1.8, 0.9, 16e-9, word, 1);
    EXPECT_NEAR(power.power, 1.8 * 15.1e-3, 2e-5);
    EXPECT_NEAR(power.trend, -10.0 / 15.1, 1e-3);
}

TEST(mode_power_refuses_a_stopped_word_clock_or_a_short_trace) {
    Trace drawn = current(40, 10e-3, 10e-3, 0);
    EXPECT_THROWS(mode_power(drawn, word_clock(40, 20), 1.8, 0.9, 16e-9, word, 2));
    EXPECT_THROWS(mode_power(drawn, word_clock(40), 1.8, 0.9, 30e-9, word, 2));
    EXPECT_THROWS(mode_power(drawn, word_clock(40), 1.8, 0.9, -2e-9, word, 1));
    EXPECT_THROWS(mode_power(drawn, word_clock(40), 1.8, 0.9, 16e-9, 0, 1));
    EXPECT_THROWS(mode_power(drawn, word_clock(40), 1.8, 0.9, 16e-9, word, 0));
    EXPECT_THROWS(mode_power(current(40, 0, 0, 0, 0), word_clock(40), 1.8, 0.9, 8e-9, word, 1));
}
