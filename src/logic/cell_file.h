// ----------------------------------------------------------------------------
// cell_file.h : discovered cell read back from its arc file
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "logic/arcs.h"

namespace peel::logic {

// arcs/CELL.json as discover wrote it; throws naming the file and the
// missing or malformed item. Port nets and CCCs are not in the file.
Cell read_cell(const std::filesystem::path& path);

// power ground nwell_bias substrate_bias input output; throws on another word
Role role_from_name(const std::string& name);

}  // namespace peel::logic
