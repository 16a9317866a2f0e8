// Offset DAC trip points against code, read from the slicers' decisions
#pragma once

#include <array>

#include "jelvar/wave.hpp"

namespace jelvar {

constexpr int dac_full_scale = 255;

// probe codes of the six slicers, in rising order of trip point, full scale at both ends
constexpr std::array<int, 6> dac_probes{-255, -144, -72, 72, 144, 255};

struct Dac {
    std::array<double, 6> trip_mv{};  // trip point of each probe code, differential input

    // Throws unless the trip points are finite and rise with the code.
    void check() const;

    // smaller of the two full-scale trip points; throws unless they lie either side of 0
    double full_scale_mv() const;

    // largest mean step per code between neighbouring probes
    double step_max_mv() const;
};

// Code whose trip point is nearest the target, on the straight lines through the
// probes (extended beyond the ends), clamped to full scale.
int dac_code(const Dac& dac, double target_mv);

// Trip point of one slicer on an input ramp, in the units of input: the midpoint of the
// input at the last decision of the ramp's starting side (low on a rising ramp, high on a
// falling one) and at the first decision of the other side after it. A decision is the sign
// of output hold_s after each rising crossing of clock through threshold, for edges in
// [start, stop - hold_s]. Throws when the decision never changes that way.
double trip_point(const Wave& input, const Wave& clock, const Wave& output, double threshold,
                  double start, double stop, double hold_s);

}  // namespace jelvar
