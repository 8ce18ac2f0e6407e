// ============================================================================
// test_pattern.cpp    PRBS7 and PAM4 mapping
// ============================================================================
#include "../src/pattern.hpp"
#include "check.hpp"

using namespace rx;

TEST(prbs7_has_period_127_and_balance) {
    auto bits = prbs7_bits(3 * 127);
    for (std::size_t n = 0; n + 127 < bits.size(); ++n) EXPECT(bits[n] == bits[n + 127]);
    bool shorter = true;
    for (int p : {7, 9, 21, 63}) {
        shorter = true;
        for (std::size_t n = 0; n + p < 127; ++n) shorter = shorter && bits[n] == bits[n + p];
        EXPECT(!shorter);
    }
    int ones = 0;
    for (int n = 0; n < 127; ++n) ones += bits[n];
    EXPECT(ones == 64);
}

TEST(prbs7_follows_its_polynomial) {
    // x^7 + x^6 + 1: s[n] = s[n-6] ^ s[n-7]; x^7 + x + 1 would not hold this
    auto bits = prbs7_bits(300);
    for (std::size_t n = 7; n < bits.size(); ++n) EXPECT(bits[n] == (bits[n - 6] ^ bits[n - 7]));
}

TEST(prbs7_longest_runs) {
    auto bits = prbs7_bits(2 * 127);
    int run = 0, longest_ones = 0, longest_zeros = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        run = (n > 0 && bits[n] == bits[n - 1]) ? run + 1 : 1;
        (bits[n] ? longest_ones : longest_zeros) = std::max(bits[n] ? longest_ones : longest_zeros, run);
    }
    EXPECT(longest_ones == 7);
    EXPECT(longest_zeros == 6);
}

TEST(prbs7_rejects_zero_seed) { EXPECT_THROWS(prbs7_bits(10, 0)); }

TEST(gray_levels_in_order) {
    EXPECT(gray_level(0, 0) == 0);
    EXPECT(gray_level(0, 1) == 1);
    EXPECT(gray_level(1, 1) == 2);
    EXPECT(gray_level(1, 0) == 3);
    EXPECT_THROWS(gray_level(2, 0));
}

TEST(pam4_pairs_msb_first) {
    auto symbols = pam4_symbols({1, 0, 0, 1, 1, 1, 0, 0});
    EXPECT(symbols.size() == 4);
    EXPECT(symbols[0] == 3);
    EXPECT(symbols[1] == 1);
    EXPECT(symbols[2] == 2);
    EXPECT(symbols[3] == 0);
    EXPECT_THROWS(pam4_symbols({1, 0, 1}));
}

TEST(pam4_pattern_repeats_every_127_symbols) {
    auto symbols = pam4_symbols(prbs7_bits(4 * 127));
    for (std::size_t n = 0; n + 127 < symbols.size(); ++n) EXPECT(symbols[n] == symbols[n + 127]);
}

TEST(binary_level_of_decode) {
    EXPECT(binary_level(0, 0) == 0);
    EXPECT(binary_level(0, 1) == 1);
    EXPECT(binary_level(1, 0) == 2);
    EXPECT(binary_level(1, 1) == 3);
}

TEST(level_fractions) {
    EXPECT_NEAR(level_fraction(0), -1.0, 1e-12);
    EXPECT_NEAR(level_fraction(1), -1.0 / 3, 1e-12);
    EXPECT_NEAR(level_fraction(2), 1.0 / 3, 1e-12);
    EXPECT_NEAR(level_fraction(3), 1.0, 1e-12);
    EXPECT_THROWS(level_fraction(4));
}
