#include "jelvar/measure.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <utility>

using namespace jelvar;

namespace {

// de Bruijn order 2 over the four levels, so every ordered pair of
// neighbours occurs once per period
const std::vector<int> every_pair{-3, -3, -1, -3, 1, -3, 3, -1, -1, 1, -1, 3, 1, 1, 3, 3};

constexpr double ui = 62.5e-12;

// 0.1 V per level, flat for half a UI, linear transitions of half a UI
// centred on the symbol boundaries, three periods of the pattern
Wave staircase(std::vector<double>& centres, std::vector<int>& levels)
{
    const double ramp = ui / 2;
    Wave wave;
    const std::size_t n = every_pair.size();
    for (std::size_t i = 0; i < 3 * n; ++i) {
        const double boundary = double(i) * ui;
        const double before = i == 0 ? 0.0 : 0.1 * every_pair[(i - 1) % n];
        wave.t.push_back(boundary - ramp / 2);
        wave.v.push_back(before);
        wave.t.push_back(boundary + ramp / 2);
        wave.v.push_back(0.1 * every_pair[i % n]);
        if (i >= n && i < 2 * n) {
            centres.push_back(boundary + ui / 2);
            levels.push_back(every_pair[i % n]);
        }
    }
    return wave;
}

}  // namespace

TEST(Eye, PairsOfAdjacentLevels)
{
    const std::vector<int> levels{-3, -1, 1, 3, -3, -1, 1, 3};
    const std::vector<double> volts{-0.30, -0.12, 0.10, 0.27, -0.28, -0.09, 0.13, 0.31};
    const auto eye = eye_from_samples(levels, volts);
    EXPECT_NEAR(eye.height_mv[0], 160.0, 1e-9);
    EXPECT_NEAR(eye.height_mv[1], 190.0, 1e-9);
    EXPECT_NEAR(eye.height_mv[2], 140.0, 1e-9);
    EXPECT_NEAR(eye.min_mv, 140.0, 1e-9);
    EXPECT_NEAR(eye.centre_mv[1], 5.0, 1e-9);
    EXPECT_NEAR(eye.mean_mv[0], -290.0, 1e-9);
    EXPECT_NEAR(eye.mean_mv[3], 290.0, 1e-9);
}

TEST(Eye, SmallestPairEitherEnd)
{
    // the same eyes mirrored, so the smallest is now the lower pair
    const std::vector<int> levels{3, 1, -1, -3, 3, 1, -1, -3};
    const std::vector<double> volts{0.30, 0.12, -0.10, -0.27, 0.28, 0.09, -0.13, -0.31};
    const auto eye = eye_from_samples(levels, volts);
    EXPECT_NEAR(eye.height_mv[0], 140.0, 1e-9);
    EXPECT_NEAR(eye.height_mv[2], 160.0, 1e-9);
    EXPECT_NEAR(eye.min_mv, 140.0, 1e-9);
}

TEST(Eye, ClosedEyeIsNegative)
{
    const auto eye = eye_from_samples({-3, -1, -1, 1, 3}, {-0.3, -0.1, 0.02, 0.01, 0.3});
    EXPECT_NEAR(eye.height_mv[1], -10.0, 1e-9);
    EXPECT_NEAR(eye.min_mv, -10.0, 1e-9);
}

TEST(Eye, BadSamplesFail)
{
    EXPECT_THROW(eye_from_samples({-3, -1, 1}, {-0.3, -0.1, 0.1}), std::runtime_error);
    EXPECT_THROW(eye_from_samples({-3, -1, 1, 3}, {-0.3, -0.1, 0.1}), std::runtime_error);
    EXPECT_THROW(eye_from_samples({-3, -1, 0, 3}, {-0.3, -0.1, 0.0, 0.3}), std::runtime_error);
}

