#include "jelvar/measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

std::size_t level_index(int level)
{
    switch (level) {
    case -3: return 0;
    case -1: return 1;
    case 1: return 2;
    case 3: return 3;
    default: throw std::runtime_error("not a PAM4 level: " + std::to_string(level));
    }
}

}  // namespace

Eye eye_from_samples(const std::vector<int>& levels, const std::vector<double>& volts)
{
    if (levels.size() != volts.size())
        throw std::runtime_error("eye_from_samples: " + std::to_string(levels.size()) +
                                 " levels for " + std::to_string(volts.size()) + " samples");

    const double inf = std::numeric_limits<double>::infinity();
    std::array<double, 4> low{inf, inf, inf, inf};
    std::array<double, 4> high{-inf, -inf, -inf, -inf};
    std::array<double, 4> sum{};
    std::array<std::size_t, 4> count{};
    for (std::size_t i = 0; i < volts.size(); ++i) {
        const std::size_t k = level_index(levels[i]);
        if (!std::isfinite(volts[i]))
            throw std::runtime_error("eye_from_samples: sample " + std::to_string(i) +
                                     " is not finite");
        low[k] = std::min(low[k], volts[i]);
        high[k] = std::max(high[k], volts[i]);
        sum[k] += volts[i];
        ++count[k];
    }
    for (std::size_t k = 0; k < 4; ++k)
        if (count[k] == 0)
            throw std::runtime_error("eye_from_samples: level " + std::to_string(2 * int(k) - 3) +
                                     " never sent");

    // lowest upper sample less highest lower sample
    Eye eye;
    for (std::size_t k = 0; k < 4; ++k)
        eye.mean_mv[k] = 1e3 * sum[k] / double(count[k]);
    for (std::size_t p = 0; p < 3; ++p) {
        eye.height_mv[p] = 1e3 * (low[p + 1] - high[p]);
        eye.centre_mv[p] = 1e3 * 0.5 * (low[p + 1] + high[p]);
    }
    eye.min_mv = *std::min_element(eye.height_mv.begin(), eye.height_mv.end());
    return eye;
}

double level_spacing_ratio(const Eye& eye)
{
    const auto& mean = eye.mean_mv;
    const double inner = mean[2] - mean[1];
    if (!(inner > 0.0) || !std::isfinite(mean[0]) || !std::isfinite(mean[3]))
        throw std::runtime_error("level_spacing_ratio: the inner levels are not in order");
    return std::min(mean[3] - mean[2], mean[1] - mean[0]) / inner;
}

std::array<double, 3> threshold_offcentre_pct(const Eye& bank, const std::array<double, 3>& trip_mv)
{
    std::array<double, 3> offcentre{};
    for (std::size_t p = 0; p < 3; ++p) {
        if (!(bank.height_mv[p] > 0.0))
            throw std::runtime_error("threshold_offcentre_pct: eye " + std::to_string(p) +
                                     " is closed");
        if (!std::isfinite(trip_mv[p]))
            throw std::runtime_error("threshold_offcentre_pct: trip point " + std::to_string(p) +
                                     " is not finite");
        offcentre[p] = 100.0 * (trip_mv[p] - bank.centre_mv[p]) / bank.height_mv[p];
    }
    return offcentre;
}

double peak_above_mv(const std::vector<Wave>& waves, const Wave& rail, double t_start, double t_stop)
{
    if (waves.empty() || !(t_stop > t_start))
        throw std::runtime_error("peak_above_mv: no waves or an empty window");
    if (rail.t.empty() || rail.t.front() > t_start || rail.t.back() < t_stop)
        throw std::runtime_error("peak_above_mv: the rail does not cover the window");
    double peak = -std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < waves.size(); ++k) {
        std::size_t points = 0;
        for (std::size_t i = 0; i < waves[k].t.size(); ++i) {
            const double t = waves[k].t[i];
            if (t < t_start || t > t_stop)
                continue;
            if (!std::isfinite(waves[k].v[i]))
                throw std::runtime_error("peak_above_mv: wave " + std::to_string(k) +
                                         " is not finite at " + std::to_string(t) + " s");
            peak = std::max(peak, waves[k].v[i] - value_at(rail, t));
            ++points;
        }
        if (points == 0)
            throw std::runtime_error("peak_above_mv: wave " + std::to_string(k) +
                                     " has no point in the window");
    }
    return 1e3 * peak;
}

