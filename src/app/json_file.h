// ----------------------------------------------------------------------------
// json_file.h : JSON files read with named errors
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include <nlohmann/json.hpp>

namespace peel {

// throws naming the file when it is missing or not JSON
nlohmann::json read_json_file(const std::filesystem::path& path);

}  // namespace peel
