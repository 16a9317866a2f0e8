// Supply ripple: the ripple on the die rail, windowed eyes and the ripple seen
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "jelvar/wave.hpp"

namespace jelvar {

struct Window {
    double start = 0.0;
    double stop = 0.0;
};

// Ripple of the die rail, amplitude_v * envelope(t) * sin(2 pi f (t - t_ref) + phase), where the
// envelope rises as a raised cosine from 0 to 1 over [0, ramp_s]
struct Ripple {
    double amplitude_v = 0.0;
    double freq_hz = 0.0;
    double phase_rad = 0.0;
    double t_ref = 0.0;
    double ramp_s = 0.0;
};

double ripple_value(const Ripple& ripple, double t);

// the same as an ngspice expression of time; throws on a ramp, frequency or amplitude out of range
std::string ripple_expression(const Ripple& ripple);

// Sent level of each sample as align_levels finds it, for runs shorter than the pattern.
// Throws with fewer than min_samples samples, and when the best shift does not beat the
// runner-up by a quarter of its correlation.
std::vector<int> align_window(const std::vector<double>& volts, const std::vector<int>& pattern,
                              std::size_t stride, std::size_t min_samples);

// Indexes of the edges in the window
std::vector<std::size_t> edges_in(const std::vector<double>& edges, const Window& window);

// For each reference edge, the index of the other run's edge nearest to it. Throws when
// one is farther than tolerance_s or two reference edges take the same one.
std::vector<std::size_t> match_edges(const std::vector<double>& reference,
                                     const std::vector<double>& other, double tolerance_s);

// 100 * (base - with_ripple) / base; throws unless the base eye is open
double shrink_pct(double base_mv, double ripple_mv);

// index of the largest value, the first one on a tie; throws on an empty list
std::size_t worst_index(const std::vector<double>& values);

// Peak to peak of a - b over the window, b interpolated at the time points of a, in mV.
// Throws with fewer than 8 points of a in the window or when b does not span it.
double ripple_mvpp(const Wave& a, const Wave& b, const Window& window);

// Largest departure of a - b over the window from its least-squares fit by an offset and
// a sinusoid at freq_hz, in percent of that sinusoid's amplitude
double settle_residual_pct(const Wave& a, const Wave& b, const Window& window, double freq_hz);

}  // namespace jelvar
