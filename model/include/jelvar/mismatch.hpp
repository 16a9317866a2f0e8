// Threshold mismatch: per-instance copies of subcircuits with a delvtrand on every transistor
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace jelvar {

// One subcircuit definition, continuation lines joined and comments dropped
struct Subckt {
    std::string name;
    std::vector<std::string> header;  // ports, then any parameters, as written
    std::vector<std::string> lines;   // element lines
};

// The subcircuits of a netlist and the element lines outside them. Names are kept in
// lower case, as ngspice reads them.
struct Netlist {
    std::map<std::string, Subckt> subckts;
    std::vector<std::string> top;
    std::vector<std::string> includes;

    // A deck's first line is its title, and is skipped. Throws on a nested or unclosed
    // .subckt and on a subcircuit defined twice.
    static Netlist parse(const std::string& text, const std::string& source, bool deck = false);
    void merge(const Netlist& other, const std::string& source);
};

// Sign-off draws in full. The mismatch-free runs take off, and the unit tests shared_pairs.
enum class MismatchMode {
    full,          // one draw per transistor
    shared_pairs,  // the two halves of a differential pair share one draw
    off,           // every delvtrand at zero
};

// Top-level instance whose cell gets its own copy, e.g. xsl0 of rx_slicer as rx_slicer_0
struct InstanceCopy {
    std::string instance;
    std::string cell;
    std::string copy;
};

struct DeviceDraw {
    std::string device;  // flattened name, e.g. xsl0.xmaster.ntrackp
    double delvtrand = 0.0;
};

struct Mismatch {
    std::string netlist;             // every copy, ready to .include after the cells
    std::vector<DeviceDraw> draws;   // in netlist order
};

// Copies each requested cell and every subcircuit below it under names of its own (the copy
// of xmaster inside rx_slicer_0 is rx_slicer_0_xmaster), and gives every transistor (an
// element whose name starts with N) a delvtrand. The draws are standard normal from the seed,
// scaled so that their sample sigma over all transistors is exactly sigma_v. In shared_pairs,
// two elements of one subcircuit whose names differ only in a final p and n, of the same model
// or cell, are a pair, and everything below them shares the draws.
Mismatch draw_mismatch(const Netlist& library, const std::vector<InstanceCopy>& copies,
                       std::uint64_t seed, double sigma_v, MismatchMode mode);

// The delvtrand of every transistor that the deck instantiates, read from the deck and the
// files it includes, through every level of subcircuit. Transistors without one are left out.
std::vector<DeviceDraw> read_delvtrand(const std::string& deck_path);

// sample standard deviation, n - 1 in the denominator; throws below two values
double sample_sigma(const std::vector<double>& values);

}  // namespace jelvar
