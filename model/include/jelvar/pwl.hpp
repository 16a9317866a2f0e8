#pragma once

#include <string>
#include <vector>

namespace jelvar {

// Transmitter of the lane bench. The p side carries outer * level / 3 volts
// open-circuit and the n side the negative, so +-0.4 V per side gives
// 1.6 Vppd open-circuit and 800 mVppd at a matched 100 ohm load through
// 50 ohm per side. Symbol k starts at start + k * ui; each transition is a
// linear ramp from that instant lasting rise / 0.8 (18.75 ps for 15 ps
// 10-90 %), so its 50 % point is rise / 1.6 after the symbol start.
struct TxSpec {
    double ui = 62.5e-12;
    double rise = 15e-12;
    double outer = 0.4;
    double start = 0.0;
    int repeat = 1;
    std::string node_p = "txp";
    std::string node_n = "txn";
    std::string ref = "0";
};

struct PwlPoint {
    double time;
    double volts;
};

// p-side corner points: 0 V up to start, then repeat copies of the levels,
// holding the last level at start + repeat * size * ui. Throws on an empty
// pattern, a level outside {-3, -1, 1, 3}, a negative start, a ramp that
// does not fit in one UI, or a non-positive ui, rise, outer or repeat.
std::vector<PwlPoint> tx_wave(const std::vector<int>& levels, const TxSpec& spec);

// Linear interpolation of a wave, holding its end values outside it.
double pwl_value(const std::vector<PwlPoint>& wave, double time);

// One ngspice voltage source `name node ref PWL(...)`, for .include.
void write_pwl_source(const std::string& path, const std::string& name, const std::string& node,
                      const std::string& ref, const std::vector<PwlPoint>& wave);

// Both sides: vtxp on node_p, vtxn on node_n, the n side the negative of p.
void write_tx_pwl(const std::vector<int>& levels, const TxSpec& spec, const std::string& p_path,
                  const std::string& n_path);

}  // namespace jelvar