std::vector<int> align_levels(const std::vector<double>& volts, const std::vector<int>& pattern,
                              std::size_t stride)
{
    const std::size_t n = pattern.size();
    if (n == 0)
        throw std::runtime_error("align_levels: empty pattern");
    for (int level : pattern)
        level_index(level);
    if (stride == 0 || std::gcd(stride, n) != 1)
        throw std::runtime_error("align_levels: stride " + std::to_string(stride) +
                                 " does not visit every symbol of a " + std::to_string(n) +
                                 "-symbol pattern");
    if (volts.size() < n)
        throw std::runtime_error("align_levels: " + std::to_string(volts.size()) +
                                 " samples, fewer than the pattern's " + std::to_string(n));

    const double mean = std::accumulate(volts.begin(), volts.end(), 0.0) / double(volts.size());
    std::size_t best_shift = 0;
    double best = -std::numeric_limits<double>::infinity();
    for (std::size_t shift = 0; shift < n; ++shift) {
        double correlation = 0.0;
        for (std::size_t i = 0; i < volts.size(); ++i)
            correlation += (volts[i] - mean) * pattern[(i * stride + shift) % n];
        if (correlation > best) {
            best = correlation;
            best_shift = shift;
        }
    }

    std::vector<int> levels(volts.size());
    for (std::size_t i = 0; i < volts.size(); ++i)
        levels[i] = pattern[(i * stride + best_shift) % n];
    return levels;
}

std::vector<double> eye_scan_mv(const Wave& differential, const std::vector<double>& times,
                                const std::vector<int>& levels, double step_s, int steps)
{
    if (steps < 0 || !(step_s > 0.0))
        throw std::runtime_error("eye_scan_mv: bad step");
    std::vector<double> scan;
    std::vector<double> shifted(times.size());
    for (int k = -steps; k <= steps; ++k) {
        for (std::size_t i = 0; i < times.size(); ++i)
            shifted[i] = times[i] + k * step_s;
        scan.push_back(eye_from_samples(levels, values_at(differential, shifted)).min_mv);
    }
    return scan;
}

double eye_width_ui(const std::vector<double>& scan_mv, std::size_t centre, int steps_per_ui)
{
    if (centre >= scan_mv.size() || steps_per_ui <= 0)
        throw std::runtime_error("eye_width_ui: centre " + std::to_string(centre) +
                                 " outside a scan of " + std::to_string(scan_mv.size()));
    if (!(scan_mv[centre] > 0.0))
        return 0.0;

    std::size_t right = centre;
    while (right + 1 < scan_mv.size() && scan_mv[right + 1] > 0.0)
        ++right;
    std::size_t left = centre;
    while (left > 0 && scan_mv[left - 1] > 0.0)
        --left;
    if (right + 1 == scan_mv.size() || left == 0)
        throw std::runtime_error("eye_width_ui: eye still open at the end of the scan");

    // zero crossing between the last open step and the first closed one
    const double a = scan_mv[right], b = scan_mv[right + 1];
    const double c = scan_mv[left], d = scan_mv[left - 1];
    const double right_edge = double(right) + a / (a - b);
    const double left_edge = double(left) - c / (c - d);
    return (right_edge - left_edge) / steps_per_ui;
}

double energy_pj_bit(const Wave& current, const Wave& voltage, double t_start, double t_stop,
                     double bit_rate)
{
    if (!(t_stop > t_start) || !(bit_rate > 0.0))
        throw std::runtime_error("energy_pj_bit: empty window or bad bit rate");

    std::vector<double> times{t_start, t_stop};
    for (const Wave* wave : {&current, &voltage})
        for (double t : wave->t)
            if (t > t_start && t < t_stop)
                times.push_back(t);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    // E = integral of i v dt by trapezoids
    double energy = 0.0;
    double p0 = value_at(current, times[0]) * value_at(voltage, times[0]);
    for (std::size_t k = 1; k < times.size(); ++k) {
        const double p1 = value_at(current, times[k]) * value_at(voltage, times[k]);
        energy += 0.5 * (p0 + p1) * (times[k] - times[k - 1]);
        p0 = p1;
    }
    const double power = energy / (t_stop - t_start);
    if (!(power > 0.0))
        throw std::runtime_error("energy_pj_bit: mean power " + std::to_string(power) +
                                 " W is not positive, so the supply current has the wrong sign");
    return 1e12 * power / bit_rate;
}

