#include "jelvar/link.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <array>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <utility>

using namespace jelvar;

namespace {

constexpr double ui = 62.5e-12;
constexpr double z_1e12 = 7.034484;  // normal quantile of 1 - 1e-12

// a latch that is a comparator with Gaussian input noise of sigma volts
LatchTable gaussian_latch(double sigma, double jitter = 300e-15, double offset_sigmas = 0.0)
{
    std::ostringstream text;
    text << std::setprecision(17) << "latch_tables 1\nnoise_in " << sigma << "\njitter " << jitter
         << "\nt_avail 6.25e-11\ndecision_fraction 0.5\ndecision_level 0.1\nvin 21";
    for (int i = -10; i <= 10; ++i)
        text << ' ' << 0.5 * i * sigma;
    text << "\nslew 2 1e-11 2e-11\ndroop 2 0 0.05\nrows droop slew vin p1 p0 pu\n";
    for (double droop : {0.0, 0.05})
        for (double slew : {1e-11, 2e-11})
            for (int i = -10; i <= 10; ++i) {
                const double p1 = normal_cdf(0.5 * i - offset_sigmas);
                text << droop << ' ' << slew << ' ' << 0.5 * i * sigma << ' ' << p1 << ' '
                     << 1 - p1 << " 0\n";
            }
    std::istringstream in(text.str());
    return LatchTable::read(in, "gaussian latch");
}

std::vector<Eye> flat_eyes(std::array<double, 3> heights)
{
    Eye eye;
    for (std::size_t p = 0; p < 3; ++p) {
        eye.height_mv[p] = heights[p];
        eye.centre_mv[p] = 100.0 * (double(p) - 1);
    }
    return std::vector<Eye>(32, eye);
}

// every slicer at the centre of its eye of flat_eyes
constexpr std::array<double, 6> centred{-100, 0, 100, -100, 0, 100};

}  // namespace

TEST(Margin, InputAt1e12OfAGaussianLatch)
{
    const auto latch = gaussian_latch(1e-3);
    EXPECT_NEAR(input_at_1e12(latch, 0.0, 15e-12), z_1e12 * 1e-3, 2e-6);
    // a slope that turns the jitter into as much noise again
    EXPECT_NEAR(input_at_1e12(latch, 1e-3 / 300e-15, 15e-12), z_1e12 * std::sqrt(2.0) * 1e-3, 3e-6);
}

TEST(Margin, SmallestEyeSetsTheMarginInEitherPlace)
{
    const auto latch = gaussian_latch(1e-3);
    const double expected = 20.0 - z_1e12;
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({60, 40, 50}), 10, latch, 15e-12, ui, centred), expected, 2e-3);
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({40, 60, 50}), 10, latch, 15e-12, ui, centred), expected, 2e-3);
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({60, 50, 40}), 10, latch, 15e-12, ui, centred), expected, 2e-3);
}

TEST(Margin, SlopeOfTheEdgesWidensTheLatchInput)
{
    const auto latch = gaussian_latch(1e-3);
    auto eyes = flat_eyes({50, 50, 50});
    // the upper pair moves 2 * delta over two phase steps, a slope of 1 mV / 300 fs
    const double delta = 0.5 * 1e3 * (1e-3 / 300e-15) * (2 * ui / 32);
    eyes[11].centre_mv[2] += delta;
    eyes[9].centre_mv[2] -= delta;
    EXPECT_NEAR(margin_1e12_mv(eyes, 10, latch, 15e-12, ui, centred), 25.0 - z_1e12 * std::sqrt(2.0), 3e-3);
    // the same slope on the lower pair, falling
    eyes = flat_eyes({50, 50, 50});
    eyes[11].centre_mv[0] -= delta;
    eyes[9].centre_mv[0] += delta;
    EXPECT_NEAR(margin_1e12_mv(eyes, 10, latch, 15e-12, ui, centred), 25.0 - z_1e12 * std::sqrt(2.0), 3e-3);
}

TEST(Margin, NoisyLatchOrBadPhaseFails)
{
    EXPECT_THROW(input_at_1e12(gaussian_latch(20e-3), 0.0, 15e-12), std::runtime_error);
    const auto latch = gaussian_latch(1e-3);
    EXPECT_THROW(margin_1e12_mv(flat_eyes({50, 50, 50}), 32, latch, 15e-12, ui, centred), std::runtime_error);
    EXPECT_THROW(margin_1e12_mv({}, 0, latch, 15e-12, ui, centred), std::runtime_error);
    EXPECT_THROW(input_at_1e12(latch, std::nan(""), 15e-12), std::runtime_error);
}

