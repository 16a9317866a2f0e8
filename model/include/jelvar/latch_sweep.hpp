// Latch characterisation: the ngspice sweep deck, its reader and the branch fits
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "jelvar/latch.hpp"
#include "jelvar/latch_table.hpp"

namespace jelvar {

// The deck walks (vin, vd, vc) along one axis at a time in slow ramps, so every row of the
// transient is a DC point: vin from -vin_max to +vin_max, vd from -vd_max to +vd_max (both at
// the nominal output common mode), then the output common mode from vdd down by drop_max.
// A last, separate circuit takes one latch through a clock edge at edge_vin, from which the
// switch lags are fitted.
struct SweepPlan {
    int levels = 13;               // switch gate levels, k * vdd / (levels - 1)
    double vcm_in = 0.45;          // V, data input common mode
    double vin_max = 0.4;          // V
    double vd_max = 0.5;           // V
    double drop_nominal = 0.2;     // V below vdd, output common mode of the differential ramps
    double drop_max = 0.45;        // V
    int points = 48;               // rows per ramp
    double ramp_time = 1e-6;       // s per ramp, slow enough that C dV/dt stays below 1 nA
    double frequency = 2e9;        // Hz, capacitance read-out
    double edge_slew = 15e-12;     // s, clock edge of the lag read-out, 10-90 %
    double edge_vin = 2e-3;        // V
    double edge_start = 40e-12;    // s, where ckt starts to fall
    double edge_stop = 120e-12;    // s
    double edge_step = 0.1e-12;    // s
};

// port order of the master and slave latch sub-cells
extern const std::vector<std::string> latch_ports;

// The sweep deck. header and netlist are included as given, and the rows go to output. The
// deck loads no OSDI, so its caller loads the corner's once, ahead of it.
// Throws when the netlist's rx_slicer_latch or rx_slicer_slave ports differ from latch_ports.
std::string latch_sweep_deck(const std::string& header, const std::string& netlist, const std::string& output,
                             const SweepPlan& plan = {});

struct SweepBlock {
    std::string kind;                       // tran, diff or common
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
    int line = 0;                           // file line of the header
    std::size_t column(const std::string& name, const std::string& file) const;
};

struct SweepFile {
    std::string name;
    int levels = 0;
    SweepBlock tran, diff, common, edge;
};

SweepFile read_sweep(std::istream& in, const std::string& name);
SweepFile read_sweep(const std::string& path);

struct LatchFit {
    LatchParams params;
    std::vector<double> track_residual;  // rms misfit over the top-level amplitude, per level
    std::vector<double> regen_residual;
    double edge_misfit = 0.0;            // rms of ln(vd model / vd edge read-out), lags fitted
    double edge_misfit_unlagged = 0.0;   // the same without lags
};

// Throws when the sweep is incomplete, its clocks look swapped, a branch fit misses by over
// 5 %, or the edge read-out does not resolve to the sign of its input.
LatchFit fit_latch(const SweepFile& sweep);

// fit, model and tables on the standard axes, in one call
LatchTable build_latch_tables(const SweepFile& sweep, const LatchAssumptions& assumptions = {});

// the file that the deck would write for a latch with these current functions
void write_synthetic_sweep(std::ostream& out, const LatchParams& truth, const SweepPlan& plan = {});

}  // namespace jelvar
