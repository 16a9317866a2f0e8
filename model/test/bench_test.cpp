#include "jelvar/bench.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>

using namespace jelvar;

TEST(Bench, TemplateFillsEveryToken)
{
    EXPECT_EQ(fill_template("a @X@ b @X@ @Y@", {{"X", "1"}, {"Y", "two"}, {"Z", "unused"}}),
              "a 1 b 1 two");
}

TEST(Bench, TemplateWithATokenLeftFails)
{
    EXPECT_THROW(fill_template("a @X@ b @LEFT@", {{"X", "1"}}), std::runtime_error);
}

TEST(Bench, CodeSourcesCarrySignAndMagnitude)
{
    const std::string text = code_sources(5, {-5, 0, 0, 0, 0, 255});
    // boost 5 is bits 0 and 2
    EXPECT_NE(text.find("vboost0 boostsrc0 0 {vdd}"), std::string::npos);
    EXPECT_NE(text.find("vboost1 boostsrc1 0 0\n"), std::string::npos);
    EXPECT_NE(text.find("vboost2 boostsrc2 0 {vdd}"), std::string::npos);
    // -5: magnitude 101 with the sign set
    EXPECT_NE(text.find("vcode0b0 code0b0src 0 {vdd}"), std::string::npos);
    EXPECT_NE(text.find("vcode0b1 code0b1src 0 0\n"), std::string::npos);
    EXPECT_NE(text.find("vcode0b2 code0b2src 0 {vdd}"), std::string::npos);
    EXPECT_NE(text.find("vcode0s code0ssrc 0 {vdd}"), std::string::npos);
    // +255: every bit set, sign clear
    EXPECT_NE(text.find("vcode5b7 code5b7src 0 {vdd}"), std::string::npos);
    EXPECT_NE(text.find("vcode5s code5ssrc 0 0\n"), std::string::npos);
    EXPECT_NE(text.find("rcode5s code5ssrc code5s 1k"), std::string::npos);
}

TEST(Bench, CodesOutOfRangeFail)
{
    EXPECT_THROW(code_sources(8, {}), std::runtime_error);
    EXPECT_THROW(code_sources(-1, {}), std::runtime_error);
    EXPECT_THROW(code_sources(0, {256, 0, 0, 0, 0, 0}), std::runtime_error);
    EXPECT_THROW(code_sources(0, {0, 0, 0, 0, 0, -256}), std::runtime_error);
}

TEST(Bench, NumbersAreReadAndGarbageFails)
{
    const std::string good = "build/bench_test_numbers.txt";
    write_file(good, " 1.0e+00  4.5e-01\n 1.0e+00 -2.5e-01 \n");
    const auto numbers = read_numbers(good);
    ASSERT_EQ(numbers.size(), 4u);
    EXPECT_DOUBLE_EQ(numbers[1], 0.45);
    EXPECT_DOUBLE_EQ(numbers[3], -0.25);

    write_file(good, "1.0 0.45V\n");
    EXPECT_THROW(read_numbers(good), std::runtime_error);
    std::remove(good.c_str());
    EXPECT_THROW(read_numbers(good), std::runtime_error);
}

TEST(Bench, FigureIsPrintedAsSignoffReadsIt)
{
    EXPECT_EQ(figure("eye_min_mv", 76.98471), "eye_min_mv = 76.9847");
    EXPECT_EQ(figure("symbol_errors", 0), "symbol_errors = 0");
    EXPECT_THROW(figure("eye_min_mv", std::nan("")), std::runtime_error);
}

namespace {

void set_corner_env(const char* pdk_root)
{
    for (const auto& [name, value] :
         {std::pair<const char*, const char*>{"SIGNOFF_CORNER", "tt"}, {"SIGNOFF_PROCESS", "tt"},
          {"SIGNOFF_VDD", "0.7"}, {"SIGNOFF_TEMP", "25"}, {"SIGNOFF_RSPREAD", "1.0"},
          {"SIGNOFF_CSPREAD", "1.0"}, {"SIGNOFF_WIRE", "1.0"}, {"SIGNOFF_HEADER", "h.spice"},
          {"SIGNOFF_NETLIST", "n.spice"}, {"SIGNOFF_DIR", "build"}})
        setenv(name, value, 1);
    if (pdk_root)
        setenv("PDK_ROOT", pdk_root, 1);
    else
        unsetenv("PDK_ROOT");
}

}  // namespace

