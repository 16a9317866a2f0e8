#pragma once

#include <vector>

namespace jelvar {

// PRBS7, x^7 + x^6 + 1, as a Fibonacci register of 7 bits. Each step forms
// b = s[6] ^ s[5], shifts s left by one with b entering at s[0], and emits b.
// The default seed is all ones (0x7f). Throws on a seed of zero or above 0x7f.
std::vector<int> prbs7_bits(int count, unsigned seed = 0x7f);

// Gray-coded PAM4 level of a bit pair, MSB first:
// 00 -> -3, 01 -> -1, 11 -> +1, 10 -> +3.
int pam4_gray(int msb, int lsb);

// The 127-symbol pattern: 254 bits (two PRBS7 periods, seed 0x7f) taken in
// pairs, MSB first, and Gray-coded. Levels are in {-3, -1, 1, 3}; -3 occurs
// 31 times and the other levels 32 times each.
std::vector<int> prbs7_pam4();

}  // namespace jelvar
