// ============================================================================
// pattern.hpp    PRBS7 bits and Gray-mapped PAM4 symbols
// ============================================================================
#pragma once

#include <cstdint>
#include <vector>

namespace rx {

// x^7 + x^6 + 1, period 127
std::vector<int> prbs7_bits(std::size_t count, std::uint8_t seed = 0x7f);

// Pairs taken most significant bit first; Gray levels 00, 01, 11, 10 from
// lowest to highest.
int gray_level(int msb, int lsb);
std::vector<int> pam4_symbols(const std::vector<int>& bits);

// Binary level out of the decode (b1 = t1, b0 = t0 ^ t1 ^ t2)
int binary_level(int b1, int b0);

// Level in units of the outer amplitude: -1, -1/3, +1/3, +1
double level_fraction(int symbol);

}  // namespace rx
