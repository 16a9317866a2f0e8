#include "jelvar/wave.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace jelvar;

namespace {

const std::string cases = "tests/cases/measure/";

Wave triangle()
{
    // 0 V at 0, 1 V at 10 ps, 0 V at 20 ps, 1 V at 30 ps
    return Wave{{0.0, 10e-12, 20e-12, 30e-12}, {0.0, 1.0, 0.0, 1.0}};
}

}  // namespace

TEST(Wave, ReadsEachSignal)
{
    const auto waves = read_wrdata(cases + "two_signals.wrdata", 2);
    ASSERT_EQ(waves.size(), 2u);
    ASSERT_EQ(waves[0].t.size(), 4u);
    EXPECT_DOUBLE_EQ(waves[0].t[3], 4e-12);
    EXPECT_DOUBLE_EQ(waves[0].v[1], 0.30);
    EXPECT_DOUBLE_EQ(waves[1].v[1], -0.10);
    EXPECT_DOUBLE_EQ(waves[1].v[3], 0.40);
}

TEST(Wave, WrongSignalCountFails)
{
    EXPECT_THROW(read_wrdata(cases + "two_signals.wrdata", 1), std::runtime_error);
    EXPECT_THROW(read_wrdata(cases + "two_signals.wrdata", 3), std::runtime_error);
    EXPECT_THROW(read_wrdata(cases + "two_signals.wrdata", 0), std::runtime_error);
}

TEST(Wave, GarbledFilesFail)
{
    EXPECT_THROW(read_wrdata(cases + "no_such_file.wrdata", 2), std::runtime_error);
    EXPECT_THROW(read_wrdata(cases + "short_row.wrdata", 2), std::runtime_error);
    EXPECT_THROW(read_wrdata(cases + "not_a_number.wrdata", 2), std::runtime_error);
    EXPECT_THROW(read_wrdata(cases + "unit_suffix.wrdata", 2), std::runtime_error);
    EXPECT_THROW(read_wrdata(cases + "time_backwards.wrdata", 2), std::runtime_error);
}

TEST(Wave, ErrorNamesFileAndLine)
{
    try {
        read_wrdata(cases + "short_row.wrdata", 2);
        FAIL() << "short row accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("short_row.wrdata:2"), std::string::npos)
            << error.what();
    }
}

TEST(Wave, ReadsAcResponse)
{
    const auto responses = read_wrdata_ac(cases + "one_pole.ac.wrdata", 1);
    ASSERT_EQ(responses.size(), 1u);
    ASSERT_EQ(responses[0].f.size(), 3u);
    EXPECT_DOUBLE_EQ(responses[0].f[2], 2e9);
    EXPECT_DOUBLE_EQ(responses[0].h[1].real(), 0.5);
    EXPECT_DOUBLE_EQ(responses[0].h[2].imag(), -0.4);
    EXPECT_THROW(read_wrdata_ac(cases + "two_signals.wrdata", 1), std::runtime_error);
}

TEST(Wave, InterpolatesLinearly)
{
    const auto wave = triangle();
    EXPECT_DOUBLE_EQ(value_at(wave, 2.5e-12), 0.25);
    EXPECT_DOUBLE_EQ(value_at(wave, 15e-12), 0.5);
    EXPECT_DOUBLE_EQ(value_at(wave, 30e-12), 1.0);
    EXPECT_THROW(value_at(wave, -1e-12), std::runtime_error);
    EXPECT_THROW(value_at(wave, 31e-12), std::runtime_error);
}

TEST(Wave, DifferenceOnFirstTimeBase)
{
    const Wave p{{0.0, 10e-12}, {0.5, 0.7}};
    const Wave n{{0.0, 20e-12}, {0.5, 0.3}};
    const auto d = difference(p, n);
    ASSERT_EQ(d.t.size(), 2u);
    EXPECT_NEAR(d.v[0], 0.0, 1e-15);
    EXPECT_NEAR(d.v[1], 0.3, 1e-15);
}

TEST(Wave, CrossingsByEdge)
{
    const auto wave = triangle();
    const auto rising = crossings(wave, 0.25, Edge::rising);
    const auto falling = crossings(wave, 0.25, Edge::falling);
    const auto either = crossings(wave, 0.25, Edge::either);
    ASSERT_EQ(rising.size(), 2u);
    ASSERT_EQ(falling.size(), 1u);
    ASSERT_EQ(either.size(), 3u);
    EXPECT_NEAR(rising[0], 2.5e-12, 1e-18);
    EXPECT_NEAR(rising[1], 22.5e-12, 1e-18);
    EXPECT_NEAR(falling[0], 17.5e-12, 1e-18);
    EXPECT_NEAR(either[1], 17.5e-12, 1e-18);
}

TEST(Wave, TouchingTheLevelIsNoCrossing)
{
    const Wave wave{{0.0, 1e-12, 2e-12, 3e-12}, {0.0, 0.5, 0.0, 0.5}};
    EXPECT_TRUE(crossings(wave, 0.0, Edge::either).empty());
    EXPECT_EQ(crossings(wave, 0.25, Edge::either).size(), 3u);
}
