#include "jelvar/decode.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace jelvar;

namespace {

constexpr double word = 500e-12;

int bit(int cycle, int index)
{
    return ((cycle * 7 + index * 3) % 5) % 2;
}

// rising edges through 0.35 V at first + n * word
Wave phase_clock(double first, int cycles)
{
    Wave clock{{0.0}, {0.0}};
    for (int n = 0; n < cycles; ++n) {
        const double edge = first + n * word;
        clock.t.insert(clock.t.end(), {edge - 1e-12, edge + 1e-12, edge + 200e-12, edge + 202e-12});
        clock.v.insert(clock.v.end(), {0.0, 0.7, 0.7, 0.0});
    }
    return clock;
}

// Word i holds bit(n, i) from 250 ps + n * word, after both banks' edges of cycle n
// (100 ps and 162.5 ps) and before both reads (350 ps and 412.5 ps).
std::vector<Wave> word_waves(int cycles)
{
    std::vector<Wave> words(24);
    for (int i = 0; i < 24; ++i) {
        words[i] = Wave{{0.0}, {0.0}};
        for (int n = 0; n < cycles; ++n) {
            const double change = 250e-12 + n * word;
            const double level = 0.7 * bit(n, i);
            words[i].t.insert(words[i].t.end(), {change - 1e-12, change + 1e-12});
            words[i].v.insert(words[i].v.end(), {words[i].v.back(), level});
        }
    }
    return words;
}

}  // namespace

TEST(BankBits, ReadsEachBankMidWord)
{
    const auto words = word_waves(6);
    const Wave pha0 = phase_clock(100e-12, 6);
    const Wave phb0 = phase_clock(162.5e-12, 6);
    // cycle 0 starts before the window, cycle 5 is read within 10 ps of its end
    const auto [bank_a, bank_b] = bank_bits(words, pha0, phb0, 0.35, {600e-12, 2.92e-9, word});
    ASSERT_EQ(bank_a[0].size(), 4u);
    ASSERT_EQ(bank_b[2].size(), 4u);
    for (int k = 0; k < 3; ++k)
        for (int n = 0; n < 4; ++n)
            for (int j = 0; j < 4; ++j) {
                EXPECT_EQ(bank_a[k][n][j], bit(n + 1, 4 * k + j)) << k << n << j;
                EXPECT_EQ(bank_b[k][n][j], bit(n + 1, 12 + 4 * k + j)) << k << n << j;
            }
}

TEST(BankBits, SwappedBanksSwapTheWords)
{
    auto words = word_waves(6);
    for (int i = 0; i < 12; ++i)
        std::swap(words[i], words[12 + i]);
    const auto [bank_a, bank_b] = bank_bits(words, phase_clock(100e-12, 6),
                                            phase_clock(162.5e-12, 6), 0.35, {600e-12, 2.92e-9, word});
    EXPECT_EQ(bank_a[1][2][3], bit(3, 12 + 7));
    EXPECT_EQ(bank_b[1][2][3], bit(3, 7));
}

TEST(BankBits, MissingWordsOrEdgesFail)
{
    auto words = word_waves(6);
    const Wave pha0 = phase_clock(100e-12, 6);
    const Wave phb0 = phase_clock(162.5e-12, 6);
    words.pop_back();
    EXPECT_THROW(bank_bits(words, pha0, phb0, 0.35, {600e-12, 2.92e-9, word}), std::runtime_error);
    words = word_waves(6);
    const Wave flat{{0.0, 3e-9}, {0.0, 0.0}};
    EXPECT_THROW(bank_bits(words, flat, phb0, 0.35, {600e-12, 2.92e-9, word}), std::runtime_error);
    EXPECT_THROW(bank_bits(words, pha0, flat, 0.35, {600e-12, 2.92e-9, word}), std::runtime_error);
    // a window after the last edge reads nothing
    EXPECT_THROW(bank_bits(words, pha0, phb0, 0.35, {2.7e-9, 3e-9, word}), std::runtime_error);
}