TEST(Eye, AlignsLevelsToSamples)
{
    // samples of the pattern from symbol 5 on, with an offset and a gain
    const std::size_t n = every_pair.size();
    std::vector<double> volts;
    for (std::size_t i = 0; i < 2 * n; ++i)
        volts.push_back(0.02 + 0.07 * every_pair[(i + 5) % n]);
    const auto levels = align_levels(volts, every_pair);
    for (std::size_t i = 0; i < volts.size(); ++i)
        ASSERT_EQ(levels[i], every_pair[(i + 5) % n]) << i;

    std::vector<double> odd;
    for (std::size_t i = 0; i < n; ++i)
        odd.push_back(0.07 * every_pair[(2 * i + 3) % 15]);
    const std::vector<int> fifteen(every_pair.begin(), every_pair.begin() + 15);
    const auto strided = align_levels(odd, fifteen, 2);
    for (std::size_t i = 0; i < odd.size(); ++i)
        ASSERT_EQ(strided[i], fifteen[(2 * i + 3) % 15]) << i;

    EXPECT_THROW(align_levels(std::vector<double>(volts.begin(), volts.begin() + 10), every_pair),
                 std::runtime_error);
    EXPECT_THROW(align_levels(volts, every_pair, 2), std::runtime_error);
}

TEST(Eye, ScanAndWidthOfStaircase)
{
    std::vector<double> centres;
    std::vector<int> levels;
    const auto wave = staircase(centres, levels);
    const auto scan = eye_scan_mv(wave, centres, levels, ui / 32, 16);
    ASSERT_EQ(scan.size(), 33u);

    // flat to 8 steps either side, then 200 mV - 800 mV per UI of ramp fraction
    EXPECT_NEAR(scan[16], 200.0, 1e-9);
    EXPECT_NEAR(scan[16 + 8], 200.0, 1e-9);
    EXPECT_NEAR(scan[16 - 8], 200.0, 1e-9);
    EXPECT_NEAR(scan[16 + 10], 100.0, 1e-9);
    EXPECT_NEAR(scan[16 - 11], 50.0, 1e-9);
    EXPECT_NEAR(scan[16 + 12], 0.0, 1e-9);
    EXPECT_NEAR(scan[0], -200.0, 1e-9);
    EXPECT_NEAR(eye_width_ui(scan, 16), 0.75, 1e-9);
}

TEST(Eye, WidthInterpolatesBothSides)
{
    EXPECT_NEAR(eye_width_ui({-10, 10, 30, 20, -20}, 2), 3.0 / 32, 1e-12);
    EXPECT_NEAR(eye_width_ui({-20, 20, 30, 10, -10}, 2), 3.0 / 32, 1e-12);
    EXPECT_NEAR(eye_width_ui({-30, 10, 30, 20, -10}, 2), (3 + 2.0 / 3 - 0.75) / 32, 1e-12);
    EXPECT_NEAR(eye_width_ui({-30, 10, 30, 20, -10}, 2, 16), (3 + 2.0 / 3 - 0.75) / 16, 1e-12);
    EXPECT_EQ(eye_width_ui({10, -5, 10}, 1), 0.0);
    EXPECT_THROW(eye_width_ui({10, 20, -10}, 1), std::runtime_error);
    EXPECT_THROW(eye_width_ui({-10, 20, 10}, 1), std::runtime_error);
    EXPECT_THROW(eye_width_ui({-10, 20, -10}, 3), std::runtime_error);
}

TEST(Energy, MeanPowerOverBitRate)
{
    // 0 to 2 mA over 1 ns at 0.7 V: the middle half averages 1 mA
    const Wave current{{0.0, 1e-9}, {0.0, 2e-3}};
    const Wave supply{{0.0, 0.3e-9, 1e-9}, {0.7, 0.7, 0.7}};
    EXPECT_NEAR(energy_pj_bit(current, supply, 0.25e-9, 0.75e-9), 0.7e-3 / 32e9 * 1e12, 1e-12);
    EXPECT_NEAR(energy_pj_bit(current, supply, 0.25e-9, 0.75e-9, 16e9), 0.7e-3 / 16e9 * 1e12,
                1e-12);

    // rising supply, flat current: mean of 0.75 V
    const Wave flat{{0.0, 1e-9}, {1e-3, 1e-3}};
    const Wave ramp{{0.0, 1e-9}, {0.7, 0.8}};
    EXPECT_NEAR(energy_pj_bit(flat, ramp, 0.0, 1e-9), 0.75e-3 / 32e9 * 1e12, 1e-12);
}