TEST(Bench, KitComesFromPdkRootOnly)
{
    const char* saved = std::getenv("PDK_ROOT");
    const std::string kit = saved ? saved : "";

    set_corner_env(nullptr);
    EXPECT_THROW(corner_from_env(), std::runtime_error);
    set_corner_env("");
    EXPECT_THROW(corner_from_env(), std::runtime_error);
    set_corner_env("/nokit");
    EXPECT_THROW(corner_from_env(), std::runtime_error);

    // a kit folder of our own with the file where the kit keeps it
    const std::string root = "build/bench_test_kit";
    std::filesystem::create_directories(root + "/asap7/models/osdi");
    write_file(root + "/asap7/models/osdi/bsimcmg.osdi", "osdi");
    set_corner_env(root.c_str());
    const Corner corner = corner_from_env();
    EXPECT_EQ(corner.osdi, root + "/asap7/models/osdi/bsimcmg.osdi");
    EXPECT_DOUBLE_EQ(corner.vdd, 0.7);

    setenv("SIGNOFF_VDD", "0.7V", 1);
    EXPECT_THROW(corner_from_env(), std::runtime_error);

    if (saved)
        setenv("PDK_ROOT", kit.c_str(), 1);
    else
        unsetenv("PDK_ROOT");
}

TEST(Bench, OsdiLoadedOnce)
{
    const std::string dir = "build/bench_test_init";
    std::filesystem::create_directories(dir);
    const std::string osdi = "/kit/asap7/models/osdi/bsimcmg.osdi";

    write_file(dir + "/.spiceinit", "set num_threads=1\nosdi '" + osdi + "'\n");
    EXPECT_EQ(osdi_load_line(osdi, dir), "");
    write_file(dir + "/.spiceinit", "osdi " + osdi + "\n");
    EXPECT_EQ(osdi_load_line(osdi, dir), "");

    // another file, or none at all, leaves the deck to load it
    write_file(dir + "/.spiceinit", "osdi /kit/other.osdi\n* osdi " + osdi + "\n");
    EXPECT_EQ(osdi_load_line(osdi, dir), "pre_osdi " + osdi);
    EXPECT_EQ(osdi_load_line(osdi, ""), "pre_osdi " + osdi);
    EXPECT_EQ(osdi_load_line(osdi, dir + "/missing"), "pre_osdi " + osdi);
}

TEST(Bench, SupplyProbesTakeEveryBlockAndLeaveTheRest)
{
    const std::string netlist =
        ".subckt other a vdd vss\nx1 a vdd vss rx_ctle\n.ends other\n"
        ".subckt rx_lane in out vdd vss\n"
        "xctle in mid vdd vss rx_ctle\n"
        "xidac in\n+ io1 io2\n+ vdd vss rx_idac\n"
        "xsl0 mid out vdd vss rx_slicer\n"
        "xsl1 mid out2 vdd vss rx_slicer\n"
        "cdec vdd vss 100p\n"
        ".ends rx_lane\n";
    const ProbedNetlist probed = probe_supplies(netlist, "rx_lane");
    EXPECT_EQ(probed.cells, (std::vector<std::string>{"rx_ctle", "rx_idac", "rx_slicer"}));
    EXPECT_NE(probed.text.find("xctle in mid vdd_rx_ctle vss rx_ctle\n"), std::string::npos);
    EXPECT_NE(probed.text.find("+ vdd_rx_idac vss rx_idac\n"), std::string::npos);
    EXPECT_NE(probed.text.find("xsl1 mid out2 vdd_rx_slicer vss rx_slicer\n"), std::string::npos);
    EXPECT_NE(probed.text.find("cdec vdd vss 100p\n"), std::string::npos);
    EXPECT_NE(probed.text.find("vm_rx_slicer vdd vdd_rx_slicer 0\n.ends rx_lane"), std::string::npos);
    // the other subcircuit keeps its own pins
    EXPECT_NE(probed.text.find("x1 a vdd vss rx_ctle\n"), std::string::npos);
}

TEST(Bench, SupplyProbesFailWithoutTheTopOrAPin)
{
    EXPECT_THROW(probe_supplies(".subckt a x\n.ends a\n", "rx_lane"), std::runtime_error);
    EXPECT_THROW(probe_supplies(".subckt rx_lane x\nxa x vss rx_ctle\n.ends rx_lane\n", "rx_lane"),
                 std::runtime_error);
}
