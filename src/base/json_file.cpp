// ----------------------------------------------------------------------------
// json_file.cpp : JSON files read with named errors
// ----------------------------------------------------------------------------
#include "base/json_file.h"

#include <fstream>
#include <stdexcept>

#include <fmt/format.h>

namespace peel {

nlohmann::json read_json_file(const std::filesystem::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  try {
    nlohmann::json root;
    in >> root;
    return root;
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(fmt::format("{}: not JSON ({})", path.string(), error.what()));
  }
}

}  // namespace peel