TEST(Energy, WrongSignOrWindowFails)
{
    const Wave sourced{{0.0, 1e-9}, {-1e-3, -1e-3}};
    const Wave supply{{0.0, 1e-9}, {0.7, 0.7}};
    EXPECT_THROW(energy_pj_bit(sourced, supply, 0.0, 1e-9), std::runtime_error);
    const Wave current{{0.0, 1e-9}, {1e-3, 1e-3}};
    EXPECT_THROW(energy_pj_bit(current, supply, 0.5e-9, 0.2e-9), std::runtime_error);
    EXPECT_THROW(energy_pj_bit(current, supply, 0.5e-9, 2e-9), std::runtime_error);
}

namespace {

// 0/0.7 V wave with 4 ps edges centred on the given crossing times
Wave toggling(const std::vector<double>& changes, bool start_high, double stop)
{
    Wave wave{{0.0}, {start_high ? 0.7 : 0.0}};
    bool high = start_high;
    for (double t : changes) {
        wave.t.push_back(t - 2e-12);
        wave.v.push_back(high ? 0.7 : 0.0);
        high = !high;
        wave.t.push_back(t + 2e-12);
        wave.v.push_back(high ? 0.7 : 0.0);
    }
    wave.t.push_back(stop);
    wave.v.push_back(high ? 0.7 : 0.0);
    return wave;
}

}  // namespace

TEST(Timing, SetupAndHoldAtRisingEdges)
{
    const Wave clock = toggling({100e-12, 350e-12, 600e-12, 850e-12, 1100e-12, 1350e-12}, false,
                                1500e-12);
    const Wave data = toggling({70e-12, 160e-12, 580e-12, 640e-12, 1050e-12, 1200e-12}, false,
                               1500e-12);
    const auto timing = capture_timing(data, clock, 0.35, 0.0, 1500e-12);
    EXPECT_EQ(timing.captures, 3u);
    EXPECT_NEAR(timing.setup_ps, 20.0, 1e-6);
    EXPECT_NEAR(timing.hold_ps, 40.0, 1e-6);
    EXPECT_NEAR(timing.margin_ps, 20.0, 1e-6);

    // falling edges at 350, 850 and 1350 ps see other margins
    const auto falling = capture_timing(data, clock, 0.35, 0.0, 1500e-12, Edge::falling);
    EXPECT_NEAR(falling.setup_ps, 150.0, 1e-6);
    EXPECT_NEAR(falling.hold_ps, 200.0, 1e-6);

    // window holding the last edge only
    const auto late = capture_timing(data, clock, 0.35, 1000e-12, 1500e-12);
    EXPECT_EQ(late.captures, 1u);
    EXPECT_NEAR(late.setup_ps, 50.0, 1e-6);
    EXPECT_NEAR(late.hold_ps, 100.0, 1e-6);
}

TEST(Timing, WorstOverFlopsEitherOrder)
{
    const CaptureTiming early{15.0, 60.0, 15.0, 4};
    const CaptureTiming late{45.0, 25.0, 25.0, 4};
    for (const auto& flops : {std::vector<CaptureTiming>{early, late},
                              std::vector<CaptureTiming>{late, early}}) {
        const auto worst = worst_timing(flops);
        EXPECT_EQ(worst.setup_ps, 15.0);
        EXPECT_EQ(worst.hold_ps, 25.0);
        EXPECT_EQ(worst.margin_ps, 15.0);
        EXPECT_EQ(worst.captures, 8u);
    }
    EXPECT_THROW(worst_timing({}), std::runtime_error);
}

TEST(Timing, NoEdgeOrNoDataFails)
{
    const Wave clock = toggling({100e-12, 350e-12}, false, 500e-12);
    const Wave still = toggling({}, false, 500e-12);
    EXPECT_THROW(capture_timing(still, clock, 0.35, 0.0, 500e-12), std::runtime_error);
    EXPECT_THROW(capture_timing(clock, clock, 0.35, 200e-12, 300e-12), std::runtime_error);
    EXPECT_THROW(capture_timing(clock, clock, 0.35, 0.0, 500e-12, Edge::either),
                 std::runtime_error);
}

