#include "jelvar/phase.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace jelvar {

PhasePick pick_phase(const std::vector<double>& eye_mv, double fraction)
{
    const std::size_t n = eye_mv.size();
    if (n == 0)
        throw std::runtime_error("pick_phase: empty eye");
    if (!(fraction > 0.0 && fraction <= 1.0))
        throw std::runtime_error("pick_phase: fraction " + std::to_string(fraction) +
                                 " outside (0, 1]");
    for (double height : eye_mv)
        if (!std::isfinite(height))
            throw std::runtime_error("pick_phase: eye height is not finite");
    const double top = *std::max_element(eye_mv.begin(), eye_mv.end());
    if (!(top > 0.0))
        throw std::runtime_error("pick_phase: eye closed at every phase");
    const double floor = fraction * top;
    auto open = [&](std::size_t i) { return eye_mv[i % n] >= floor; };

    // whole UI above the floor: no edges, take the highest step
    if (std::all_of(eye_mv.begin(), eye_mv.end(), [&](double h) { return h >= floor; })) {
        const auto peak = std::max_element(eye_mv.begin(), eye_mv.end());
        return PhasePick{std::size_t(peak - eye_mv.begin()), n, *peak};
    }

    // Runs start just after a closed step, so a run that wraps past the end
    // of the UI is found once, from its true start.
    PhasePick best;
    bool found = false;
    for (std::size_t start = 0; start < n; ++start) {
        if (!open(start) || open(start + n - 1))
            continue;
        std::size_t width = 0;
        while (open(start + width))
            ++width;

        // an even run has two middle steps, take the higher
        std::size_t centre = (start + (width - 1) / 2) % n;
        if (width % 2 == 0 && eye_mv[(centre + 1) % n] > eye_mv[centre])
            centre = (centre + 1) % n;

        const PhasePick pick{centre, width, eye_mv[centre]};
        if (!found || pick.width > best.width ||
            (pick.width == best.width && pick.height_mv > best.height_mv)) {
            best = pick;
            found = true;
        }
    }
    return best;
}

}  // namespace jelvar
