#include "jelvar/phase.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace jelvar {

namespace {

void check_eye(const std::vector<double>& eye_mv, const char* where)
{
    if (eye_mv.empty())
        throw std::runtime_error(std::string(where) + ": empty eye");
    for (double height : eye_mv)
        if (!std::isfinite(height))
            throw std::runtime_error(std::string(where) + ": eye height is not finite");
}

void check_fraction(double fraction, const char* where)
{
    if (!(fraction > 0.0 && fraction <= 1.0))
        throw std::runtime_error(std::string(where) + ": fraction " + std::to_string(fraction) +
                                 " outside (0, 1]");
}

double at(const std::vector<double>& eye_mv, long step)
{
    const long n = long(eye_mv.size());
    return eye_mv[std::size_t(((step % n) + n) % n)];
}

// linear between grid steps, cyclic
double interpolate(const std::vector<double>& eye_mv, double x)
{
    const double base = std::floor(x);
    const double w = x - base;
    return (1 - w) * at(eye_mv, long(base)) + w * at(eye_mv, long(base) + 1);
}

double wrap(double x, double n)
{
    const double y = std::fmod(x, n);
    return y < 0.0 ? y + n : y;
}

EyeRegion region_at(const std::vector<double>& eye_mv, double centre, double width)
{
    const double n = double(eye_mv.size());
    EyeRegion region;
    region.centre = wrap(centre, n);
    region.width = width;
    region.height_mv = interpolate(eye_mv, region.centre);
    region.index = std::size_t(std::lround(region.centre)) % eye_mv.size();
    return region;
}

}  // namespace

EyeRegion eye_region(const std::vector<double>& eye_mv, double floor_mv)
{
    check_eye(eye_mv, "eye_region");
    if (!std::isfinite(floor_mv))
        throw std::runtime_error("eye_region: floor is not finite");
    const long n = long(eye_mv.size());
    const auto open = [&](long i) { return at(eye_mv, i) >= floor_mv; };

    const auto peak = std::max_element(eye_mv.begin(), eye_mv.end());
    if (*peak < floor_mv)
        throw std::runtime_error("eye_region: the eye stays below " + std::to_string(floor_mv) +
                                 " mV at every phase");
    if (std::all_of(eye_mv.begin(), eye_mv.end(), [&](double h) { return h >= floor_mv; }))
        return region_at(eye_mv, double(peak - eye_mv.begin()), double(n));

    // each run is found once, from the open step after a closed one
    EyeRegion best;
    bool found = false;
    for (long start = 0; start < n; ++start) {
        if (!open(start) || open(start - 1))
            continue;
        long last = start;
        while (open(last + 1))
            ++last;

        const double below = at(eye_mv, start - 1), first = at(eye_mv, start);
        const double left = double(start - 1) + (floor_mv - below) / (first - below);
        const double end = at(eye_mv, last), after = at(eye_mv, last + 1);
        const double right = double(last) + (end - floor_mv) / (end - after);

        const EyeRegion region = region_at(eye_mv, 0.5 * (left + right), right - left);
        const bool wider = region.width > best.width + 1e-9;
        const bool tie = std::abs(region.width - best.width) <= 1e-9;
        if (!found || wider || (tie && region.height_mv > best.height_mv)) {
            best = region;
            found = true;
        }
    }
    return best;
}

EyeRegion pick_phase(const std::vector<double>& eye_mv, double fraction)
{
    check_eye(eye_mv, "pick_phase");
    check_fraction(fraction, "pick_phase");
    const double top = *std::max_element(eye_mv.begin(), eye_mv.end());
    if (!(top > 0.0))
        throw std::runtime_error("pick_phase: eye closed at every phase");
    return eye_region(eye_mv, fraction * top);
}

BoostPhase pick_boost_phase(const std::vector<std::vector<double>>& eyes_mv, double fraction)
{
    check_fraction(fraction, "pick_boost_phase");
    if (eyes_mv.empty())
        throw std::runtime_error("pick_boost_phase: no eyes");
    double top = -1e300;
    for (const auto& eye : eyes_mv) {
        check_eye(eye, "pick_boost_phase");
        if (eye.size() != eyes_mv.front().size())
            throw std::runtime_error("pick_boost_phase: eyes on different phase grids");
        top = std::max(top, *std::max_element(eye.begin(), eye.end()));
    }
    if (!(top > 0.0))
        throw std::runtime_error("pick_boost_phase: eye closed at every boost and phase");

    const double floor = fraction * top;
    BoostPhase best;
    bool found = false;
    for (std::size_t boost = 0; boost < eyes_mv.size(); ++boost) {
        const auto& eye = eyes_mv[boost];
        if (*std::max_element(eye.begin(), eye.end()) < floor)
            continue;
        const EyeRegion region = eye_region(eye, floor);
        const bool wider = region.width > best.region.width + 1e-9;
        const bool tie = std::abs(region.width - best.region.width) <= 1e-9;
        if (!found || wider || (tie && region.height_mv > best.region.height_mv)) {
            best = {boost, region};
            found = true;
        }
    }
    return best;
}

PhaseMargins phase_margins(const std::vector<double>& eye_mv, double centre, double level_mv)
{
    check_eye(eye_mv, "phase_margins");
    const double n = double(eye_mv.size());
    if (!(centre >= 0.0 && centre < n) || !std::isfinite(level_mv))
        throw std::runtime_error("phase_margins: centre or level out of range");
    const double start = interpolate(eye_mv, centre);
    if (start < level_mv)
        return {};

    // walk grid step by grid step until the eye drops below the level
    const auto walk = [&](double direction) {
        double position = centre, value = start;
        double step = direction > 0 ? std::floor(centre) + 1 : std::ceil(centre) - 1;
        while (std::abs(step - centre) <= n) {
            const double next = at(eye_mv, long(step));
            if (next < level_mv)
                return std::abs(position + (value - level_mv) / (value - next) * (step - position) -
                                centre);
            position = step;
            value = next;
            step += direction;
        }
        return n;
    };
    return {walk(-1.0), walk(1.0)};
}

}  // namespace jelvar