namespace {

// PULSE(0 0.7 delay rise fall width 125p) over three periods, sampled every 0.25 ps
Wave pulse_wave(double delay, double rise, double fall, double width)
{
    const double period = 125e-12;
    Wave wave;
    for (int i = 0; i <= 1500; ++i) {
        const double t = i * 0.25e-12;
        double x = std::fmod(t - delay + 10 * period, period), v = 0.0;
        if (x < rise)
            v = x / rise;
        else if (x < rise + width)
            v = 1.0;
        else if (x < rise + width + fall)
            v = 1.0 - (x - rise - width) / fall;
        wave.t.push_back(t);
        wave.v.push_back(0.7 * v);
    }
    return wave;
}

}  // namespace

TEST(Pulse, EdgesOfASettledClock)
{
    const Pulse pulse = fit_pulse(pulse_wave(26e-12, 12e-12, 8.7e-12, 52e-12), 0.0, 0.7, 125e-12);
    EXPECT_NEAR(pulse.delay, 26e-12, 0.05e-12);
    EXPECT_NEAR(pulse.rise, 12e-12, 0.05e-12);
    EXPECT_NEAR(pulse.fall, 8.7e-12, 0.05e-12);
    EXPECT_NEAR(pulse.width, 52e-12, 0.05e-12);
}

TEST(Pulse, SlowFallAndLateDelay)
{
    // the edges swapped, and the delay beyond one period comes back into it
    const Pulse pulse = fit_pulse(pulse_wave(150e-12, 8.7e-12, 12e-12, 40e-12), 0.0, 0.7, 125e-12);
    EXPECT_NEAR(pulse.delay, 25e-12, 0.05e-12);
    EXPECT_NEAR(pulse.rise, 8.7e-12, 0.05e-12);
    EXPECT_NEAR(pulse.fall, 12e-12, 0.05e-12);
    EXPECT_NEAR(pulse.width, 40e-12, 0.05e-12);
}

TEST(Pulse, NoWholePulseFails)
{
    EXPECT_THROW(fit_pulse(Wave{{0.0, 1e-9}, {0.0, 0.0}}, 0.0, 0.7, 125e-12), std::runtime_error);
    // one rising edge that never falls
    EXPECT_THROW(fit_pulse(Wave{{0.0, 10e-12, 20e-12, 1e-9}, {0.0, 0.0, 0.7, 0.7}}, 0.0, 0.7, 125e-12),
                 std::runtime_error);
    EXPECT_THROW(fit_pulse(pulse_wave(26e-12, 12e-12, 8.7e-12, 52e-12), 0.7, 0.0, 125e-12),
                 std::runtime_error);
}

namespace {

// two samples a level, in volts: -3 near -310 mV, -1 near -100, +1 near 100, +3 near 310
Eye four_levels(double upper_shift_mv = 0.0)
{
    const std::vector<int> levels{-3, -3, -1, -1, 1, 1, 3, 3};
    std::vector<double> volts{-0.320, -0.300, -0.110, -0.090, 0.090, 0.110, 0.300, 0.320};
    volts[6] += 1e-3 * upper_shift_mv;
    volts[7] += 1e-3 * upper_shift_mv;
    return eye_from_samples(levels, volts);
}

Wave line(double t0, double v0, double t1, double v1)
{
    return Wave{{t0, t1}, {v0, v1}};
}

}  // namespace

TEST(Spacing, SmallerOuterSpacingOverTheInner)
{
    // inner 200 mV, lower outer 210, upper outer 210 less the shift
    EXPECT_NEAR(level_spacing_ratio(four_levels()), 1.05, 1e-9);
    EXPECT_NEAR(level_spacing_ratio(four_levels(-40.0)), 0.85, 1e-9);
    // the same spacings with the levels mirrored
    const std::vector<int> levels{3, 3, 1, 1, -1, -1, -3, -3};
    const std::vector<double> volts{0.320, 0.300, 0.110, 0.090, -0.090, -0.110, -0.260, -0.280};
    EXPECT_NEAR(level_spacing_ratio(eye_from_samples(levels, volts)), 0.85, 1e-9);
}

TEST(Spacing, LevelsOutOfOrderFail)
{
    Eye eye = four_levels();
    std::swap(eye.mean_mv[1], eye.mean_mv[2]);
    EXPECT_THROW(level_spacing_ratio(eye), std::runtime_error);
    eye = four_levels();
    eye.mean_mv[3] = std::nan("");
    EXPECT_THROW(level_spacing_ratio(eye), std::runtime_error);
}

