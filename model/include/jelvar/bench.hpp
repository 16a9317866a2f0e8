// Bench plumbing: the corner from signoff, deck templates, ngspice runs, codes
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace jelvar {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0.0;
    double temp = 0.0;
    double rspread = 1.0;
    double cspread = 1.0;
    double wire = 1.0;
    std::string header;
    std::string netlist;
    std::string dir;
    std::string root;
    std::string osdi;        // the kit's BSIM-CMG model, under $PDK_ROOT
    std::string osdi_load;   // control line that loads it, empty when ngspice's init file does
};

// From the SIGNOFF_* variables and PDK_ROOT; throws when one is missing or not a number,
// or when the kit's OSDI file is not there.
Corner corner_from_env();

// "pre_osdi <osdi>", or empty when the init file in init_dir already loads that file
std::string osdi_load_line(const std::string& osdi, const std::string& init_dir);

// Replaces every @NAME@ by fields[NAME]. Throws on a token left unfilled.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields);

std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);

// every number of a text file, in order; throws on a word that is not one
std::vector<double> read_numbers(const std::string& path);

// ngspice -b on the deck, log beside it. Throws on a non-zero exit, on an
// error line in the log, and on any expected output that is missing or empty,
// because ngspice can abort with exit code 0.
void run_ngspice(const std::string& deck, const std::string& log,
                 const std::vector<std::string>& outputs);

// Voltage sources (through 1 kohm) for the boost bits and the six DAC codes,
// on the lane's port names boost0..2, code{k}b{j}, code{k}s. A code is
// -255..255 (sign and magnitude); a positive one raises the trip point.
std::string code_sources(int boost, const std::array<int, 6>& codes);

// A copy of subcircuit top with the vdd pin of each block instance moved behind a 0 V
// source vm_<cell>, one for each cell, so the bench can read each block's supply current.
// Throws when the subcircuit is missing or an instance has no vdd pin.
struct ProbedNetlist {
    std::string text;
    std::vector<std::string> cells;   // in order of first instance
};
ProbedNetlist probe_supplies(const std::string& netlist, const std::string& top);

// CPU seconds of this process and the simulations it ran
double cpu_seconds();

// "name = value" with enough digits, as signoff reads it
std::string figure(const std::string& name, double value);

}  // namespace jelvar
