#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>

#include "jelvar/latch.hpp"
#include "jelvar/latch_table.hpp"

using namespace jelvar;

namespace {

// one small table, built once for every case below
const LatchTable& small_table()
{
    static const LatchTable table = [] {
        const LatchModel model(synthetic_latch(0.7, 13));
        TableAxes axes;
        axes.vin = {-2e-3, -1e-3, 0.0, 1e-3, 2e-3};
        axes.slew = {10e-12, 20e-12};
        axes.droop = {0.0};
        return LatchTable::build(model, axes);
    }();
    return table;
}

std::string text_of(const LatchTable& table)
{
    std::ostringstream out;
    table.write(out);
    return out.str();
}

}  // namespace

TEST(LatchTable, DecideReturnsTheSolutionsAtTheNodes)
{
    const LatchTable& table = small_table();
    for (std::size_t v = 0; v < 5; ++v)
        for (std::size_t s = 0; s < 2; ++s) {
            const Decision& node = table.at(v, s, 0);
            const Decision d = table.decide(table.axes().vin[v], table.axes().slew[s], 0.0);
            EXPECT_NEAR(d.p1, node.p1, 1e-9 * std::max(node.p1, 1e-300) + 1e-15);
            EXPECT_NEAR(d.p0, node.p0, 1e-9 * std::max(node.p0, 1e-300) + 1e-15);
            EXPECT_NEAR(d.p1 + d.p0 + d.pu, 1.0, 1e-12);
        }
}

TEST(LatchTable, InterpolationFollowsTheSolverBetweenNodes)
{
    const LatchModel model(synthetic_latch(0.7, 13));
    const LatchTable& table = small_table();
    for (double vin : {-1.5e-3, 0.4e-3, 1.3e-3}) {
        const Decision solved = model.solve(vin, 15e-12, 0.0);
        const Decision looked = table.decide(vin, 15e-12, 0.0);
        EXPECT_NEAR(normal_quantile(looked.p1), normal_quantile(solved.p1), 0.03) << "vin " << vin;
    }
    // mirror symmetry and order
    const Decision plus = table.decide(0.7e-3, 12e-12, 0.0), minus = table.decide(-0.7e-3, 12e-12, 0.0);
    EXPECT_NEAR(plus.p1, minus.p0, 1e-6);
    EXPECT_GT(plus.p1, 0.5);
    EXPECT_LT(minus.p1, 0.5);
}

TEST(LatchTable, TailsContinueAlongTheQuantileLine)
{
    const LatchTable& table = small_table();
    const double z1 = normal_quantile(table.decide(1e-3, 10e-12, 0.0).p0);
    const double z2 = normal_quantile(table.decide(2e-3, 10e-12, 0.0).p0);
    const double z4 = normal_quantile(table.decide(4e-3, 10e-12, 0.0).p0);
    EXPECT_LT(z4, z2);
    EXPECT_NEAR(z4 - z2, 2.0 * (z2 - z1), 1e-6);
    // slew and droop beyond their axes are held
    const Decision held = table.decide(1e-3, 40e-12, 0.05), end = table.decide(1e-3, 20e-12, 0.0);
    EXPECT_NEAR(held.p1, end.p1, 1e-12);
}

TEST(LatchTable, UnresolvedKeepsFallingBeyondTheAxis)
{
    const LatchTable& table = small_table();
    const double inner = table.at(3, 0, 0).pu, outer = table.at(4, 0, 0).pu;
    ASSERT_GT(inner, outer);
    ASSERT_GT(outer, 0.0);
    // two steps past the last node fall by the ratio of the last two nodes, squared
    const double far = table.decide(4e-3, 10e-12, 0.0).pu;
    EXPECT_NEAR(far / outer, std::pow(outer / inner, 2.0), 1e-6 * std::pow(outer / inner, 2.0));
    const double far_low = table.decide(-4e-3, 10e-12, 0.0).pu;
    EXPECT_NEAR(far_low / table.at(0, 0, 0).pu, std::pow(table.at(0, 0, 0).pu / table.at(1, 0, 0).pu, 2.0),
                1e-3);
    EXPECT_LT(table.decide(8e-3, 10e-12, 0.0).pu, far);
}

