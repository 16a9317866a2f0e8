#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "jelvar/latch.hpp"
#include "jelvar/latch_sweep.hpp"

using namespace jelvar;

namespace {

const char* const case_file = "tests/cases/latch/synthetic_sweep.txt";

std::string write_netlist(const std::string& name, const std::string& ports)
{
    const std::filesystem::path path = std::filesystem::temp_directory_path() / name;
    std::ofstream out(path);
    out << "* test netlist\n.subckt rx_slicer_latch " << ports << "\nR1 outp vdd 1k\n.ends rx_slicer_latch\n"
        << ".subckt rx_slicer_slave inp inn ckt ckr outp outn tail bias vdd vss\n+ params: w=1\nR1 outp vdd 1k\n.ends\n"
        << ".subckt rx_slicer inp inn ckt ckr ioffp ioffn ibias outp outn vdd vss\n"
        << "xbias ibias vss rx_slicer_bias\n"
        << "xmaster inp inn ckt ckr mp mn mtail ibias vdd vss rx_slicer_latch\n"
        << "xslave mp mn ckr ckt outp outn stail ibias vdd vss rx_slicer_slave\n"
        << "Ndiode ioffp ioffp vss vss nmos_lvt l=20n nfin=8\n"
        << "Noffsetp mp ioffp mtail vss nmos_lvt l=20n nfin=62 ; offset output\n"
        << "Cwmp mp vss {0.15f*wire*cspread}\n.ends rx_slicer\n";
    return path.string();
}

}  // namespace

TEST(LatchFit, ReproducesTheSyntheticSweep)
{
    const LatchFit fit = fit_latch(read_sweep(case_file));
    const LatchParams truth = synthetic_latch(0.7, 5);
    const LatchParams& p = fit.params;
    EXPECT_NEAR(p.r, truth.r, 1e-4 * truth.r);
    EXPECT_NEAR(p.vdd, truth.vdd, 1e-9);
    EXPECT_NEAR(p.vc_nominal, truth.vc_nominal, 1e-9);
    ASSERT_EQ(p.track.levels.size(), 5u);
    for (std::size_t k = 0; k < 5; ++k) {
        EXPECT_NEAR(p.track.levels[k].cd, truth.track.levels[k].cd, 1e-3 * truth.track.levels[k].cd);
        EXPECT_NEAR(p.regen.levels[k].cc, truth.regen.levels[k].cc, 1e-3 * truth.regen.levels[k].cc);
        EXPECT_LT(fit.track_residual[k], 1e-3);
        EXPECT_LT(fit.regen_residual[k], 1e-3);
    }

    // branch currents between the sweep points, and between gate levels
    const LatchModel fitted(p), reference(truth);
    const double top = truth.track.levels.back().amplitude;
    for (double gate : {0.175, 0.3, 0.525, 0.7})
        for (double vin : {-0.3, -0.05, -0.004, 0.0, 0.013, 0.2})
            for (double vd : {-0.3, 0.0, 0.11})
                for (double vc : {0.3, 0.5, 0.62}) {
                    double fd, fs, td, ts;
                    fitted.track(gate, vin, vd, vc, fd, fs);
                    reference.track(gate, vin, vd, vc, td, ts);
                    EXPECT_NEAR(fd, td, 0.005 * top) << "track gate " << gate << " vin " << vin << " vd " << vd;
                    EXPECT_NEAR(fs, ts, 0.005 * top);
                    fitted.regen(gate, vd, vc, fd, fs);
                    reference.regen(gate, vd, vc, td, ts);
                    EXPECT_NEAR(fd, td, 0.005 * top) << "regen gate " << gate << " vd " << vd << " vc " << vc;
                    EXPECT_NEAR(fs, ts, 0.005 * top);
                }
    EXPECT_NEAR(fitted.held_swing(), reference.held_swing(), 0.005 * reference.held_swing());

    // switch lags from the edge read-out, 2 ps and 3 ps in the synthetic latch
    EXPECT_NEAR(p.lag_track, truth.lag_track, 0.1e-12);
    EXPECT_NEAR(p.lag_regen, truth.lag_regen, 0.1e-12);
    EXPECT_LT(fit.edge_misfit, 0.01);
    EXPECT_GT(fit.edge_misfit_unlagged, 10.0 * fit.edge_misfit);
}

TEST(LatchFit, MissingSweepFileFails)
{
    EXPECT_THROW(read_sweep("tests/cases/latch/no_such_sweep.txt"), std::runtime_error);
}

TEST(LatchSweep, DeckRunsSingleThreadedAndWritesEveryBlock)
{
    const std::string netlist = write_netlist("latch_sweep_good.sp", "inp inn ckt ckr outp outn tail bias vdd vss");
    const std::string deck = latch_sweep_deck("corner.sp", netlist, "sweep.txt");
    const std::size_t control = deck.find(".control\n");
    ASSERT_NE(control, std::string::npos);
    EXPECT_EQ(deck.find("set num_threads=1\n", control), control + 9);

    // the OSDI comes from the caller, once, so the deck names neither a model file nor a kit folder
    EXPECT_EQ(deck.find("osdi"), std::string::npos);
    EXPECT_EQ(deck.find("asap7"), std::string::npos);
    EXPECT_EQ(deck.find(".include corner.sp\n"), deck.find('\n') + 1);
    EXPECT_NE(deck.find(".include " + netlist + "\n"), std::string::npos);
    for (const char* text : {"echo block tran >> sweep.txt", "echo block diff >> sweep.txt",
                             "echo block common >> sweep.txt", "echo block edge >> sweep.txt",
                             "alter @vfn[acphase] = 180", "xmt12 inp inn ckt12 0 ", "xmr12 inp inn 0 ckr12 ", "t12tail bias vdd 0 rx_slicer_latch\n",
                             "xbias bias 0 rx_slicer_bias\n", "circbyline xm inp inn ckt ckr ep en etail bias vdd 0 ",
                             "rx_slicer_slave", "circbyline rckr ckrdrive ckr 50\n", "circbyline .end\n",
                             "Nt3_offsetp t3p 0 t3tail 0 nmos_lvt l=20n nfin=62\n", "Ct3_wmp t3p 0 {0.15f*wire*cspread}\n",
                             "circbyline Ne_offsetp ep 0 etail 0 nmos_lvt"})
        EXPECT_NE(deck.find(text), std::string::npos) << text;
    std::remove(netlist.c_str());
}

TEST(LatchSweep, DeckRefusesSwappedClockPorts)
{
    const std::string swapped = write_netlist("latch_sweep_swapped.sp", "inp inn ckr ckt outp outn tail bias vdd vss");
    EXPECT_THROW(latch_sweep_deck("corner.sp", swapped, "sweep.txt"), std::runtime_error);
    std::remove(swapped.c_str());
    EXPECT_THROW(latch_sweep_deck("corner.sp", "tests/cases/latch/no_such_netlist.sp", "sweep.txt"), std::runtime_error);
}
