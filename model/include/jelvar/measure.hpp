// Eye, eye width, energy and capture timing of a transient run
#pragma once

#include <array>
#include <cstddef>
#include <vector>

#include "jelvar/wave.hpp"

namespace jelvar {

// Index 0 is the pair (-3, -1), 1 is (-1, +1), 2 is (+1, +3).
struct Eye {
    std::array<double, 3> height_mv{};
    std::array<double, 3> centre_mv{};
    std::array<double, 4> mean_mv{};
    double min_mv = 0.0;
};

// samples in volts, levels in {-3, -1, 1, 3}, every level present
Eye eye_from_samples(const std::vector<int>& levels, const std::vector<double>& volts);

// Smaller outer level spacing over the inner one, from the level means
double level_spacing_ratio(const Eye& eye);

// Trip point of slicer k of a bank against the centre of eye k of that bank's samples, in
// percent of the eye's height, positive above the centre. Throws on a closed eye or a trip
// point that is not finite.
std::array<double, 3> threshold_offcentre_pct(const Eye& bank, const std::array<double, 3>& trip_mv);

// Largest excess in mV of any wave over the rail within [t_start, t_stop], each wave at its
// own time points there. Throws when a wave holds no point in the window or the rail does
// not cover it.
double peak_above_mv(const std::vector<Wave>& waves, const Wave& rail, double t_start, double t_stop);

// Sent level of each sample. Sample i belongs to pattern symbol
// (i * stride + shift) mod size, with the shift of largest correlation.
// With both banks merged in time order the stride is 1.
std::vector<int> align_levels(const std::vector<double>& volts, const std::vector<int>& pattern,
                              std::size_t stride = 1);

// Smallest eye with the sampling times moved by k * step_s, k = -steps..steps.
// Entry steps is the unshifted eye.
std::vector<double> eye_scan_mv(const Wave& differential, const std::vector<double>& times,
                                const std::vector<int>& levels, double step_s, int steps);

// Width in UI around scan[centre] over which the eye stays above 0, with
// linear interpolation of the zero crossings. Throws if the eye is still
// open at either end of the scan.
double eye_width_ui(const std::vector<double>& scan_mv, std::size_t centre, int steps_per_ui = 32);

// Mean of i * v over [t_start, t_stop] by trapezoids, over the bit rate.
// The current flows into the die, so a negative mean power throws.
double energy_pj_bit(const Wave& current, const Wave& voltage, double t_start, double t_stop,
                     double bit_rate = 32e9);

struct CaptureTiming {
    double setup_ps = 0.0;
    double hold_ps = 0.0;
    double margin_ps = 0.0;
    std::size_t captures = 0;
};

// Clock edges in [t_start, t_stop]. Setup is the edge less the last data
// crossing before it, hold the next data crossing less the edge.
CaptureTiming capture_timing(const Wave& data, const Wave& clock, double threshold,
                             double t_start, double t_stop, Edge clock_edge = Edge::rising);

// smallest setup and hold over several flops
CaptureTiming worst_timing(const std::vector<CaptureTiming>& flops);

// Linear edges that match a settled clock, in the terms of ngspice's
// PULSE(low high delay rise fall width period): ramps of 0 to 100 % with the clock's
// 10-90 % times, placed on its 50 % crossings, and the delay reduced into one period.
struct Pulse {
    double delay = 0.0;
    double rise = 0.0;
    double fall = 0.0;
    double width = 0.0;
};

// From the last rising edge of the clock whose falling edge and both 10-90 % spans lie
// in the wave. Throws when there is none.
Pulse fit_pulse(const Wave& clock, double low, double high, double period);

}  // namespace jelvar
