#include "jelvar/mismatch.hpp"
#include "jelvar/offset.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>

using namespace jelvar;

namespace {

// a latch with its pairs, an inverter pair and a bias device, two levels deep
const char* cells = R"(* cells
.subckt inv a y vdd vss nf=1 pf=1
Np y a vdd vdd pmos_lvt l=20n nfin={pf}
Nn y a vss vss nmos_lvt l=20n nfin={nf}
.ends inv

.subckt latch inp inn outp outn tail vdd vss
Rloadp outp vdd 1k ; loads
Rloadn outn vdd 1k
Ntrackp outn inp tail vss nmos_slvt l=20n
+ nfin=32
Ntrackn outp inn tail vss nmos_slvt l=20n nfin=32
Nswitch tail vdd vss vss nmos_lvt l=20n nfin=60
Xbufp outp bp vdd vss inv nf=2 pf=2
Xbufn outn bn vdd vss inv nf=2 pf=2
.ends latch

.subckt top inp inn outp outn vdd vss
Xmaster inp inn mp mn tail vdd vss latch
Xslave mp mn outp outn tail2 vdd vss latch
Nbias tail2 vdd vss vss nmos_lvt l=20n nfin=4
.ends top
)";

Netlist library()
{
    return Netlist::parse(cells, "cells");
}

std::vector<InstanceCopy> two_copies()
{
    return {{"xa", "top", "top_0"}, {"xb", "top", "top_1"}};
}

std::map<std::string, double> by_device(const std::vector<DeviceDraw>& draws)
{
    std::map<std::string, double> out;
    for (const auto& draw : draws)
        out[draw.device] = draw.delvtrand;
    return out;
}

std::vector<double> values(const std::vector<DeviceDraw>& draws)
{
    std::vector<double> out;
    for (const auto& draw : draws)
        out.push_back(draw.delvtrand);
    return out;
}

std::string temp_path(const std::string& name)
{
    return testing::TempDir() + "/mismatch_" + name;
}

void write(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

}  // namespace

TEST(Mismatch, EveryTransistorOfEveryCopyGetsOneDraw)
{
    const Mismatch mismatch = draw_mismatch(library(), two_copies(), 7, 12e-3, MismatchMode::full);
    // per copy: two latches of 3 transistors and 2 inverters each, and the bias device
    EXPECT_EQ(mismatch.draws.size(), 2u * (2 * (3 + 4) + 1));
    const auto draws = by_device(mismatch.draws);
    EXPECT_EQ(draws.size(), mismatch.draws.size());
    EXPECT_TRUE(draws.count("xa.xmaster.ntrackp"));
    EXPECT_TRUE(draws.count("xb.xslave.xbufn.np"));
    EXPECT_NE(mismatch.netlist.find(".subckt top_1_xmaster_xbufp "), std::string::npos);
}

TEST(Mismatch, DrawsAreScaledToExactlyTheSigma)
{
    for (std::uint64_t seed : {1u, 2u, 3u}) {
        const Mismatch mismatch = draw_mismatch(library(), two_copies(), seed, 12e-3, MismatchMode::full);
        const double sigma = sample_sigma(values(mismatch.draws));
        EXPECT_GE(sigma, 12e-3);
        EXPECT_NEAR(sigma, 12e-3, 1e-13);
    }
}

TEST(Mismatch, AnAddedTransistorLeavesTheOtherDraws)
{
    // the latch with one more device, a keeper on its tail
    std::string more = cells;
    const std::string at = "Nswitch tail vdd vss vss nmos_lvt l=20n nfin=60\n";
    more.replace(more.find(at), at.size(), at + "Nkeep tail vdd vss vss nmos_lvt l=20n nfin=4\n");
    const auto before = by_device(draw_mismatch(library(), two_copies(), 5, 12e-3, MismatchMode::full).draws);
    const auto after = by_device(
        draw_mismatch(Netlist::parse(more, "more"), two_copies(), 5, 12e-3, MismatchMode::full).draws);
    ASSERT_EQ(after.size(), before.size() + 4);
    // the same standard-normal draw for every device that both have, up to the common scale
    const double ratio = after.at("xa.xmaster.ntrackp") / before.at("xa.xmaster.ntrackp");
    for (const auto& [device, value] : before)
        EXPECT_NEAR(after.at(device), ratio * value, 1e-12) << device;
}