CaptureTiming capture_timing(const Wave& data, const Wave& clock, double threshold,
                             double t_start, double t_stop, Edge clock_edge)
{
    if (clock_edge == Edge::either)
        throw std::runtime_error("capture_timing: a flop captures on one edge");
    std::vector<double> edges;
    for (double t : crossings(clock, threshold, clock_edge))
        if (t >= t_start && t <= t_stop)
            edges.push_back(t);
    if (edges.empty())
        throw std::runtime_error("capture_timing: no clock edge in the window");
    const auto changes = crossings(data, threshold, Edge::either);

    const double inf = std::numeric_limits<double>::infinity();
    CaptureTiming timing{inf, inf, inf, edges.size()};
    for (double edge : edges) {
        const auto after = std::upper_bound(changes.begin(), changes.end(), edge);
        if (after != changes.begin())
            timing.setup_ps = std::min(timing.setup_ps, 1e12 * (edge - *(after - 1)));
        if (after != changes.end())
            timing.hold_ps = std::min(timing.hold_ps, 1e12 * (*after - edge));
    }
    if (timing.setup_ps == inf || timing.hold_ps == inf)
        throw std::runtime_error("capture_timing: data never changes around the clock edges");
    timing.margin_ps = std::min(timing.setup_ps, timing.hold_ps);
    return timing;
}

CaptureTiming worst_timing(const std::vector<CaptureTiming>& flops)
{
    if (flops.empty())
        throw std::runtime_error("worst_timing: no flops");
    CaptureTiming worst = flops.front();
    worst.captures = 0;
    for (const auto& flop : flops) {
        worst.setup_ps = std::min(worst.setup_ps, flop.setup_ps);
        worst.hold_ps = std::min(worst.hold_ps, flop.hold_ps);
        worst.captures += flop.captures;
    }
    worst.margin_ps = std::min(worst.setup_ps, worst.hold_ps);
    return worst;
}

Pulse fit_pulse(const Wave& clock, double low, double high, double period)
{
    if (!(high > low) || !(period > 0.0))
        throw std::runtime_error("fit_pulse: bad levels or period");
    const auto at = [&](double fraction, Edge edge) {
        return crossings(clock, low + fraction * (high - low), edge);
    };
    const auto rise_mid = at(0.5, Edge::rising), fall_mid = at(0.5, Edge::falling);
    const auto rise_low = at(0.1, Edge::rising), rise_high = at(0.9, Edge::rising);
    const auto fall_high = at(0.9, Edge::falling), fall_low = at(0.1, Edge::falling);
    const auto last_before = [](const std::vector<double>& times, double t) {
        const auto it = std::lower_bound(times.begin(), times.end(), t);
        return it == times.begin() ? NAN : *(it - 1);
    };
    const auto first_after = [](const std::vector<double>& times, double t) {
        const auto it = std::upper_bound(times.begin(), times.end(), t);
        return it == times.end() ? NAN : *it;
    };

    for (auto edge = rise_mid.rbegin(); edge != rise_mid.rend(); ++edge) {
        const double rise = *edge, fall = first_after(fall_mid, rise);
        const double spans[] = {last_before(rise_low, rise), first_after(rise_high, rise),
                                last_before(fall_high, fall), first_after(fall_low, fall)};
        if (std::isnan(fall) || std::isnan(spans[0]) || std::isnan(spans[1]) ||
            std::isnan(spans[2]) || std::isnan(spans[3]))
            continue;

        // 10-90 % is 0.8 of a linear ramp
        Pulse pulse;
        pulse.rise = (spans[1] - spans[0]) / 0.8;
        pulse.fall = (spans[3] - spans[2]) / 0.8;
        pulse.width = (fall - 0.5 * pulse.fall) - (rise + 0.5 * pulse.rise);
        pulse.delay = std::fmod(rise - 0.5 * pulse.rise, period);
        if (pulse.delay < 0.0)
            pulse.delay += period;
        if (!(pulse.width > 0.0 && pulse.rise + pulse.fall + pulse.width < period))
            throw std::runtime_error("fit_pulse: edges do not fit in one period");
        return pulse;
    }
    throw std::runtime_error("fit_pulse: no whole clock pulse in the wave");
}

}  // namespace jelvar
