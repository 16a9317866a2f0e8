#include "jelvar/dac.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

using namespace jelvar;

namespace {

// 1.25 mV a code, so the probes trip at -318.75 ... 318.75 mV
Dac linear_dac(double mv_per_code = 1.25)
{
    Dac dac;
    for (std::size_t k = 0; k < 6; ++k)
        dac.trip_mv[k] = mv_per_code * dac_probes[k];
    return dac;
}

Wave line(double t0, double v0, double t1, double v1)
{
    return Wave{{t0, t1}, {v0, v1}};
}

// square clock of the given period, rising through 0.35 V at period / 2 + k * period
Wave clock_wave(double period, double stop)
{
    Wave clock;
    for (double t = 0.0; t < stop; t += period) {
        clock.t.insert(clock.t.end(), {t, t + 0.5 * period - 1e-12, t + 0.5 * period + 1e-12,
                                       t + period - 2e-12});
        clock.v.insert(clock.v.end(), {0.0, 0.0, 0.7, 0.7});
    }
    return clock;
}

}  // namespace

TEST(Dac, FullScaleIsTheSmallerEnd)
{
    Dac dac = linear_dac();
    dac.trip_mv.front() = -330.0;
    EXPECT_DOUBLE_EQ(dac.full_scale_mv(), 318.75);
    dac = linear_dac();
    dac.trip_mv.back() = 330.0;
    EXPECT_DOUBLE_EQ(dac.full_scale_mv(), 318.75);
    dac.trip_mv.front() = -300.0;
    EXPECT_DOUBLE_EQ(dac.full_scale_mv(), 300.0);
}

TEST(Dac, StepMaxIsTheSteepestSegment)
{
    EXPECT_NEAR(linear_dac().step_max_mv(), 1.25, 1e-12);

    // 144 to 255 at 2 mV a code, the rest at 1.25
    Dac dac = linear_dac();
    dac.trip_mv[5] = dac.trip_mv[4] + 2.0 * 111;
    EXPECT_NEAR(dac.step_max_mv(), 2.0, 1e-12);

    // the same segment at the other end
    dac = linear_dac();
    dac.trip_mv[0] = dac.trip_mv[1] - 2.0 * 111;
    EXPECT_NEAR(dac.step_max_mv(), 2.0, 1e-12);
}

TEST(Dac, CodeOnTheLineThroughTheProbes)
{
    const Dac dac = linear_dac();
    EXPECT_EQ(dac_code(dac, 0.0), 0);
    EXPECT_EQ(dac_code(dac, 100.0), 80);
    EXPECT_EQ(dac_code(dac, -100.0), -80);
    EXPECT_EQ(dac_code(dac, 318.75), 255);
    EXPECT_EQ(dac_code(dac, 500.0), 255);
    EXPECT_EQ(dac_code(dac, -500.0), -255);

    // a steeper top segment gives fewer codes per mV above 144
    Dac bent = linear_dac();
    bent.trip_mv[5] = bent.trip_mv[4] + 2.0 * 111;
    EXPECT_EQ(dac_code(bent, 180.0 + 2.0 * 50), 194);
}

TEST(Dac, GarbledCurveFails)
{
    Dac dac = linear_dac();
    dac.trip_mv[3] = dac.trip_mv[2];
    EXPECT_THROW(dac.step_max_mv(), std::runtime_error);
    EXPECT_THROW(dac.full_scale_mv(), std::runtime_error);
    EXPECT_THROW(dac_code(dac, 0.0), std::runtime_error);

    dac = linear_dac();
    dac.trip_mv[1] = std::nan("");
    EXPECT_THROW(dac.step_max_mv(), std::runtime_error);

    // a zero left by a slicer that never flipped breaks the rise
    dac = linear_dac();
    dac.trip_mv[4] = 0.0;
    EXPECT_THROW(dac.check(), std::runtime_error);

    // both ends on one side of 0
    dac = linear_dac();
    for (double& trip : dac.trip_mv)
        trip += 400.0;
    EXPECT_THROW(dac.full_scale_mv(), std::runtime_error);
    EXPECT_THROW(dac_code(linear_dac(), std::nan("")), std::runtime_error);
}

TEST(Dac, TripPointFromDecisions)
{
    // input ramps 1 mV a clock period from -20 mV, the slicer trips at +3.3 mV
    const double period = 125e-12, stop = 50 * period;
    const Wave input = line(0.0, -20e-3 - 0.5e-3, stop, -20e-3 - 0.5e-3 + 50e-3);
    const Wave clock = clock_wave(period, stop);
    Wave output;
    for (double t = 0.0; t <= stop; t += 1e-12) {
        output.t.push_back(t);
        const double edge = std::max(0.0, std::floor((t - 0.5 * period) / period)) * period;
        output.v.push_back(value_at(input, edge + 0.5 * period) > 3.3e-3 ? 0.3 : -0.3);
    }
    const double trip = trip_point(input, clock, output, 0.35, 0.0, stop, 20e-12);
    EXPECT_NEAR(trip, 3.5e-3, 1e-6);

    // the output the other way up never goes from low to high
    Wave inverted = output;
    for (double& v : inverted.v)
        v = -v;
    EXPECT_THROW(trip_point(input, clock, inverted, 0.35, 0.0, stop, 20e-12), std::runtime_error);

    // a slicer that never flips fails instead of leaving its trip at 0
    const Wave stuck = line(0.0, -0.3, stop, -0.3);
    EXPECT_THROW(trip_point(input, clock, stuck, 0.35, 0.0, stop, 20e-12), std::runtime_error);
}

TEST(Dac, TripPointOnAFallingRamp)
{
    // input falls 1 mV a clock period from +20 mV, the slicer trips at -3.3 mV
    const double period = 125e-12, stop = 50 * period;
    const Wave input = line(0.0, 20e-3 + 0.5e-3, stop, 20e-3 + 0.5e-3 - 50e-3);
    const Wave clock = clock_wave(period, stop);
    Wave output;
    for (double t = 0.0; t <= stop; t += 1e-12) {
        output.t.push_back(t);
        const double edge = std::max(0.0, std::floor((t - 0.5 * period) / period)) * period;
        output.v.push_back(value_at(input, edge + 0.5 * period) > -3.3e-3 ? 0.3 : -0.3);
    }
    EXPECT_NEAR(trip_point(input, clock, output, 0.35, 0.0, stop, 20e-12), -3.5e-3, 1e-6);

    // on a falling ramp an output that goes from low to high is the wrong way up
    Wave inverted = output;
    for (double& v : inverted.v)
        v = -v;
    EXPECT_THROW(trip_point(input, clock, inverted, 0.35, 0.0, stop, 20e-12), std::runtime_error);
}
