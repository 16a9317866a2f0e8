#include "jelvar/prbs.hpp"

#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

[[noreturn]] void fail(int line, const std::string& what) {
    throw std::runtime_error(std::string(__FILE__) + ":" + std::to_string(line) + ": " + what);
}

}  // namespace

std::vector<int> prbs7_bits(int count, unsigned seed) {
    if (count < 0) fail(__LINE__, "negative bit count " + std::to_string(count));
    if (seed == 0 || seed > 0x7f) fail(__LINE__, "PRBS7 seed must be 1 to 0x7f, got " + std::to_string(seed));

    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = seed;
    for (int i = 0; i < count; ++i) {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | bit) & 0x7fu;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

int pam4_gray(int msb, int lsb) {
    if ((msb != 0 && msb != 1) || (lsb != 0 && lsb != 1))
        fail(__LINE__, "bit pair must be 0 or 1, got " + std::to_string(msb) + std::to_string(lsb));
    static const int level[2][2] = {{-3, -1}, {3, 1}};
    return level[msb][lsb];
}

std::vector<int> prbs7_pam4() {
    const std::vector<int> bits = prbs7_bits(2 * 127);
    std::vector<int> levels;
    levels.reserve(127);
    for (std::size_t i = 0; i + 1 < bits.size(); i += 2) levels.push_back(pam4_gray(bits[i], bits[i + 1]));
    return levels;
}

}  // namespace jelvar
