// Linear link model: static compression, then the response to the slicer inputs
#pragma once

#include <array>
#include <cstddef>
#include <vector>

#include "jelvar/latch_table.hpp"
#include "jelvar/measure.hpp"
#include "jelvar/wave.hpp"

namespace jelvar {

// DC transfer table, input increasing and spanning 0
struct Compression {
    std::vector<double> in_v;
    std::vector<double> out_v;
};

struct LinkTiming {
    double ui_s = 62.5e-12;
    double edge_s = 15e-12;
    int steps_per_ui = 32;
};

// straight line through the origin over +-span_v
Compression linear_compression(double span_v);

// table value with its offset and small-signal slope at 0 taken out
double compress(const Compression& table, double in_v);

// Response to one symbol of unit height (0 to 100 % edges of edge_s),
// periodic over symbols UIs, sampled steps_per_ui times a UI from the
// start of the symbol.
std::vector<double> pulse_response(const FrequencyResponse& response, std::size_t symbols,
                                   const LinkTiming& timing = {});

// Eye against sampling phase for the periodic pattern, one entry per
// 1/steps_per_ui of a UI measured from the start of the sent symbol.
// Level L of the pattern drives compress(L * volts_per_level).
std::vector<Eye> link_eye(const FrequencyResponse& response, const Compression& compression,
                          const std::vector<int>& pattern, double volts_per_level,
                          const LinkTiming& timing = {});

// smallest eye of each phase
std::vector<double> eye_min_mv(const std::vector<Eye>& eyes);

// Input at which the latch reads the wrong side with probability 1e-12, for a signal
// crossing the sampling instant with the given slope (V/s). Throws when even 100 mV is short.
double input_at_1e12(const LatchTable& table, double slope, double slew);

// Input at which the latch reads 1 and 0 equally often, an unresolved decision counting as
// a fair coin, by bisection over +-50 mV. Throws when that range does not hold it.
double latch_trip_v(const LatchTable& table, double slew);

// The same below a negative input: the distance under 0 at which the latch reads 1 with
// probability 1e-12
double input_below_1e12(const LatchTable& table, double slope, double slew);

// Smallest vertical margin at 1e-12 at one phase of eyes that cover one UI. Slicer k of each
// bank decides on eye k % 3 at its own trip point, and the latch sees the input less that
// trip point, as in the link simulator. Each side's margin runs from the trip point to that
// edge of the eye, less the latch's input for 1e-12 on that side, with the slope of the eye's
// edges taken between the neighbouring phases.
double margin_1e12_mv(const std::vector<Eye>& eyes, std::size_t phase, const LatchTable& table,
                      double slew, double ui_s, const std::array<double, 6>& trip_mv);

// Symbol error estimate at one phase: the largest chance over the three eyes that the latch
// reads the wrong side for the pattern at the eye's edge, with the threshold at its centre
double error_estimate(const std::vector<Eye>& eyes, std::size_t phase, const LatchTable& table,
                      double slew, double ui_s);

}  // namespace jelvar
