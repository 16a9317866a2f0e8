#include "jelvar/units.hpp"

#include <gtest/gtest.h>

#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jelvar/bench.hpp"
#include "jelvar/mismatch.hpp"

using namespace jelvar;

namespace {

// a bit of four one-fin units, a second bit of two, and devices that must stay apart
const char* cells = R"(* cells
.subckt bits vbp out1 out2 vdd vss
Nunit1a d1 vbp vdd vdd pmos_rvt l=20n nfin=1 ; units of bit 1
Nunit1b d1 vbp vdd vdd pmos_rvt l=20n nfin=1
Nunit2a d2 vbp vdd vdd pmos_rvt l=20n nfin=1
Nunit1c D1 VBP vdd vdd pmos_rvt nfin=1 l=20n
Nunit2b d2 vbp vdd vdd pmos_rvt l=20n nfin=1
Nunit1d d1 vbp vdd vdd pmos_rvt l=20n
+ nfin=1
Ncasc1 out1 vcas d1 vdd pmos_rvt l=20n nfin=2
Ncasc2 out2 vcas d2 vdd pmos_rvt l=20n nfin=2
Nlvt d1 vbp vdd vdd pmos_lvt l=20n nfin=1
Nlong d1 vbp vdd vdd pmos_rvt l=40n nfin=1
Nsized d1 vbp vdd vdd pmos_rvt l=20n nfin={2*m}
Cw d1 vss 1f
.ends bits

.subckt other a b vdd vss
Nunit1a d1 vbp vdd vdd pmos_rvt l=20n nfin=3
.ends other
)";

Netlist parsed(const std::string& text)
{
    return Netlist::parse(text, "cells");
}

std::string line_of(const Netlist& netlist, const std::string& cell, const std::string& device)
{
    for (const auto& line : netlist.subckts.at(cell).lines)
        if (line.rfind(device + " ", 0) == 0)
            return line;
    return "";
}

}  // namespace

TEST(Units, FoldsParallelUnitsIntoTheFirst)
{
    const MergedNetlist merged = merge_parallel_units(cells);
    EXPECT_EQ(merged.folded, 4);
    const Netlist netlist = parsed(merged.text);
    EXPECT_EQ(line_of(netlist, "bits", "Nunit1a"), "Nunit1a d1 vbp vdd vdd pmos_rvt l=20n nfin=4");
    EXPECT_EQ(line_of(netlist, "bits", "Nunit2a"), "Nunit2a d2 vbp vdd vdd pmos_rvt l=20n nfin=2");
    for (const char* gone : {"Nunit1b", "Nunit1c", "Nunit1d", "Nunit2b"})
        EXPECT_EQ(line_of(netlist, "bits", gone), "") << gone;
}

TEST(Units, LeavesDifferentDevicesAlone)
{
    const Netlist netlist = parsed(merge_parallel_units(cells).text);
    EXPECT_EQ(netlist.subckts.at("bits").lines.size(), 8u);
    for (const char* kept : {"Ncasc1", "Ncasc2", "Nlvt", "Nlong", "Nsized", "Cw"})
        EXPECT_NE(line_of(netlist, "bits", kept), "") << kept;
    EXPECT_EQ(line_of(netlist, "bits", "Nsized"), "Nsized d1 vbp vdd vdd pmos_rvt l=20n nfin={2*m}");
}

TEST(Units, KeepsEachSubcircuitApart)
{
    const Netlist netlist = parsed(merge_parallel_units(cells).text);
    EXPECT_EQ(line_of(netlist, "other", "Nunit1a"), "Nunit1a d1 vbp vdd vdd pmos_rvt l=20n nfin=3");
}

TEST(Units, FoldsNothingTwice)
{
    const std::string once = merge_parallel_units(cells).text;
    const MergedNetlist twice = merge_parallel_units(once);
    EXPECT_EQ(twice.folded, 0);
    EXPECT_EQ(twice.text, once);
}

TEST(Units, RefusesADrawnThreshold)
{
    const std::string drawn = ".subckt a d g vdd\nNa d g vdd vdd pmos_rvt l=20n nfin=1 delvtrand=0.01\n"
                              "Nb d g vdd vdd pmos_rvt l=20n nfin=1\n.ends a\n";
    EXPECT_THROW(merge_parallel_units(drawn), std::runtime_error);
}

TEST(Units, ContinuesPastACommentAsNgspiceDoes)
{
    const std::string text = ".subckt a d g vdd\nNa d g vdd vdd pmos_rvt l=20n\n* four fins\n\n+ nfin=4\n"
                             "Nb d g vdd vdd pmos_rvt l=20n nfin=2\n.ends a\n";
    const MergedNetlist merged = merge_parallel_units(text);
    EXPECT_EQ(merged.folded, 1);
    EXPECT_EQ(line_of(parsed(merged.text), "a", "Na"), "Na d g vdd vdd pmos_rvt l=20n nfin=6");
}

TEST(Units, FoldsTheProjectCellsWithoutChangingTheirFins)
{
    std::string text;
    for (const char* cell : {"rx_term", "rx_ctle", "rx_idac", "rx_slicer", "rx_cml2cmos", "rx_demux", "rx_clkbuf"})
        text += read_file(std::string("spice/") + cell + ".sp") + "\n";
    const Netlist plain = Netlist::parse(text, "cells");
    const Netlist merged = Netlist::parse(merge_parallel_units(text).text, "cells");
    // fins a terminal set, with a fin count given by a parameter expression kept as written
    const auto fins = [](const Netlist& netlist, const std::string& cell) {
        std::map<std::string, long> total;
        std::map<std::string, int> expressions;
        for (const auto& line : netlist.subckts.at(cell).lines) {
            std::istringstream in(line);
            std::vector<std::string> parts;
            for (std::string word; in >> word;)
                parts.push_back(word);
            if (parts.size() < 6 || (parts[0][0] != 'N' && parts[0][0] != 'n'))
                continue;
            for (const auto& word : parts)
                if (word.rfind("nfin=", 0) == 0) {
                    const std::string terminals = parts[1] + " " + parts[2] + " " + parts[3] + " " + parts[5];
                    if (word.size() > 5 && word[5] == '{')
                        ++expressions[terminals + " " + word];
                    else
                        total[terminals] += std::stol(word.substr(5));
                }
        }
        for (const auto& [expression, count] : expressions)
            total[expression] += count;
        return total;
    };
    for (const auto& [cell, subckt] : plain.subckts)
        EXPECT_EQ(fins(plain, cell), fins(merged, cell)) << cell;
    EXPECT_LT(merged.subckts.at("rx_idac_dac").lines.size(), plain.subckts.at("rx_idac_dac").lines.size());
}
