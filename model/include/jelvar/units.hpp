// Parallel transistor units folded into single instances for runs without mismatch
#pragma once

#include <string>

#include "jelvar/bench.hpp"

namespace jelvar {

struct MergedNetlist {
    std::string text;
    int folded = 0;  // transistors folded into an earlier one
};

// Within each subcircuit, and at the top level, every transistor whose terminals, model and
// parameters other than nfin match an earlier one is folded into it, which then carries the
// summed nfin. Without mismatch the two are the same circuit. Throws on a transistor with a
// delvtrand, whose draw would be lost.
MergedNetlist merge_parallel_units(const std::string& text);

// The corner with its netlist replaced by a merged copy, cells_merged.spice in its run folder
Corner with_merged_units(const Corner& corner);

}  // namespace jelvar
