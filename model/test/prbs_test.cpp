#include "jelvar/prbs.hpp"

#include <gtest/gtest.h>

#include <map>
#include <stdexcept>

using jelvar::pam4_gray;
using jelvar::prbs7_bits;
using jelvar::prbs7_pam4;

TEST(Prbs7, FirstBitsFromAllOnes) {
    // s = 1111111: the taps agree for six steps, then the zero walks up to s[5]
    const std::vector<int> expected = {0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    EXPECT_EQ(prbs7_bits(14), expected);
}

TEST(Prbs7, MaximalLength) {
    const std::vector<int> bits = prbs7_bits(3 * 127);
    int ones = 0;
    for (int i = 0; i < 127; ++i) ones += bits[i];
    EXPECT_EQ(ones, 64);
    for (int i = 0; i < 2 * 127; ++i) ASSERT_EQ(bits[i], bits[i + 127]) << "bit " << i;

    // no shorter period
    for (int period = 1; period < 127; ++period) {
        bool repeats = true;
        for (int i = 0; i < 127 && repeats; ++i) repeats = bits[i] == bits[i + period];
        EXPECT_FALSE(repeats) << "period " << period;
    }
}

TEST(Prbs7, RecurrenceHolds) {
    // x^7 + x^6 + 1: b[n] = b[n-7] ^ b[n-6]
    const std::vector<int> bits = prbs7_bits(300, 0x35);
    for (int n = 7; n < 300; ++n) ASSERT_EQ(bits[n], bits[n - 7] ^ bits[n - 6]) << "bit " << n;
}

TEST(Prbs7, BadSeedThrows) {
    EXPECT_THROW(prbs7_bits(10, 0), std::runtime_error);
    EXPECT_THROW(prbs7_bits(10, 0x80), std::runtime_error);
    EXPECT_THROW(prbs7_bits(-1), std::runtime_error);
}

TEST(Pam4, GrayMapping) {
    EXPECT_EQ(pam4_gray(0, 0), -3);
    EXPECT_EQ(pam4_gray(0, 1), -1);
    EXPECT_EQ(pam4_gray(1, 1), 1);
    EXPECT_EQ(pam4_gray(1, 0), 3);
    EXPECT_THROW(pam4_gray(2, 0), std::runtime_error);
    EXPECT_THROW(pam4_gray(0, -1), std::runtime_error);
}

TEST(Pam4, PatternFromBitPairs) {
    const std::vector<int> levels = prbs7_pam4();
    ASSERT_EQ(levels.size(), 127u);

    // first pairs of 00000010000011: 00 00 00 10 00 00 11
    const std::vector<int> head = {-3, -3, -3, 3, -3, -3, 1};
    EXPECT_EQ(std::vector<int>(levels.begin(), levels.begin() + 7), head);

    const std::vector<int> bits = prbs7_bits(254);
    for (int k = 0; k < 127; ++k) ASSERT_EQ(levels[k], pam4_gray(bits[2 * k], bits[2 * k + 1])) << "symbol " << k;

    // every window of two bits of one period, so 00 is one short
    std::map<int, int> count;
    for (int level : levels) ++count[level];
    EXPECT_EQ(count[-3], 31);
    EXPECT_EQ(count[-1], 32);
    EXPECT_EQ(count[1], 32);
    EXPECT_EQ(count[3], 32);
}
