#include "jelvar/phase.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using namespace jelvar;

namespace {

// Skewed eye: rises from 0 at step 4 to its 100 mV peak at step 8, then falls to 0 at
// step 20. At half height its edges are steps 6 and 14, so the centre is 10 and the
// peak sits 2 steps early.
std::vector<double> skewed_eye(double peak = 100.0)
{
    std::vector<double> eye(32, 0.0);
    for (int i = 4; i <= 8; ++i)
        eye[i] = peak * (i - 4) / 4.0;
    for (int i = 8; i <= 20; ++i)
        eye[i] = peak * (20 - i) / 12.0;
    return eye;
}

std::vector<double> mirrored(const std::vector<double>& eye)
{
    std::vector<double> image(eye.size());
    for (std::size_t i = 0; i < eye.size(); ++i)
        image[i] = eye[(eye.size() - i) % eye.size()];
    return image;
}

// tall and narrow: 0 at steps 8 and 12, peak at 10
std::vector<double> narrow_eye(double peak)
{
    std::vector<double> eye(32, 0.0);
    eye[9] = 0.5 * peak;
    eye[10] = peak;
    eye[11] = 0.5 * peak;
    return eye;
}

}  // namespace

TEST(Phase, CentreOfSkewedEye)
{
    const auto region = pick_phase(skewed_eye());
    EXPECT_NEAR(region.centre, 10.0, 1e-12);
    EXPECT_NEAR(region.width, 8.0, 1e-12);
    EXPECT_NEAR(region.height_mv, 100.0 * 10 / 12, 1e-9);
    EXPECT_EQ(region.index, 10u);
}

TEST(Phase, CentreOfMirroredEye)
{
    const auto region = pick_phase(mirrored(skewed_eye()));
    EXPECT_NEAR(region.centre, 22.0, 1e-12);
    EXPECT_NEAR(region.width, 8.0, 1e-12);
    EXPECT_EQ(region.index, 22u);
}

TEST(Phase, FractionSetsTheFloor)
{
    // at 75 % the edges are steps 7 and 11
    const auto region = pick_phase(skewed_eye(), 0.75);
    EXPECT_NEAR(region.centre, 9.0, 1e-12);
    EXPECT_NEAR(region.width, 4.0, 1e-12);
}

TEST(Phase, RunAcrossTheUiBoundary)
{
    // the skewed eye moved by 24 steps: rises from step 28, peak at 0, closed at 12
    std::vector<double> eye(32);
    const auto base = skewed_eye();
    for (std::size_t i = 0; i < 32; ++i)
        eye[(i + 24) % 32] = base[i];
    const auto region = pick_phase(eye);
    EXPECT_NEAR(region.centre, 2.0, 1e-12);
    EXPECT_NEAR(region.width, 8.0, 1e-12);
}

TEST(Phase, WidestRegionWinsOverTallest)
{
    std::vector<double> eye = skewed_eye(100.0);
    eye[26] = 60.0;
    eye[27] = 120.0;
    eye[28] = 60.0;
    // floor 60 mV: the narrow run spans 26 to 28, the wide one 6.4 to 12.8
    const auto region = pick_phase(eye);
    EXPECT_NEAR(region.centre, 9.6, 1e-12);
}

TEST(Phase, MarginsToAStatedHeight)
{
    // the eye falls below 25 mV at step 5 and step 17
    auto margins = phase_margins(skewed_eye(), 10.0, 25.0);
    EXPECT_NEAR(margins.early, 5.0, 1e-12);
    EXPECT_NEAR(margins.late, 7.0, 1e-12);

    margins = phase_margins(mirrored(skewed_eye()), 22.0, 25.0);
    EXPECT_NEAR(margins.early, 7.0, 1e-12);
    EXPECT_NEAR(margins.late, 5.0, 1e-12);

    // from a centre between grid steps
    margins = phase_margins(skewed_eye(), 9.5, 25.0);
    EXPECT_NEAR(margins.early, 4.5, 1e-12);
    EXPECT_NEAR(margins.late, 7.5, 1e-12);
}

TEST(Phase, MarginsOfAClosedOrEverywhereOpenEye)
{
    const auto closed = phase_margins(skewed_eye(), 10.0, 90.0);
    EXPECT_EQ(closed.early, 0.0);
    EXPECT_EQ(closed.late, 0.0);

    const auto open = phase_margins(std::vector<double>(32, 50.0), 3.0, 25.0);
    EXPECT_EQ(open.early, 32.0);
    EXPECT_EQ(open.late, 32.0);
}

TEST(Phase, BoostWithTheWiderRegionWins)
{
    // the narrow eye is taller, and sets the shared floor at 50 mV
    const auto wide = skewed_eye(95.0);
    const auto narrow = narrow_eye(100.0);
    auto pick = pick_boost_phase({narrow, wide});
    EXPECT_EQ(pick.boost, 1u);
    pick = pick_boost_phase({wide, narrow});
    EXPECT_EQ(pick.boost, 0u);
    // edges of the wide eye at 50 mV: 4 + 4 * 50 / 95 and 20 - 12 * 50 / 95
    EXPECT_NEAR(pick.region.centre, 0.5 * (24.0 - 8.0 * 50 / 95), 1e-12);
}

TEST(Phase, SmallHeightDifferenceHardlyMovesThePhase)
{
    auto taller = skewed_eye(77.15);
    auto lower = mirrored(skewed_eye(77.0));
    // the mirror is centred 12 steps away; shift it back onto the same side
    std::vector<double> shifted(32);
    for (std::size_t i = 0; i < 32; ++i)
        shifted[i] = lower[(i + 12) % 32];
    const auto one = pick_boost_phase({taller, shifted});
    const auto other = pick_boost_phase({shifted, taller});
    EXPECT_NEAR(one.region.centre, other.region.centre, 0.05);
}

TEST(Phase, TieGoesToTheTallerCentre)
{
    auto lower = skewed_eye(100.0);
    auto taller = lower;
    taller[10] += 1.0;
    EXPECT_EQ(pick_boost_phase({lower, taller}).boost, 1u);
    EXPECT_EQ(pick_boost_phase({taller, lower}).boost, 0u);
}

TEST(Phase, ClosedOrGarbledEyeFails)
{
    EXPECT_THROW(pick_phase(std::vector<double>(32, -5.0)), std::runtime_error);
    EXPECT_THROW(pick_phase(std::vector<double>(32, 0.0)), std::runtime_error);
    EXPECT_THROW(pick_phase({}), std::runtime_error);
    EXPECT_THROW(pick_phase(skewed_eye(), 0.0), std::runtime_error);
    EXPECT_THROW(pick_phase(skewed_eye(), 1.5), std::runtime_error);
    auto garbled = skewed_eye();
    garbled[3] = std::nan("");
    EXPECT_THROW(pick_phase(garbled), std::runtime_error);
    EXPECT_THROW(eye_region(skewed_eye(), 150.0), std::runtime_error);
    EXPECT_THROW(phase_margins(garbled, 10.0, 25.0), std::runtime_error);
    EXPECT_THROW(phase_margins(skewed_eye(), 32.0, 25.0), std::runtime_error);
    EXPECT_THROW(pick_boost_phase({}), std::runtime_error);
    EXPECT_THROW(pick_boost_phase({skewed_eye(), std::vector<double>(16, 1.0)}),
                 std::runtime_error);
    EXPECT_THROW(pick_boost_phase({std::vector<double>(32, -1.0)}), std::runtime_error);
}
