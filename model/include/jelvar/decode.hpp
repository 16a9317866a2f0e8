// Thermometer decode, bank interleave and pattern comparison
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace jelvar {

// bits[k][n][j]: slicer k (0 lower, 1 middle, 2 upper threshold),
// 2 GHz cycle n, demux output q_j
using BankBits = std::array<std::vector<std::array<int, 4>>, 3>;

enum class BankOrder { a_first, b_first };

struct Alignment {
    BankOrder order = BankOrder::a_first;
    int word_phase = 0;
    std::size_t latency = 0;
};

struct Comparison {
    Alignment alignment;
    std::size_t symbol_errors = 0;
    std::size_t symbols_compared = 0;
};

// symbol 0..3 is the count of ones, so a bubble (0 1 0) reads as 1
int thermometer_decode(int lower, int middle, int upper);

// symbol 0..3 to level -3, -1, 1, 3 and back
int symbol_level(int symbol);
int level_symbol(int level);

// Levels of both banks in time order. In every cycle bank slot j takes
// q_((word_phase + j) mod 4), and each slot gives A then B (or B then A).
std::vector<int> interleave(const BankBits& bank_a, const BankBits& bank_b, BankOrder order,
                            int word_phase);

// Best of all 8 alignments and every cyclic latency of the pattern:
// decoded symbol i is compared with pattern[(i + latency) mod size].
// Throws below 127 compared symbols.
Comparison compare_pattern(const BankBits& bank_a, const BankBits& bank_b,
                           const std::vector<int>& pattern);

}  // namespace jelvar
