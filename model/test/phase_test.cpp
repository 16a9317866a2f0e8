#include "jelvar/phase.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using namespace jelvar;

namespace {

// Wide run of 13 steps from 5 to 17 with its peak off centre at 8, and a
// narrow run at 22 to 26 that holds the largest eye. The floor is 60 mV.
std::vector<double> skewed_eye()
{
    std::vector<double> eye(32, 20.0);
    const double wide[] = {70, 80, 85, 90, 88, 86, 84, 82, 80, 78, 76, 72, 70};
    for (int i = 0; i < 13; ++i)
        eye[5 + i] = wide[i];
    const double narrow[] = {65, 100, 120, 100, 65};
    for (int i = 0; i < 5; ++i)
        eye[22 + i] = narrow[i];
    for (int i = 18; i < 22; ++i)
        eye[i] = 30.0;
    return eye;
}

std::vector<double> mirrored(const std::vector<double>& eye)
{
    std::vector<double> image(eye.size());
    for (std::size_t i = 0; i < eye.size(); ++i)
        image[i] = eye[(eye.size() - i) % eye.size()];
    return image;
}

// two runs of seven steps, centres at 5 and 21
std::vector<double> twin_eye(double centre_low, double centre_high)
{
    std::vector<double> eye(32, 0.0);
    const double run[] = {60, 100, 70, 0, 70, 60, 60};
    for (int i = 0; i < 7; ++i) {
        eye[2 + i] = run[i];
        eye[18 + i] = run[i];
    }
    eye[5] = centre_low;
    eye[21] = centre_high;
    return eye;
}

}  // namespace

TEST(Phase, CentreOfWidestRun)
{
    const auto pick = pick_phase(skewed_eye());
    EXPECT_EQ(pick.index, 11u);
    EXPECT_EQ(pick.width, 13u);
    EXPECT_EQ(pick.height_mv, 84.0);
}

TEST(Phase, MirrorMovesThePick)
{
    const auto pick = pick_phase(mirrored(skewed_eye()));
    EXPECT_EQ(pick.index, 21u);
    EXPECT_EQ(pick.width, 13u);
}

TEST(Phase, FractionSetsTheFloor)
{
    // at 80 % the floor is 96 mV and only the narrow run is open
    const auto pick = pick_phase(skewed_eye(), 0.8);
    EXPECT_EQ(pick.index, 24u);
    EXPECT_EQ(pick.width, 3u);
}

TEST(Phase, TieGoesToLargerHeight)
{
    EXPECT_EQ(pick_phase(twin_eye(80, 90)).index, 21u);
    EXPECT_EQ(pick_phase(twin_eye(90, 80)).index, 5u);
}

TEST(Phase, RunAcrossTheUiBoundary)
{
    std::vector<double> eye(32, 0.0);
    for (int i : {28, 29, 30, 1, 2, 3})
        eye[i] = 60.0;
    eye[31] = 70.0;
    eye[0] = 75.0;
    auto pick = pick_phase(eye);
    EXPECT_EQ(pick.index, 0u);
    EXPECT_EQ(pick.width, 8u);

    std::swap(eye[31], eye[0]);
    pick = pick_phase(eye);
    EXPECT_EQ(pick.index, 31u);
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
}