TEST(Mismatch, SeedsGiveOtherDrawsAndOneSeedTheSame)
{
    const auto first = draw_mismatch(library(), two_copies(), 1, 12e-3, MismatchMode::full);
    const auto again = draw_mismatch(library(), two_copies(), 1, 12e-3, MismatchMode::full);
    const auto other = draw_mismatch(library(), two_copies(), 2, 12e-3, MismatchMode::full);
    EXPECT_EQ(first.netlist, again.netlist);
    EXPECT_NE(first.draws[0].delvtrand, other.draws[0].delvtrand);
}

TEST(Mismatch, SharedPairsMatchAndNothingElseDoes)
{
    const auto shared = by_device(
        draw_mismatch(library(), two_copies(), 5, 12e-3, MismatchMode::shared_pairs).draws);
    EXPECT_EQ(shared.at("xa.xmaster.ntrackp"), shared.at("xa.xmaster.ntrackn"));
    EXPECT_EQ(shared.at("xb.xslave.ntrackp"), shared.at("xb.xslave.ntrackn"));
    // the pair of inverters shares, device for device, but an inverter's own two do not
    EXPECT_EQ(shared.at("xa.xmaster.xbufp.nn"), shared.at("xa.xmaster.xbufn.nn"));
    EXPECT_NE(shared.at("xa.xmaster.xbufp.nn"), shared.at("xa.xmaster.xbufp.np"));
    // other copies and other latches draw their own
    EXPECT_NE(shared.at("xa.xmaster.ntrackp"), shared.at("xb.xmaster.ntrackp"));
    EXPECT_NE(shared.at("xa.xmaster.ntrackp"), shared.at("xa.xslave.ntrackp"));

    const auto full =
        by_device(draw_mismatch(library(), two_copies(), 5, 12e-3, MismatchMode::full).draws);
    EXPECT_GT(std::abs(full.at("xa.xmaster.ntrackp") - full.at("xa.xmaster.ntrackn")), 1e-6);
}

TEST(Mismatch, OffWritesZeros)
{
    const auto off = draw_mismatch(library(), two_copies(), 5, 12e-3, MismatchMode::off);
    for (const auto& draw : off.draws)
        EXPECT_EQ(draw.delvtrand, 0.0);
}

TEST(Mismatch, ReadBackFollowsTheDeckThroughItsIncludes)
{
    const Mismatch mismatch = draw_mismatch(library(), two_copies(), 9, 12e-3, MismatchMode::full);
    const std::string cells_file = temp_path("cells.sp"), copies_file = temp_path("copies.sp");
    write(cells_file, cells);
    write(copies_file, mismatch.netlist);

    // only xa is a copy here; xc is the cell as drawn and xb is not instantiated at all
    const std::string deck = temp_path("deck.sp");
    write(deck, "* title\n.include " + cells_file + "\n.include " + copies_file +
                    "\nxa a b c d vdd 0 top_0\nxc a b e f vdd 0 top\nvsup vdd 0 0.7\n"
                    ".control\nxignored 1 2 top_1\n.endc\n.end\n");
    const auto read = read_delvtrand(deck);
    ASSERT_EQ(read.size(), mismatch.draws.size() / 2);
    const auto drawn = by_device(mismatch.draws);
    for (const auto& draw : read)
        EXPECT_NEAR(draw.delvtrand, drawn.at(draw.device), 1e-14) << draw.device;

    write(deck, "* title\n.include " + cells_file + "\n.include " + copies_file +
                    "\nxa a b c d vdd 0 top_0\nxb a b c d vdd 0 top_1\n.end\n");
    EXPECT_NEAR(sample_sigma(values(read_delvtrand(deck))), 12e-3, 1e-12);
}

