// ----------------------------------------------------------------------------
// corner.cpp : kit corners and kit paths
// ----------------------------------------------------------------------------
#include "base/corner.h"

#include <cstdlib>
#include <regex>
#include <stdexcept>

#include <fmt/format.h>

namespace peel {

namespace fs = std::filesystem;

Corner parse_corner(const std::string& name) {
  static const std::regex pattern(R"(^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$)");
  std::smatch match;
  if (!std::regex_match(name, match, pattern))
    throw std::runtime_error(fmt::format("corner '{}' is not of the form tt_025C_1v80", name));
  Corner corner;
  corner.name    = name;
  corner.process = match[1];
  corner.temp    = std::stod(match[3].str()) * (match[2].length() ? -1.0 : 1.0);
  corner.vdd     = std::stod(match[4].str() + "." + match[5].str());
  return corner;
}

fs::path kit_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  fs::path kit = fs::path(root) / "sky130A";
  if (!fs::is_directory(kit)) throw std::runtime_error("kit not found: " + kit.string());
  return kit;
}

fs::path kit_liberty(const std::string& corner) {
  fs::path path = kit_root() /
                  fmt::format("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib", corner);
  if (!fs::exists(path))
    throw std::runtime_error(fmt::format("the kit ships no Liberty for corner {}", corner));
  return path;
}

}  // namespace peel
