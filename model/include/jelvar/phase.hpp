// Sampling phase picker
#pragma once

#include <cstddef>
#include <vector>

namespace jelvar {

struct PhasePick {
    std::size_t index = 0;
    std::size_t width = 0;
    double height_mv = 0.0;
};

// eye_mv is cyclic over one UI. Picks the centre of the widest run of steps
// at or above fraction of the largest eye. Ties go to the larger height.
// Throws when no step is open.
PhasePick pick_phase(const std::vector<double>& eye_mv, double fraction = 0.5);

}  // namespace jelvar
