// Offset bench measurements: trip points from decisions, DAC currents to a trip-point curve
#pragma once

#include <array>
#include <cmath>
#include <cstddef>
#include <utility>
#include <vector>

#include "jelvar/linksim.hpp"

namespace jelvar {

// one decision of a slicer: its differential input at the clock edge and the bit it read
struct TripDecision {
    double input_mv = 0.0;
    bool high = false;
};

// Where decisions put the trip point, or on which side of all of them it lies
struct Bracket {
    double trip_mv = NAN;
    double step_mv = 0.0;  // width of the interval that holds it
    int beyond = 0;        // -1 below every input, +1 above every input
};

// Rising ramp: midway between the last low decision and the first high one after it.
// Throws on fewer than two decisions and on decisions that fall back to low at the top.
Bracket ramp_bracket(const std::vector<TripDecision>& decisions);

// Successive approximation: midway between the last low and the last high decision.
// Throws on no decision.
Bracket approximation_bracket(const std::vector<TripDecision>& decisions);

// Straight lines through points of ascending x, extended beyond both ends
struct Polyline {
    std::vector<double> x;
    std::vector<double> y;

    double at(double value) const;

    // sorted by x; throws on fewer than two points or two at one x
    static Polyline through(std::vector<std::pair<double, double>> points);
};

// Trip point (mV) against offset-current difference (A), from (0, 0) on each side. A slicer's
// code 0 leaves both offset pins floating, so the first code on either side moves the trip
// point by more than its current alone, and the two sides are kept apart.
struct TripCurve {
    Polyline positive;  // difference to trip point, both positive
    Polyline negative;  // -difference to -trip point, both positive

    double at(double difference) const;
};

// One slicer in track at one list of codes
struct SlicerPoint {
    double dac_p = 0.0;     // A into the ioffp pin, the offset diode
    double dac_n = 0.0;
    double offset_p = 0.0;  // A through the offset device on masterp
    double offset_n = 0.0;
    double master_v = 0.0;  // masterp - mastern
    std::array<double, 8> bit_a{};  // A out of each bit source of the slicer's DAC

    double offset_difference() const { return offset_p - offset_n; }
};

// The bit currents of one slicer's DAC on both sides, and its offset mirror on each side from
// the DAC's current to the offset-current difference
struct SlicerDac {
    std::array<std::array<double, 8>, 2> bit_a{};  // [side][bit], side 0 towards ioffp
    std::array<Polyline, 2> mirror;
    double difference_at_zero = 0.0;
    double superposition_pct = 0.0;  // at code 127, the bits' sum against the pin current

    // the sum of the code's bit currents on its side
    double dac_current(int code) const;
    double difference(int code) const;

    // end-point INL of one side in LSB; throws when full scale carries no current
    double inl_lsb(std::size_t side) const;
};

// From one slicer's operating points: code 0 first, then each of codes on the ioffp side, then
// each on the ioffn side. codes must hold 127 and 128, where every bit source is on once.
SlicerDac read_slicer_dac(const std::vector<SlicerPoint>& points, const std::vector<int>& codes);

// Trip point against code, -255 to 255, zero at code 0
DacCurve dac_curve(const SlicerDac& dac, const TripCurve& mapping);

// Sample sigma of the raw trip points. Under a threshold sigma drawn for each device, the two
// devices of an input pair alone spread the trip points by sqrt(2) times that sigma, so a
// spread below the device sigma means the draws did not reach the pairs (all at zero, or
// shared within each pair), and this throws. Throws on fewer than two trip points too.
double checked_raw_sigma_mv(const std::vector<double>& raw_mv, double device_sigma_mv);

}  // namespace jelvar
