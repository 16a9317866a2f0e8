#include "jelvar/pwl.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include <unistd.h>

using jelvar::PwlPoint;
using jelvar::TxSpec;
using jelvar::pwl_value;
using jelvar::tx_wave;

namespace {

constexpr double ps = 1e-12;
constexpr double mv = 1e-3;

}  // namespace

TEST(TxWave, LevelsAndEdges) {
    TxSpec spec;
    spec.start = 100 * ps;
    const std::vector<PwlPoint> wave = tx_wave({3, -1, -3, 1}, spec);

    // idle, then each symbol 62.5 ps after the one before
    EXPECT_NEAR(pwl_value(wave, 50 * ps), 0.0, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 100 * ps), 0.0, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 150 * ps), 400 * mv, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 212.5 * ps), -133.333 * mv, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 275 * ps), -400 * mv, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 337.5 * ps), 133.333 * mv, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 1000 * ps), 133.333 * mv, 1 * mv);

    // the +3 to -1 edge starts at 162.5 ps and ends 18.75 ps later
    EXPECT_NEAR(pwl_value(wave, 162.5 * ps), 400 * mv, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 171.875 * ps), 133.333 * mv, 1 * mv);
    EXPECT_NEAR(pwl_value(wave, 181.25 * ps), -133.333 * mv, 1 * mv);
}

TEST(TxWave, RiseTimeIsTenToNinety) {
    TxSpec spec;
    const std::vector<PwlPoint> wave = tx_wave({-3, 3}, spec);

    // -400 to +400 mV: 10 % at -320 mV, 90 % at +320 mV
    double t10 = 0, t90 = 0;
    for (double t = 62.5 * ps; t < 125 * ps; t += 0.001 * ps) {
        if (t10 == 0 && pwl_value(wave, t) >= -320 * mv) t10 = t;
        if (t90 == 0 && pwl_value(wave, t) >= 320 * mv) t90 = t;
    }
    EXPECT_NEAR((t90 - t10) / ps, 15.0, 0.01);
    EXPECT_NEAR(t10 / ps, 62.5 + 1.875, 0.01);
}

TEST(TxWave, RepeatAndHold) {
    TxSpec spec;
    spec.repeat = 3;
    const std::vector<PwlPoint> wave = tx_wave({1, -3}, spec);
    ASSERT_EQ(wave.size(), 2u * 6u + 1u);
    EXPECT_DOUBLE_EQ(wave.front().time, 0.0);
    EXPECT_NEAR(wave.back().time / ps, 375.0, 1e-9);
    for (int k = 0; k < 6; ++k) {
        const double middle = (k + 0.5) * 62.5 * ps;
        EXPECT_NEAR(pwl_value(wave, middle), (k % 2 == 0 ? 133.333 : -400.0) * mv, 1 * mv) << "symbol " << k;
    }
    for (std::size_t i = 1; i < wave.size(); ++i) EXPECT_GT(wave[i].time, wave[i - 1].time);
}

TEST(TxWave, BadInputThrows) {
    TxSpec spec;
    EXPECT_THROW(tx_wave({}, spec), std::runtime_error);
    EXPECT_THROW(tx_wave({1, 2, -1}, spec), std::runtime_error);
    EXPECT_THROW(tx_wave({1, 0}, spec), std::runtime_error);

    TxSpec late = spec;
    late.start = -1 * ps;
    EXPECT_THROW(tx_wave({1}, late), std::runtime_error);

    TxSpec slow = spec;
    slow.rise = 50 * ps;
    EXPECT_THROW(tx_wave({1}, slow), std::runtime_error);

    TxSpec none = spec;
    none.repeat = 0;
    EXPECT_THROW(tx_wave({1}, none), std::runtime_error);

    TxSpec inverted = spec;
    inverted.outer = -0.4;
    EXPECT_THROW(tx_wave({1}, inverted), std::runtime_error);

    EXPECT_THROW(pwl_value({}, 0.0), std::runtime_error);
}

TEST(TxPwl, FilesAreOppositeSides) {
    const std::filesystem::path folder =
        std::filesystem::path("build") / "test_tmp" / ("pwl_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    const std::string p_path = (folder / "tx_p.inc").string();
    const std::string n_path = (folder / "tx_n.inc").string();

    TxSpec spec;
    spec.start = 1e-9;
    jelvar::write_tx_pwl({3, -1}, spec, p_path, n_path);

    auto read = [](const std::string& path) {
        std::ifstream in(path);
        std::stringstream text;
        text << in.rdbuf();
        return text.str();
    };
    const std::string p = read(p_path);
    const std::string n = read(n_path);
    EXPECT_NE(p.find("vtxp txp 0 PWL(\n"), std::string::npos) << p;
    EXPECT_NE(n.find("vtxn txn 0 PWL(\n"), std::string::npos) << n;
    EXPECT_NE(p.find("+ 1000.0000p 0.000000\n+ 1018.7500p 0.400000\n"), std::string::npos) << p;
    EXPECT_NE(n.find("+ 1000.0000p 0.000000\n+ 1018.7500p -0.400000\n"), std::string::npos) << n;
    EXPECT_NE(p.find("+ 1081.2500p -0.133333\n"), std::string::npos) << p;
    EXPECT_NE(n.find("+ 1081.2500p 0.133333\n"), std::string::npos) << n;

    EXPECT_THROW(jelvar::write_tx_pwl({3}, spec, (folder / "missing" / "p.inc").string(), n_path), std::runtime_error);
    if (!HasFailure()) std::filesystem::remove_all(folder);
}
