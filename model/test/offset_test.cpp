#include "jelvar/offset.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <vector>

using namespace jelvar;

namespace {

// an ideal slicer tripping at trip_mv on a rising ramp from low, step_mv a decision
std::vector<TripDecision> ramp(double low, double step, int count, double trip_mv)
{
    std::vector<TripDecision> out;
    for (int n = 0; n < count; ++n) {
        const double input = low + n * step;
        out.push_back({input, input > trip_mv});
    }
    return out;
}

// successive approximation of an ideal slicer, as the testbench runs it
std::vector<TripDecision> approximation(double centre, double range, int count, double trip_mv,
                                        bool swapped = false)
{
    std::vector<TripDecision> out;
    double input = centre;
    for (int n = 0; n < count; ++n) {
        const bool high = (input > trip_mv) != swapped;
        out.push_back({input, high});
        input += (high ? -1.0 : 1.0) * range * std::ldexp(1.0, -(n + 1));
    }
    return out;
}

// a DAC with exact binary bits of 0.5 uA, one bit scaled, into a mirror of gain 6
std::vector<SlicerPoint> dac_points(const std::vector<int>& codes, int odd_bit = -1, double odd_scale = 1.0,
                                    double mirror_gain = 6.0)
{
    std::vector<SlicerPoint> points;
    const auto point = [&](int code) {
        SlicerPoint p;
        double amps = 0.0;
        for (int j = 0; j < 8; ++j) {
            const double bit = 0.5e-6 * (1 << j) * (j == odd_bit ? odd_scale : 1.0);
            if ((std::abs(code) >> j) & 1) {
                p.bit_a[j] = bit;
                amps += bit;
            } else {
                p.bit_a[j] = 2e-9;  // an off bit's source carries almost nothing
            }
        }
        (code < 0 ? p.dac_n : p.dac_p) = amps;
        (code < 0 ? p.offset_n : p.offset_p) = mirror_gain * amps;
        return p;
    };
    points.push_back(point(0));
    for (const int sign : {1, -1})
        for (const int code : codes)
            points.push_back(point(sign * code));
    return points;
}

const std::vector<int> codes{6, 20, 60, 127, 128};

// 0.6 mV per uA of offset difference
TripCurve linear_mapping()
{
    const Polyline line = Polyline::through({{0.0, 0.0}, {100e-6, 60.0}});
    return TripCurve{line, line};
}

}  // namespace

TEST(Offset, RampBracketsTheTripPoint)
{
    const Bracket b = ramp_bracket(ramp(-20.0, 2.0, 21, 7.3));
    EXPECT_EQ(b.beyond, 0);
    EXPECT_NEAR(b.trip_mv, 7.0, 1e-12);  // between 6 and 8
    EXPECT_NEAR(b.step_mv, 2.0, 1e-12);
    EXPECT_NEAR(ramp_bracket(ramp(-20.0, 2.0, 21, -7.3)).trip_mv, -7.0, 1e-12);
}

TEST(Offset, RampBeyondEitherEndAndGarbage)
{
    EXPECT_EQ(ramp_bracket(ramp(-20.0, 2.0, 21, -30.0)).beyond, -1);
    EXPECT_EQ(ramp_bracket(ramp(-20.0, 2.0, 21, 30.0)).beyond, 1);
    EXPECT_THROW(ramp_bracket({{1.0, true}}), std::runtime_error);
    EXPECT_THROW(ramp_bracket({{0.0, false}, {1.0, true}, {2.0, false}}), std::runtime_error);
}

TEST(Offset, ApproximationConvergesOnTheTripPoint)
{
    for (const double trip : {13.37, -41.2, 0.05}) {
        const Bracket b = approximation_bracket(approximation(0.0, 320.0, 13, trip));
        EXPECT_EQ(b.beyond, 0);
        EXPECT_NEAR(b.trip_mv, trip, 320.0 / 8192);
        EXPECT_LE(b.step_mv, 320.0 / 4096 + 1e-12);
    }
    // a slicer reading the other way round runs off to one end
    EXPECT_EQ(approximation_bracket(approximation(0.0, 320.0, 13, 13.37, true)).beyond, -1);
    EXPECT_EQ(approximation_bracket(approximation(0.0, 320.0, 13, 400.0)).beyond, 1);
    EXPECT_EQ(approximation_bracket(approximation(0.0, 320.0, 13, -400.0)).beyond, -1);
    EXPECT_THROW(approximation_bracket({}), std::runtime_error);
}

