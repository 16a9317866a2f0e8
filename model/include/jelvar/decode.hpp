// Thermometer decode, bank interleave and pattern comparison
#pragma once

#include <array>
#include <cstddef>
#include <utility>
#include <vector>

#include "jelvar/wave.hpp"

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

struct WordWindow {
    double start = 0.0;        // s, first pha0 edge read
    double stop = 0.0;         // s, end of the run
    double word_period = 0.0;  // s, one demux word
};

// Demux word bits of both banks. words holds 24 waves: bank A's q_j of slicer k at 4k + j,
// then bank B's at 12 + 4k + j. Each pha0 rising edge at or after start, and the first
// phb0 rising edge after it, are read half a word later, so bank B's word holds the
// symbols that follow bank A's; a pair whose read falls within 10 ps of stop is dropped.
// Throws on a wrong number of words or when no pair is read.
std::pair<BankBits, BankBits> bank_bits(const std::vector<Wave>& words, const Wave& pha0,
                                        const Wave& phb0, double threshold,
                                        const WordWindow& window);

}  // namespace jelvar
