// ----------------------------------------------------------------------------
// merge.h : one corner library from per-cell libraries
// ----------------------------------------------------------------------------
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"

namespace peel::liberty {

// fields that differ, library name left out
std::vector<std::string> header_differences(const Header& first, const Header& second);

// Reads every per-cell library and returns the merged text named
// peel_arcs__CORNER. Differing headers, a repeated cell or a library name
// outside the peel_arcs__CORNER__CELL form throw, naming the file.
std::string merge_libraries(const std::vector<std::string>& paths);

}  // namespace peel::liberty
