#include "jelvar/dac.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace jelvar {

void Dac::check() const
{
    for (std::size_t k = 0; k < trip_mv.size(); ++k) {
        if (!std::isfinite(trip_mv[k]))
            throw std::runtime_error("dac: trip point of code " + std::to_string(dac_probes[k]) +
                                     " is not finite");
        if (k > 0 && !(trip_mv[k] > trip_mv[k - 1]))
            throw std::runtime_error("dac: the trip point does not rise with the code between " +
                                     std::to_string(dac_probes[k - 1]) + " and " +
                                     std::to_string(dac_probes[k]));
    }
}

double Dac::full_scale_mv() const
{
    check();
    if (!(trip_mv.front() < 0.0 && trip_mv.back() > 0.0))
        throw std::runtime_error("dac: the full-scale trip points do not lie either side of 0");
    return std::min(-trip_mv.front(), trip_mv.back());
}

double Dac::step_max_mv() const
{
    check();
    double step = 0.0;
    for (std::size_t k = 1; k < dac_probes.size(); ++k)
        step = std::max(step, (trip_mv[k] - trip_mv[k - 1]) / (dac_probes[k] - dac_probes[k - 1]));
    return step;
}

int dac_code(const Dac& dac, double target_mv)
{
    dac.check();
    if (!std::isfinite(target_mv))
        throw std::runtime_error("dac_code: target is not finite");
    std::size_t k = 1;
    while (k + 1 < dac_probes.size() && target_mv > dac.trip_mv[k])
        ++k;
    const double slope =
        (dac.trip_mv[k] - dac.trip_mv[k - 1]) / (dac_probes[k] - dac_probes[k - 1]);
    const double code = dac_probes[k - 1] + (target_mv - dac.trip_mv[k - 1]) / slope;
    return int(std::clamp(std::round(code), double(-dac_full_scale), double(dac_full_scale)));
}

double trip_point(const Wave& input, const Wave& clock, const Wave& output, double threshold,
                  double start, double stop, double hold_s)
{
    if (input.t.empty())
        throw std::runtime_error("dac: no input wave");
    const double first = std::max(start, input.t.front()), last = std::min(stop, input.t.back());
    const bool rising = value_at(input, last) >= value_at(input, first);
    double last_before = NAN, first_after = NAN;
    for (double edge : crossings(clock, threshold, Edge::rising)) {
        if (edge < start || edge + hold_s > stop)
            continue;
        const bool high = value_at(output, edge + hold_s) > 0.0;
        const double level = value_at(input, edge);
        if (high != rising) {
            last_before = level;
            first_after = NAN;
        } else if (std::isnan(first_after)) {
            first_after = level;
        }
    }
    if (std::isnan(last_before) || std::isnan(first_after))
        throw std::runtime_error(std::string("dac: the decision does not change from ") +
                                 (rising ? "low to high on the rising" : "high to low on the falling") +
                                 " ramp");
    return 0.5 * (last_before + first_after);
}

}  // namespace jelvar
