#include "jelvar/ripple.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jelvar/prbs.hpp"

using namespace jelvar;

namespace {

constexpr double pi = 3.14159265358979323846;

// rail at 1 ps steps over [0, stop]: offset plus a sinusoid, plus a step of height step_v at t_step
Wave rail(double stop, double offset, double amplitude, double freq, double phase,
          double step_v = 0.0, double t_step = 0.0)
{
    Wave wave;
    for (int i = 0; i * 1e-12 <= stop + 1e-15; ++i) {
        const double t = i * 1e-12;
        wave.t.push_back(t);
        wave.v.push_back(offset + amplitude * std::sin(2 * pi * freq * t + phase) +
                         (t >= t_step ? step_v : 0.0));
    }
    return wave;
}

// lines of a netlist that start with one of the given device names
std::vector<std::string> devices(const std::string& path, const std::vector<std::string>& names)
{
    std::ifstream in(path);
    std::vector<std::string> found;
    std::string line;
    while (std::getline(in, line))
        for (const auto& name : names)
            if (line.rfind(name + " ", 0) == 0)
                found.push_back(line);
    return found;
}

}  // namespace

// The ripple bench builds the slice without rx_lane, so it carries its own copy of the lane's
// on-die decoupling.
TEST(Ripple, BenchDecouplingIsTheLanes)
{
    const std::vector<std::string> names{"cdec0", "cdec1", "rdec1"};
    const auto lane = devices("spice/rx_lane.sp", names);
    const auto bench = devices("bench/supply.sp", names);
    ASSERT_EQ(lane.size(), 3u);
    EXPECT_EQ(bench, lane);
}

TEST(Ripple, RampsInAndKeepsItsPhase)
{
    Ripple ripple{0.0115, 4e9, 0.5 * pi, 100e-12, 0.5e-9};
    EXPECT_NEAR(ripple_value(ripple, 0.0), 0.0, 1e-15);
    EXPECT_NEAR(ripple_value(ripple, -1e-9), 0.0, 1e-15);
    // half way up the ramp the envelope is one half
    EXPECT_NEAR(ripple_value(ripple, 0.25e-9),
                0.00575 * std::sin(2 * pi * 4e9 * (0.25e-9 - 100e-12) + 0.5 * pi), 1e-12);
    // after the ramp, a crest at t_ref and every period on, a trough half a period later
    EXPECT_NEAR(ripple_value(ripple, 100e-12 + 3 * 250e-12), 0.0115, 1e-12);
    EXPECT_NEAR(ripple_value(ripple, 100e-12 + 3.5 * 250e-12), -0.0115, 1e-12);

    const std::string text = ripple_expression(ripple);
    EXPECT_EQ(text.rfind("0.0115 * 0.5 * (1 - cos(", 0), 0u) << text;
    EXPECT_NE(text.find("min(max(time / 5e-10, 0), 1)"), std::string::npos) << text;
    EXPECT_NE(text.find("sin(2.51327412e+10 * (time - 1e-10) + 1.57079633)"), std::string::npos)
        << text;

    ripple.ramp_s = 0.0;
    EXPECT_THROW(ripple_expression(ripple), std::runtime_error);
    ripple.ramp_s = 0.5e-9;
    ripple.freq_hz = -4e9;
    EXPECT_THROW(ripple_expression(ripple), std::runtime_error);
}

TEST(Ripple, AlignsAWindowShorterThanThePattern)
{
    const auto pattern = prbs7_pam4();
    const std::size_t n = pattern.size();
    std::vector<double> volts;
    for (std::size_t i = 0; i < 40; ++i)
        volts.push_back(0.01 + 0.06 * pattern[(2 * i + 17) % n]);
    const auto levels = align_window(volts, pattern, 2, 32);
    for (std::size_t i = 0; i < volts.size(); ++i)
        ASSERT_EQ(levels[i], pattern[(2 * i + 17) % n]) << i;

    // too few samples, a stride that skips symbols, and noise that matches no shift
    EXPECT_THROW(align_window(std::vector<double>(volts.begin(), volts.begin() + 20), pattern, 2, 32),
                 std::runtime_error);
    EXPECT_THROW(align_window(volts, std::vector<int>(pattern.begin(), pattern.begin() + 126), 2, 32),
                 std::runtime_error);
    std::vector<double> flat(40, 0.1);
    flat[3] = 0.2;
    EXPECT_THROW(align_window(flat, pattern, 2, 32), std::runtime_error);
}