TEST(Offcentre, TripAgainstTheCentreOverTheHeight)
{
    // eyes: centre -205 mV and 190 mV high, centre 0 and 180 high, centre 205 and 190 high
    const Eye eye = four_levels();
    const auto offcentre = threshold_offcentre_pct(eye, {-186.0, -9.0, 205.0});
    EXPECT_NEAR(offcentre[0], 10.0, 1e-9);
    EXPECT_NEAR(offcentre[1], -5.0, 1e-9);
    EXPECT_NEAR(offcentre[2], 0.0, 1e-9);
    const auto mirrored = threshold_offcentre_pct(eye, {-224.0, 9.0, 185.0});
    EXPECT_NEAR(mirrored[0], -10.0, 1e-9);
    EXPECT_NEAR(mirrored[1], 5.0, 1e-9);
    EXPECT_NEAR(mirrored[2], -100.0 * 20.0 / 190.0, 1e-9);
}

TEST(Offcentre, ClosedEyeOrMissingTripFails)
{
    Eye eye = four_levels();
    EXPECT_THROW(threshold_offcentre_pct(eye, {-200.0, std::nan(""), 200.0}), std::runtime_error);
    eye.height_mv[2] = -3.0;
    EXPECT_THROW(threshold_offcentre_pct(eye, {-200.0, 0.0, 200.0}), std::runtime_error);
}

TEST(Peak, LargestExcessOverTheRailInTheWindow)
{
    const Wave rail = line(0.0, 0.70, 10e-9, 0.70);
    // 20 mV over at 3 ns, and 50 mV over at 0.5 ns, before the window
    const Wave first{{0.0, 0.5e-9, 1e-9, 3e-9, 5e-9}, {0.70, 0.75, 0.69, 0.72, 0.60}};
    const Wave second{{0.0, 4e-9, 9e-9}, {0.50, 0.731, 0.55}};
    EXPECT_NEAR(peak_above_mv({first}, rail, 2e-9, 8e-9), 20.0, 1e-9);
    EXPECT_NEAR(peak_above_mv({first, second}, rail, 2e-9, 8e-9), 31.0, 1e-9);
    EXPECT_NEAR(peak_above_mv({second, first}, rail, 2e-9, 8e-9), 31.0, 1e-9);
    // below the rail everywhere reads negative
    const Wave low{{0.0, 5e-9, 10e-9}, {0.65, 0.65, 0.65}};
    EXPECT_NEAR(peak_above_mv({low}, rail, 2e-9, 8e-9), -50.0, 1e-9);
}

TEST(Peak, TheRailMovesUnderTheWave)
{
    // the rail falls from 0.70 to 0.68 V over 10 ns under a wave held at 0.70 V
    const Wave rail = line(0.0, 0.70, 10e-9, 0.68);
    const Wave held{{0.0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9}, {0.70, 0.70, 0.70, 0.70, 0.70, 0.70}};
    EXPECT_NEAR(peak_above_mv({held}, rail, 2e-9, 8e-9), 16.0, 1e-9);
}

TEST(Peak, MissingInputsFail)
{
    const Wave rail = line(0.0, 0.70, 10e-9, 0.70);
    const Wave wave{{0.0, 5e-9, 10e-9}, {0.70, 0.70, 0.70}};
    EXPECT_NEAR(peak_above_mv({wave}, rail, 2e-9, 8e-9), 0.0, 1e-9);
    EXPECT_THROW(peak_above_mv({}, rail, 2e-9, 8e-9), std::runtime_error);
    EXPECT_THROW(peak_above_mv({wave}, line(3e-9, 0.7, 10e-9, 0.7), 2e-9, 8e-9), std::runtime_error);
    EXPECT_THROW(peak_above_mv({wave, line(0.0, 0.7, 1e-9, 0.7)}, rail, 2e-9, 8e-9), std::runtime_error);
    EXPECT_THROW(peak_above_mv({wave}, rail, 8e-9, 2e-9), std::runtime_error);
    const Wave broken{{0.0, 5e-9, 10e-9}, {0.7, std::nan(""), 0.7}};
    EXPECT_THROW(peak_above_mv({broken}, rail, 2e-9, 8e-9), std::runtime_error);
}