TEST(LatchTable, JitterSpreadsTheDecisionByTheInputSlope)
{
    const LatchTable& table = small_table();
    const Decision plain = table.decide(1e-3, 15e-12, 0.0);
    const Decision still = table.decide(1e-3, 0.0, 15e-12, 0.0);
    EXPECT_NEAR(still.p1, plain.p1, 1e-12);

    // 300 fs at 10 mV/ps adds 3 mV rms to the input
    const double sigma = 1e-3 / normal_quantile(plain.p1);
    const Decision moving = table.decide(1e-3, 1e10, 15e-12, 0.0);
    EXPECT_NEAR(moving.p1, normal_cdf(1e-3 / std::sqrt(sigma * sigma + 9e-6)), 0.01);

    // far in the tail, 1 mV of spread at 6 mV: the error rate rises by orders of magnitude
    const Decision tail = table.decide(6e-3, 15e-12, 0.0), spread = table.decide(6e-3, 1e-3 / 300e-15, 15e-12, 0.0);
    const double expected = normal_cdf(-6e-3 / std::sqrt(sigma * sigma + 1e-6));
    EXPECT_NEAR(spread.p0 / expected, 1.0, 0.1);
    EXPECT_GT(spread.p0, 100.0 * tail.p0);
    EXPECT_NEAR(spread.p1 + spread.p0 + spread.pu, 1.0, 1e-12);
}

TEST(LatchTable, SavesAndLoadsExactly)
{
    const LatchTable& table = small_table();
    std::istringstream in(text_of(table));
    const LatchTable loaded = LatchTable::read(in, "copy");
    ASSERT_EQ(loaded.values().size(), table.values().size());
    for (std::size_t i = 0; i < table.values().size(); ++i) {
        EXPECT_EQ(loaded.values()[i].p1, table.values()[i].p1);
        EXPECT_EQ(loaded.values()[i].pu, table.values()[i].pu);
    }
    EXPECT_EQ(loaded.decision_level(), table.decision_level());
    EXPECT_EQ(loaded.assumptions().jitter, table.assumptions().jitter);
}

TEST(LatchTable, GarbledTableFilesFail)
{
    const std::string good = text_of(small_table());
    const std::size_t rows = good.find("rows");
    const std::size_t first = good.find('\n', rows) + 1, second = good.find('\n', first) + 1;

    std::string swapped = good;  // two rows out of order
    const std::string a = good.substr(first, second - first), b = good.substr(second, good.find('\n', second) + 1 - second);
    swapped.replace(first, a.size() + b.size(), b + a);
    std::string word = good;
    word.replace(good.find(' ', first) + 1, 2, "x9");
    std::string unbalanced = good;  // p1 of the first row raised
    const std::size_t p1 = unbalanced.find(' ', unbalanced.find(' ', unbalanced.find(' ', first) + 1) + 1) + 1;
    unbalanced.insert(p1, "9");
    const std::string truncated = good.substr(0, second);
    std::string count = good;
    count.replace(good.find("vin 5"), 5, "vin 6");

    for (const std::string& text : {swapped, word, unbalanced, truncated, count}) {
        std::istringstream in(text);
        EXPECT_THROW(LatchTable::read(in, "garbled"), std::runtime_error);
    }
    EXPECT_THROW(LatchTable::load("tests/cases/latch/no_such_table.txt"), std::runtime_error);
}

TEST(LatchTable, NormalQuantileInvertsTheCdf)
{
    EXPECT_NEAR(normal_quantile(0.975), 1.959963984540054, 1e-12);
    for (double p : {1e-300, 1e-12, 0.02, 0.3, 0.5, 0.9, 1.0 - 1e-9}) {
        const double x = normal_quantile(p);
        EXPECT_NEAR(normal_cdf(x) / p, 1.0, 1e-10) << p;
    }
    EXPECT_THROW(normal_quantile(0.0), std::runtime_error);
    EXPECT_THROW(normal_quantile(1.0), std::runtime_error);
}
