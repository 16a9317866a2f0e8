#include "jelvar/decode.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace jelvar;

namespace {

// own pseudo-random 127-level pattern, enough to make every alignment distinct
std::vector<int> test_pattern()
{
    std::vector<int> pattern;
    unsigned state = 12345;
    for (int i = 0; i < 127; ++i) {
        state = state * 1103515245u + 12345u;
        pattern.push_back(2 * int((state >> 16) % 4) - 3);
    }
    return pattern;
}

void put_symbol(BankBits& bank, std::size_t cycle, int q, int level)
{
    const int symbol = level_symbol(level);
    bank[0][cycle][q] = symbol >= 1;
    bank[1][cycle][q] = symbol >= 2;
    bank[2][cycle][q] = symbol >= 3;
}

// what the demux would hold for a stream in the given alignment
std::pair<BankBits, BankBits> encode(const std::vector<int>& pattern, std::size_t cycles,
                                     const Alignment& alignment)
{
    BankBits a, b;
    for (auto* bank : {&a, &b})
        for (auto& slicer : *bank)
            slicer.assign(cycles, {0, 0, 0, 0});
    BankBits& first = alignment.order == BankOrder::a_first ? a : b;
    BankBits& second = alignment.order == BankOrder::a_first ? b : a;
    for (std::size_t n = 0; n < cycles; ++n)
        for (int j = 0; j < 4; ++j) {
            const std::size_t i = 8 * n + 2 * j;
            const int q = (alignment.word_phase + j) % 4;
            put_symbol(first, n, q, pattern[(i + alignment.latency) % pattern.size()]);
            put_symbol(second, n, q, pattern[(i + 1 + alignment.latency) % pattern.size()]);
        }
    return {a, b};
}

}  // namespace

TEST(Decode, ThermometerCountsOnes)
{
    EXPECT_EQ(thermometer_decode(0, 0, 0), 0);
    EXPECT_EQ(thermometer_decode(1, 0, 0), 1);
    EXPECT_EQ(thermometer_decode(1, 1, 0), 2);
    EXPECT_EQ(thermometer_decode(1, 1, 1), 3);
    EXPECT_EQ(thermometer_decode(0, 1, 0), 1);
    EXPECT_EQ(thermometer_decode(0, 0, 1), 1);
    EXPECT_EQ(thermometer_decode(1, 0, 1), 2);
    EXPECT_EQ(thermometer_decode(0, 1, 1), 2);
    EXPECT_THROW(thermometer_decode(2, 0, 0), std::runtime_error);
    EXPECT_THROW(thermometer_decode(0, -1, 0), std::runtime_error);
}

TEST(Decode, SymbolLevels)
{
    EXPECT_EQ(symbol_level(0), -3);
    EXPECT_EQ(symbol_level(1), -1);
    EXPECT_EQ(symbol_level(2), 1);
    EXPECT_EQ(symbol_level(3), 3);
    EXPECT_EQ(level_symbol(-1), 1);
    EXPECT_EQ(level_symbol(3), 3);
    EXPECT_THROW(symbol_level(4), std::runtime_error);
    EXPECT_THROW(level_symbol(0), std::runtime_error);
    EXPECT_THROW(level_symbol(2), std::runtime_error);
}

TEST(Decode, InterleaveTakesWordPhaseAndBankOrder)
{
    BankBits a, b;
    for (auto* bank : {&a, &b})
        for (auto& slicer : *bank)
            slicer.assign(1, {0, 0, 0, 0});
    // A holds -3 -1 1 3 on q0..q3, B holds 3 3 -3 -3
    put_symbol(a, 0, 1, -1);
    put_symbol(a, 0, 2, 1);
    put_symbol(a, 0, 3, 3);
    put_symbol(b, 0, 0, 3);
    put_symbol(b, 0, 1, 3);

    EXPECT_EQ(interleave(a, b, BankOrder::a_first, 0),
              (std::vector<int>{-3, 3, -1, 3, 1, -3, 3, -3}));
    EXPECT_EQ(interleave(a, b, BankOrder::b_first, 0),
              (std::vector<int>{3, -3, 3, -1, -3, 1, -3, 3}));
    EXPECT_EQ(interleave(a, b, BankOrder::a_first, 1),
              (std::vector<int>{-1, 3, 1, -3, 3, -3, -3, 3}));
    EXPECT_THROW(interleave(a, b, BankOrder::a_first, 4), std::runtime_error);
}

TEST(Decode, FindsEveryAlignment)
{
    const auto pattern = test_pattern();
    for (BankOrder order : {BankOrder::a_first, BankOrder::b_first})
        for (int word_phase = 0; word_phase < 4; ++word_phase) {
            const Alignment alignment{order, word_phase, 37};
            const auto [a, b] = encode(pattern, 20, alignment);
            const auto result = compare_pattern(a, b, pattern);
            EXPECT_EQ(result.symbol_errors, 0u);
            EXPECT_EQ(result.symbols_compared, 160u);
            EXPECT_EQ(result.alignment.order, order);
            EXPECT_EQ(result.alignment.word_phase, word_phase);
            EXPECT_EQ(result.alignment.latency, 37u);
        }
}

TEST(Decode, CountsSymbolErrors)
{
    const auto pattern = test_pattern();
    const Alignment alignment{BankOrder::b_first, 2, 100};
    auto [a, b] = encode(pattern, 20, alignment);

    // a bubble, a missed upper decision and a whole-symbol flip
    a[1][3][0] ^= 1;
    b[2][7][3] ^= 1;
    for (auto& slicer : a)
        slicer[12][2] ^= 1;

    const auto result = compare_pattern(a, b, pattern);
    EXPECT_EQ(result.symbol_errors, 3u);
    EXPECT_EQ(result.alignment.order, BankOrder::b_first);
    EXPECT_EQ(result.alignment.word_phase, 2);
    EXPECT_EQ(result.alignment.latency, 100u);
}

TEST(Decode, TooFewOrGarbledSymbolsFail)
{
    const auto pattern = test_pattern();
    const Alignment alignment{BankOrder::a_first, 0, 0};
    const auto [short_a, short_b] = encode(pattern, 15, alignment);
    EXPECT_THROW(compare_pattern(short_a, short_b, pattern), std::runtime_error);

    auto [a, b] = encode(pattern, 16, alignment);
    EXPECT_EQ(compare_pattern(a, b, pattern).symbols_compared, 128u);
    auto garbled = a;
    garbled[1][5][2] = 2;
    EXPECT_THROW(compare_pattern(garbled, b, pattern), std::runtime_error);
    auto ragged = b;
    ragged[2].pop_back();
    EXPECT_THROW(compare_pattern(a, ragged, pattern), std::runtime_error);
    EXPECT_THROW(compare_pattern(a, b, {}), std::runtime_error);
    EXPECT_THROW(compare_pattern(a, b, {1, 3, 0}), std::runtime_error);
}