TEST(Margin, ErrorEstimateComesFromTheSmallestEye)
{
    const auto latch = gaussian_latch(10e-3);
    // half of the 40 mV eye is two sigma of the latch's noise
    EXPECT_NEAR(error_estimate(flat_eyes({60, 40, 50}), 10, latch, 15e-12, ui), 1 - normal_cdf(2.0), 1e-9);
    EXPECT_NEAR(error_estimate(flat_eyes({50, 60, 40}), 3, latch, 15e-12, ui), 1 - normal_cdf(2.0), 1e-9);
    // a closed eye is read wrong more often than not
    EXPECT_NEAR(error_estimate(flat_eyes({60, -10, 50}), 10, latch, 15e-12, ui), normal_cdf(0.5), 1e-9);
    EXPECT_THROW(error_estimate(flat_eyes({50, 50, 50}), 32, latch, 15e-12, ui), std::runtime_error);
}

TEST(Margin, LatchTripWhereOnesAndZerosAreEven)
{
    EXPECT_NEAR(latch_trip_v(gaussian_latch(2e-3), 15e-12), 0.0, 1e-9);
    EXPECT_NEAR(latch_trip_v(gaussian_latch(2e-3, 300e-15, 0.7), 15e-12), 1.4e-3, 1e-6);
    EXPECT_NEAR(latch_trip_v(gaussian_latch(2e-3, 300e-15, -1.3), 15e-12), -2.6e-3, 1e-6);
    // a latch that never reads 0 within the range
    EXPECT_THROW(latch_trip_v(gaussian_latch(2e-3, 300e-15, -40.0), 15e-12), std::runtime_error);
}

TEST(Margin, TrainedTripPointsOffTheCentre)
{
    const auto latch = gaussian_latch(1e-3);
    // the middle eye is 40 mV high about 0: 5 mV above its centre leaves 15 mV above
    std::array<double, 6> trips = centred;
    trips[1] = 5.0;
    trips[4] = -3.0;
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({60, 40, 50}), 10, latch, 15e-12, ui, trips), 15.0 - z_1e12, 2e-3);
    std::swap(trips[1], trips[4]);
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({60, 40, 50}), 10, latch, 15e-12, ui, trips), 15.0 - z_1e12, 2e-3);
    // an outer slicer 12 mV under the centre of its 60 mV eye leaves 18 mV below
    trips = centred;
    trips[3] = -112.0;
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({60, 50, 50}), 10, latch, 15e-12, ui, trips), 18.0 - z_1e12, 2e-3);
    trips[3] = -88.0;
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({60, 50, 50}), 10, latch, 15e-12, ui, trips), 18.0 - z_1e12, 2e-3);
}

TEST(Margin, TheLatchOwnOffsetCountsOnEachSide)
{
    // a latch that trips 0.7 sigma above its input needs that much more for a 1 and less for a 0
    const auto latch = gaussian_latch(1e-3, 300e-15, 0.7);
    EXPECT_NEAR(input_at_1e12(latch, 0.0, 15e-12), (z_1e12 + 0.7) * 1e-3, 3e-6);
    EXPECT_NEAR(input_below_1e12(latch, 0.0, 15e-12), (z_1e12 - 0.7) * 1e-3, 3e-6);
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({40, 40, 40}), 10, latch, 15e-12, ui, centred),
                20.0 - z_1e12 - 0.7, 3e-3);
    const auto low = gaussian_latch(1e-3, 300e-15, -0.7);
    EXPECT_NEAR(margin_1e12_mv(flat_eyes({40, 40, 40}), 10, low, 15e-12, ui, centred),
                20.0 - z_1e12 - 0.7, 3e-3);
}

TEST(Margin, MissingTripPointFails)
{
    const auto latch = gaussian_latch(1e-3);
    std::array<double, 6> trips = centred;
    trips[5] = std::nan("");
    EXPECT_THROW(margin_1e12_mv(flat_eyes({50, 50, 50}), 10, latch, 15e-12, ui, trips), std::runtime_error);
    EXPECT_THROW(input_below_1e12(gaussian_latch(20e-3), 0.0, 15e-12), std::runtime_error);
}
