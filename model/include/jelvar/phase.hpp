// Sampling phase and boost from the eye against phase
#pragma once

#include <cstddef>
#include <vector>

namespace jelvar {

// Positions are in steps of the eye's phase grid. The eye is cyclic over one UI.
struct EyeRegion {
    double centre = 0.0;      // in [0, n)
    double width = 0.0;
    double height_mv = 0.0;   // eye at the centre
    std::size_t index = 0;    // grid step nearest the centre
};

// Widest run of the eye at or above floor_mv, its edges interpolated linearly.
// An eye above the floor at every step has no edges: its region is the whole UI
// centred on the largest step. Throws on an empty or non-finite eye and when no
// step reaches the floor.
EyeRegion eye_region(const std::vector<double>& eye_mv, double floor_mv);

// eye_region with the floor at fraction of the largest step
EyeRegion pick_phase(const std::vector<double>& eye_mv, double fraction = 0.5);

struct BoostPhase {
    std::size_t boost = 0;
    EyeRegion region;
};

// One eye per boost code. The floor is fraction of the largest eye over every code,
// the same for all, and the code with the widest region wins; a tie goes to the taller
// centre. A code whose eye never reaches the floor has no region.
BoostPhase pick_boost_phase(const std::vector<std::vector<double>>& eyes_mv, double fraction = 0.5);

struct PhaseMargins {
    double early = 0.0;
    double late = 0.0;
};

// Distance from centre to the first point on either side where the eye falls below
// level_mv, interpolated linearly, at most one UI. Zero on both sides when the eye at
// the centre is already below the level.
PhaseMargins phase_margins(const std::vector<double>& eye_mv, double centre, double level_mv);

}  // namespace jelvar