TEST(Ripple, EdgesOfAWindowAndTheirMatches)
{
    const std::vector<double> reference{1.0, 2.0, 3.0, 4.0, 5.0};
    const auto inside = edges_in(reference, {2.0, 4.0});
    ASSERT_EQ(inside.size(), 2u);
    EXPECT_EQ(inside[0], 1u);
    EXPECT_EQ(inside[1], 2u);

    // the other run has an extra edge in front and its edges a little late
    const std::vector<double> other{0.5, 1.1, 2.05, 3.2, 4.1, 5.0};
    const auto match = match_edges({2.0, 3.0, 4.0}, other, 0.25);
    ASSERT_EQ(match.size(), 3u);
    EXPECT_EQ(match[0], 2u);
    EXPECT_EQ(match[1], 3u);
    EXPECT_EQ(match[2], 4u);

    EXPECT_THROW(match_edges({2.0, 3.0}, other, 0.1), std::runtime_error);
    EXPECT_THROW(match_edges({2.0, 2.01}, other, 0.25), std::runtime_error);
    EXPECT_THROW(match_edges({2.0}, {}, 0.25), std::runtime_error);
}

TEST(Ripple, ShrinkAndWorstCase)
{
    EXPECT_NEAR(shrink_pct(60.0, 48.0), 20.0, 1e-12);
    EXPECT_NEAR(shrink_pct(60.0, 66.0), -10.0, 1e-12);
    EXPECT_THROW(shrink_pct(0.0, 10.0), std::runtime_error);
    EXPECT_THROW(shrink_pct(-5.0, -6.0), std::runtime_error);
    EXPECT_THROW(shrink_pct(NAN, 10.0), std::runtime_error);

    EXPECT_EQ(worst_index({3.0, 12.5, 7.0}), 1u);
    EXPECT_EQ(worst_index({7.0, 3.0, 12.5}), 2u);
    EXPECT_EQ(worst_index({12.5, 7.0, 3.0}), 0u);
    EXPECT_EQ(worst_index({-4.0, -1.0}), 1u);
    EXPECT_THROW(worst_index({}), std::runtime_error);
}

TEST(Ripple, PeakToPeakAgainstTheBaseline)
{
    // 12 mV of amplitude at 1 GHz on top of the same 0.66 V rail with its own 2 mV tone
    const Wave base = rail(4e-9, 0.66, 0.002, 8e9, 0.3);
    Wave rippled = base;
    for (std::size_t i = 0; i < rippled.t.size(); ++i)
        rippled.v[i] += 0.012 * std::sin(2 * pi * 1e9 * rippled.t[i]);
    EXPECT_NEAR(ripple_mvpp(rippled, base, {1e-9, 3e-9}), 24.0, 1e-3);
    // half a period from a trough to a crest still holds the whole swing
    EXPECT_NEAR(ripple_mvpp(rippled, base, {0.75e-9, 1.25e-9}), 24.0, 1e-3);
    // a quarter period holds half of it
    EXPECT_NEAR(ripple_mvpp(rippled, base, {1.0e-9, 1.25e-9}), 12.0, 1e-3);
    // the order of the waves does not matter
    EXPECT_NEAR(ripple_mvpp(base, rippled, {1e-9, 3e-9}), 24.0, 1e-3);

    EXPECT_THROW(ripple_mvpp(rippled, base, {1e-9, 5e-9}), std::runtime_error);
    EXPECT_THROW(ripple_mvpp(rippled, base, {1e-9, 1.005e-9}), std::runtime_error);
    EXPECT_THROW(ripple_mvpp(rippled, base, {2e-9, 1e-9}), std::runtime_error);
}

TEST(Ripple, SettleResidualFindsWhatIsNotTheTone)
{
    const Wave base = rail(6e-9, 0.66, 0.0, 1e9, 0.0);
    const Wave settled = rail(6e-9, 0.659, 0.01, 4e9, 1.0);
    EXPECT_LT(settle_residual_pct(settled, base, {1e-9, 5e-9}, 4e9), 1e-6);

    // a 1 mV step in the window is 10 % of a 10 mV tone, about half of it left by the fit
    const Wave stepped = rail(6e-9, 0.659, 0.01, 4e9, 1.0, 0.001, 3e-9);
    const double residual = settle_residual_pct(stepped, base, {1e-9, 5e-9}, 4e9);
    EXPECT_GT(residual, 4.0);
    EXPECT_LT(residual, 6.0);

    // a window without the tone cannot fix its amplitude
    EXPECT_THROW(settle_residual_pct(base, base, {1e-9, 5e-9}, 4e9), std::runtime_error);
}
