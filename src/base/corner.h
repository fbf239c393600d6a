// ----------------------------------------------------------------------------
// corner.h : kit corners and kit paths
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace peel {

struct Corner {
  std::string name;                     // kit corner, e.g. tt_025C_1v80
  std::string process;                  // tt ss ff sf fs
  double      vdd       = 0.0;          // V
  double      temp      = 0.0;          // degC
  std::string model_set = "combined";   // combined, or ngspice for the model-set study
};

// tt_025C_1v80 -> {tt, 1.80, 25}; ss_n40C_1v60 -> {ss, 1.60, -40}
Corner parse_corner(const std::string& name);

// $PDK_ROOT/sky130A; throws when unset or missing
std::filesystem::path kit_root();

// shipped Liberty of a corner; throws when the kit has none
std::filesystem::path kit_liberty(const std::string& corner);

}  // namespace peel
