#include "jelvar/channel.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

using jelvar::Channel;
using jelvar::ChannelPlan;
using jelvar::fit_channel;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

// a ladder too small to matter, leaving only r_high and the delay line
Channel bare(double r_high, double bulk_delay) {
    Channel channel;
    channel.sections = 1;
    channel.l = 50.0 * 1e-16;
    channel.c = 1e-16 / 50.0;
    channel.r_high = r_high;
    channel.bulk_delay = bulk_delay;
    return channel;
}

std::string read_file(const std::filesystem::path& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// one folder per process, so runs from several build folders do not collide
std::filesystem::path scratch(const std::string& name) {
    const std::filesystem::path folder =
        std::filesystem::path("build") / "test_tmp" / "channel" / (name + "_" + std::to_string(getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace

TEST(ChannelFit, SixDbAtEightGigahertz) {
    const Channel channel = fit_channel();
    EXPECT_NEAR(jelvar::loss_db(channel, 8e9), 6.0, 0.1);
}

TEST(ChannelFit, FollowsTargetAndRises) {
    const ChannelPlan plan;
    const Channel channel = fit_channel(plan);
    for (double f : {1e9, 2e9, 4e9, 16e9})
        EXPECT_NEAR(jelvar::loss_db(channel, f), jelvar::target_loss_db(plan, f), 0.15) << f * 1e-9 << " GHz";

    double previous = 0.0;
    for (int i = 1; i <= 320; ++i) {
        const double loss = jelvar::loss_db(channel, i * 0.1e9);
        ASSERT_GT(loss, previous) << i * 0.1 << " GHz";
        previous = loss;
    }
}

TEST(ChannelFit, ReturnLossToEightGigahertz) {
    const Channel channel = fit_channel();
    for (int i = 0; i <= 800; ++i) ASSERT_GT(jelvar::return_loss_db(channel, i * 10e6), 15.0) << i * 10 << " MHz";
}

TEST(ChannelSParameters, WorstReturnLoss) {
    // the fitted channel dips near 1 GHz, inside the scan
    const Channel channel = fit_channel();
    const jelvar::ReturnLoss dip = jelvar::worst_return_loss(channel, 8e9, 10e6);
    EXPECT_NEAR(dip.frequency, 0.94e9, 0.05e9);
    for (int i = 0; i <= 800; ++i) ASSERT_GE(jelvar::return_loss_db(channel, i * 10e6), dip.db);

    // a bare 1 nH in series gets worse with frequency, so the last point is the worst
    Channel inductor = bare(1e-9, 0.0);
    inductor.l = 1e-9;
    const jelvar::ReturnLoss top = jelvar::worst_return_loss(inductor, 8e9, 10e6);
    EXPECT_DOUBLE_EQ(top.frequency, 8e9);
    EXPECT_NEAR(top.db, jelvar::return_loss_db(inductor, 8e9), 1e-12);

    // a bare 100 ohm in series is worst from DC: |S11| = 0.5 is 6.02 dB
    const jelvar::ReturnLoss flat = jelvar::worst_return_loss(bare(100.0, 0.0), 8e9, 10e6);
    EXPECT_NEAR(flat.db, 6.0206, 1e-3);

    EXPECT_THROW(jelvar::worst_return_loss(channel, 8e9, 0.0), std::runtime_error);
}

TEST(ChannelFit, BadPlanThrows) {
    ChannelPlan none;
    none.sections = 0;
    EXPECT_THROW(fit_channel(none), std::runtime_error);

    ChannelPlan upside = ChannelPlan();
    upside.fit_low = 16e9;
    EXPECT_THROW(fit_channel(upside), std::runtime_error);

    ChannelPlan lossless = ChannelPlan();
    lossless.dielectric_db = 0.0;
    EXPECT_THROW(fit_channel(lossless), std::runtime_error);
}

TEST(ChannelSParameters, SeriesResistorAndDelay) {
    // 100 ohm between 50 ohm ports: S21 = 0.5, S11 = 0.5
    const Channel resistor = bare(100.0, 0.0);
    EXPECT_NEAR(std::abs(jelvar::s21(resistor, 1e6)), 0.5, 1e-4);
    EXPECT_NEAR(std::abs(jelvar::s11(resistor, 1e6)), 0.5, 1e-4);
    EXPECT_NEAR(jelvar::loss_db(resistor, 1e6), 6.0206, 1e-3);

    // matched delay line lags by w td
    const Channel line = bare(1e-9, 100 * ps);
    const std::complex<double> s = jelvar::s21(line, 1e9);
    EXPECT_NEAR(std::abs(s), 1.0, 1e-4);
    EXPECT_NEAR(std::arg(s), -2.0 * pi * 1e9 * 100 * ps, 1e-3);
    EXPECT_NEAR(std::arg(jelvar::s21(line, 2e9)), -2.0 * pi * 0.2, 1e-3);
}

TEST(ChannelSParameters, DirectCurrent) {
    const Channel channel = fit_channel();
    const double r = jelvar::dc_resistance(channel);
    EXPECT_GT(r, 1.0);
    EXPECT_LT(r, 10.0);
    EXPECT_NEAR(std::abs(jelvar::s21(channel, 0.0)), 100.0 / (100.0 + r), 1e-9);
}

TEST(ChannelOutput, HalvesAndDelays) {
    const double dt = 1 * ps;
    std::vector<double> source(400, 0.0);
    for (int i = 50; i < 80; ++i) source[i] = 1.0;

    // matched delay line: half the source, 100 samples later
    const std::vector<double> delayed = jelvar::channel_output(bare(1e-9, 100 * ps), source, dt);
    ASSERT_EQ(delayed.size(), source.size());
    EXPECT_NEAR(delayed[140], 0.0, 0.02);
    EXPECT_NEAR(delayed[165], 0.5, 0.02);
    EXPECT_NEAR(delayed[195], 0.0, 0.02);
    EXPECT_NEAR(delayed[65], 0.0, 0.02);

    // 100 ohm in series: a quarter
    const std::vector<double> divided = jelvar::channel_output(bare(100.0, 0.0), source, dt);
    EXPECT_NEAR(divided[65], 0.25, 0.01);
    EXPECT_NEAR(divided[95], 0.0, 0.01);
}

TEST(ChannelOutput, BadInputThrows) {
    const Channel channel = fit_channel();
    EXPECT_THROW(jelvar::channel_output(channel, {}, 1 * ps), std::runtime_error);
    EXPECT_THROW(jelvar::channel_output(channel, {1.0}, 0.0), std::runtime_error);
    EXPECT_THROW(jelvar::channel_pulse(channel, 10 * ps, 15 * ps, 1 * ps, 100), std::runtime_error);
    EXPECT_THROW(jelvar::channel_pulse(channel, 62.5 * ps, 15 * ps, 1 * ps, 0), std::runtime_error);

    Channel broken = channel;
    broken.skin_l.pop_back();
    EXPECT_THROW(jelvar::s21(broken, 1e9), std::runtime_error);
}

TEST(ChannelNetlist, CommittedCopyIsCurrent) {
    const std::filesystem::path folder = scratch("netlist");
    jelvar::write_channel_netlist(fit_channel(), (folder / "channel.sp").string(),
                                  "channel_gen (model/app/channel_gen.cpp)");
    const std::string committed = read_file("bench/channel.sp");
    ASSERT_FALSE(committed.empty()) << "bench/channel.sp is missing";
    EXPECT_EQ(read_file(folder / "channel.sp"), committed) << "rerun channel_gen";
    if (!HasFailure()) std::filesystem::remove_all(folder);
}

// The subcircuit in ngspice against the model: loss from .ac, and the pulse
// of tests/cases/channel/pulse.sp against the FFT of S21. The deck has no
// transistors, so it runs without the PDK.
TEST(ChannelNetlist, NgspiceMatchesModel) {
    const std::filesystem::path folder = scratch("ngspice");
    const Channel channel = fit_channel();
    jelvar::write_channel_netlist(channel, (folder / "channel.sp").string(), "channel_test");

    std::filesystem::copy_file("tests/cases/channel/pulse.sp", folder / "pulse.sp");

    const std::string command = "cd '" + folder.string() + "' && ngspice -b pulse.sp > run.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << "ngspice failed or is missing, see " << (folder / "run.log");

    // loss at 2, 4, 6 and 8 GHz
    std::ifstream loss_file(folder / "loss.txt");
    ASSERT_TRUE(loss_file) << "ngspice wrote no loss.txt";
    int rows = 0;
    for (double f, loss; loss_file >> f >> loss; ++rows)
        EXPECT_NEAR(loss, jelvar::loss_db(channel, f), 0.01) << f * 1e-9 << " GHz";
    EXPECT_EQ(rows, 4);

    std::ifstream pulse_file(folder / "pulse.txt");
    ASSERT_TRUE(pulse_file) << "ngspice wrote no pulse.txt";
    std::vector<double> spice;
    for (double t, v; pulse_file >> t >> v;) spice.push_back(v);
    ASSERT_EQ(spice.size(), 6001u);

    // the deck's pulse starts 100 ps (200 samples) in
    const double dt = 0.5 * ps;
    const std::vector<double> model = jelvar::channel_pulse(channel, 62.5 * ps, 15 * ps, dt, spice.size() - 200);
    double peak = 0.0;
    std::size_t peak_index = 0;
    for (std::size_t i = 0; i < model.size(); ++i) {
        if (model[i] > peak) {
            peak = model[i];
            peak_index = i;
        }
    }

    // Both sides carry 0.5 V, so the differential pulse equals the per-side one.
    // Tolerance is 0.1 % of the peak at every sample.
    double worst = 0.0;
    for (std::size_t i = 0; i < 200; ++i) ASSERT_NEAR(spice[i], 0.0, 1e-6) << "sample " << i;
    for (std::size_t i = 0; i < model.size(); ++i) {
        const double error = std::fabs(spice[i + 200] - model[i]);
        worst = std::max(worst, error);
        ASSERT_LT(error, 0.001 * peak) << "at " << (i + 200) * 0.5 << " ps: ngspice " << spice[i + 200] << ", model "
                                      << model[i];
    }
    std::printf("pulse peak %.2f mV at %.1f ps, worst error %.3f mV\n", peak * 1e3, peak_index * 0.5 + 100.0,
                worst * 1e3);
    if (!HasFailure()) std::filesystem::remove_all(folder);
}
