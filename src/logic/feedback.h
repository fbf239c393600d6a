// ----------------------------------------------------------------------------
// feedback.h : feedback loops between channel-connected components
// ----------------------------------------------------------------------------
#pragma once
#include <vector>

#include "logic/roles.h"

namespace peel::logic {

// Nets of each loop, sorted by name, loops in order of their first net. A net
// is on a loop when the CCC it feeds reaches the CCC driving it through gates.
std::vector<std::vector<int>> feedback_loops(const netlist::Netlist& netlist,
                                             const std::vector<Ccc>& cccs);

}  // namespace peel::logic