TEST(Offset, PolylineInterpolatesAndExtends)
{
    const Polyline line = Polyline::through({{2.0, 20.0}, {0.0, 0.0}, {1.0, 5.0}});
    EXPECT_NEAR(line.at(0.5), 2.5, 1e-12);
    EXPECT_NEAR(line.at(1.5), 12.5, 1e-12);
    EXPECT_NEAR(line.at(3.0), 35.0, 1e-12);
    EXPECT_NEAR(line.at(-1.0), -5.0, 1e-12);
    EXPECT_THROW(Polyline::through({{1.0, 1.0}}), std::runtime_error);
    EXPECT_THROW(Polyline::through({{1.0, 1.0}, {1.0, 2.0}}), std::runtime_error);
    EXPECT_THROW(Polyline::through({{0.0, 1.0}, {1.0, NAN}}), std::runtime_error);
}

TEST(Offset, TripCurveKeepsEachSideAndItsSign)
{
    const TripCurve mapping{Polyline::through({{0.0, 0.0}, {100e-6, 60.0}}),
                            Polyline::through({{0.0, 0.0}, {100e-6, 40.0}})};
    EXPECT_NEAR(mapping.at(50e-6), 30.0, 1e-9);
    EXPECT_NEAR(mapping.at(-50e-6), -20.0, 1e-9);
    EXPECT_NEAR(mapping.at(0.0), 0.0, 1e-12);
}

TEST(Offset, ExactBitsGiveAStraightCurve)
{
    const SlicerDac dac = read_slicer_dac(dac_points(codes), codes);
    EXPECT_NEAR(dac.dac_current(100), 50e-6, 1e-15);
    EXPECT_NEAR(dac.dac_current(-100), 50e-6, 1e-15);
    EXPECT_NEAR(dac.inl_lsb(0), 0.0, 1e-9);
    EXPECT_NEAR(dac.superposition_pct, 0.0, 1e-9);

    // 0.5 uA a code, 6 times that through the mirror, 0.6 mV a uA: 1.8 mV a code
    const DacCurve curve = dac_curve(dac, linear_mapping());
    EXPECT_NEAR(curve.trip_at(0), 0.0, 1e-9);
    EXPECT_NEAR(curve.trip_at(10), 18.0, 1e-6);
    EXPECT_NEAR(curve.trip_at(-10), -18.0, 1e-6);
    EXPECT_NEAR(curve.trip_at(255), 459.0, 1e-6);
}

TEST(Offset, OneHeavyBitShowsInTheInlAndTheCurve)
{
    // bit 7 at 1.1 times its weight: full scale 267.8 LSB, worst INL at code 127
    const SlicerDac dac = read_slicer_dac(dac_points(codes, 7, 1.1), codes);
    const double lsb = 267.8 / 255.0;
    EXPECT_NEAR(dac.inl_lsb(0), 127.0 * (lsb - 1.0) / lsb, 1e-6);

    // the carry from 127 to 128 jumps by 13.8 codes' worth instead of 1
    const DacCurve curve = dac_curve(dac, linear_mapping());
    EXPECT_NEAR(curve.trip_at(128) - curve.trip_at(127), 1.8 * (140.8 - 127.0), 1e-6);
}

TEST(Offset, SidesAreReadApart)
{
    // a weak bit 2 on the ioffn side only: the worst INL comes from that side alone
    auto points = dac_points(codes);
    const auto heavy = dac_points(codes, 2, 0.5);
    for (std::size_t i = 1 + codes.size(); i < points.size(); ++i)
        points[i] = heavy[i];
    const SlicerDac dac = read_slicer_dac(points, codes);
    EXPECT_NEAR(dac.inl_lsb(0), 0.0, 1e-9);
    EXPECT_GT(dac.inl_lsb(1), 1.0);
    EXPECT_NEAR(dac.dac_current(4), 2e-6, 1e-15);
    EXPECT_NEAR(dac.dac_current(-4), 1e-6, 1e-15);
}

TEST(Offset, MissingOrEmptyPointsFail)
{
    auto points = dac_points(codes);
    EXPECT_THROW(read_slicer_dac(points, {6, 20, 60, 127}), std::runtime_error);
    EXPECT_THROW(read_slicer_dac(std::vector<SlicerPoint>(points.begin(), points.end() - 1), codes),
                 std::runtime_error);
    points[4].bit_a[3] = 0.0;  // code 127 with a dead bit 3
    EXPECT_THROW(read_slicer_dac(points, codes), std::runtime_error);
}
