// ============================================================================
// pattern.cpp    PRBS7 bits and Gray-mapped PAM4 symbols
// ============================================================================
#include "pattern.hpp"

#include <stdexcept>

namespace rx {

std::vector<int> prbs7_bits(std::size_t count, std::uint8_t seed) {
    std::uint8_t state = seed & 0x7f;
    if (state == 0) throw std::invalid_argument("prbs7: the all-zero seed never leaves zero");

    std::vector<int> bits;
    bits.reserve(count);
    for (std::size_t n = 0; n < count; ++n) {
        int feedback = ((state >> 6) ^ (state >> 5)) & 1;
        bits.push_back(feedback);
        state = static_cast<std::uint8_t>(((state << 1) | feedback) & 0x7f);
    }
    return bits;
}

int gray_level(int msb, int lsb) {
    if ((msb | lsb) & ~1) throw std::invalid_argument("gray_level: bits must be 0 or 1");
    static const int level[2][2] = {{0, 1}, {3, 2}};
    return level[msb][lsb];
}

std::vector<int> pam4_symbols(const std::vector<int>& bits) {
    if (bits.size() % 2) throw std::invalid_argument("pam4_symbols: odd number of bits");
    std::vector<int> symbols;
    symbols.reserve(bits.size() / 2);
    for (std::size_t n = 0; n < bits.size(); n += 2) symbols.push_back(gray_level(bits[n], bits[n + 1]));
    return symbols;
}

int binary_level(int b1, int b0) {
    if ((b1 | b0) & ~1) throw std::invalid_argument("binary_level: bits must be 0 or 1");
    return 2 * b1 + b0;
}

double level_fraction(int symbol) {
    if (symbol < 0 || symbol > 3) throw std::invalid_argument("level_fraction: symbol out of 0..3");
    return (2.0 * symbol - 3.0) / 3.0;
}

}  // namespace rx