TEST(Mismatch, GarbledInputsFail)
{
    EXPECT_THROW(sample_sigma({1.0}), std::runtime_error);
    EXPECT_THROW(Netlist::parse(".subckt a x\nR1 x 0 1\n", "open"), std::runtime_error);
    EXPECT_THROW(Netlist::parse(".subckt a x\n.subckt b y\n.ends\n.ends\n", "nested"),
                 std::runtime_error);
    EXPECT_THROW(draw_mismatch(library(), {{"xa", "missing", "missing_0"}}, 1, 12e-3,
                               MismatchMode::full),
                 std::runtime_error);
    EXPECT_THROW(draw_mismatch(library(), {{"xa", "top", "latch"}}, 1, 12e-3, MismatchMode::full),
                 std::runtime_error);

    const Netlist drawn = Netlist::parse(
        ".subckt d a\nN1 a a 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends d\n", "drawn");
    EXPECT_THROW(draw_mismatch(drawn, {{"x1", "d", "d_0"}}, 1, 12e-3, MismatchMode::full),
                 std::runtime_error);

    const std::string deck = temp_path("garbled.sp");
    write(deck, "* title\n.subckt d a\nN1 a a 0 0 nmos_lvt nfin=1 delvtrand=0.01x\n.ends d\nx1 a d\n");
    EXPECT_THROW(read_delvtrand(deck), std::runtime_error);
    write(deck, "* title\n.include " + temp_path("absent.sp") + "\nx1 a d\n");
    EXPECT_THROW(read_delvtrand(deck), std::runtime_error);
    EXPECT_THROW(read_delvtrand(temp_path("no_deck.sp")), std::runtime_error);
}

namespace {

// Thirty copies of the top cell, as the offset bench's five seeds of six slicers. Each copy's
// raw offset stands in as the difference of its master's input pair, the first-order part
// of a slicer's trip point.
std::vector<double> pair_offsets_mv(MismatchMode mode)
{
    std::vector<InstanceCopy> copies;
    for (int k = 0; k < 30; ++k)
        copies.push_back({"x" + std::to_string(k), "top", "top_" + std::to_string(k)});
    const auto draws = by_device(draw_mismatch(library(), copies, 3, 12e-3, mode).draws);
    std::vector<double> offsets;
    for (int k = 0; k < 30; ++k) {
        const std::string master = "x" + std::to_string(k) + ".xmaster.";
        offsets.push_back(1e3 * (draws.at(master + "ntrackp") - draws.at(master + "ntrackn")));
    }
    return offsets;
}

}  // namespace

TEST(RawSpread, FullDrawsSpreadThePairs)
{
    // sqrt(2) times 12 mV, within the spread of a 30-sample sigma
    const double sigma = checked_raw_sigma_mv(pair_offsets_mv(MismatchMode::full), 12.0);
    EXPECT_GT(sigma, 13.0);
    EXPECT_LT(sigma, 22.0);
}

TEST(RawSpread, MismatchOffFailsTheCheck)
{
    const auto offsets = pair_offsets_mv(MismatchMode::off);
    EXPECT_NEAR(sample_sigma(offsets), 0.0, 1e-12);
    EXPECT_THROW(checked_raw_sigma_mv(offsets, 12.0), std::runtime_error);
}

TEST(RawSpread, SharedPairsFailTheCheck)
{
    // every device still draws 12 mV, but the two halves of each pair draw alike
    const auto offsets = pair_offsets_mv(MismatchMode::shared_pairs);
    EXPECT_NEAR(sample_sigma(offsets), 0.0, 1e-12);
    EXPECT_THROW(checked_raw_sigma_mv(offsets, 12.0), std::runtime_error);
}

TEST(RawSpread, TheFloorIsTheDeviceSigma)
{
    // sample sigma of -1, 0, 1 times s is s
    EXPECT_NEAR(checked_raw_sigma_mv({-12.5, 0.0, 12.5}, 12.0), 12.5, 1e-12);
    EXPECT_THROW(checked_raw_sigma_mv({-11.5, 0.0, 11.5}, 12.0), std::runtime_error);
    EXPECT_THROW(checked_raw_sigma_mv({30.0}, 12.0), std::runtime_error);
    EXPECT_THROW(checked_raw_sigma_mv({}, 12.0), std::runtime_error);
    EXPECT_THROW(checked_raw_sigma_mv({-20.0, std::nan(""), 20.0}, 12.0), std::runtime_error);
}
