// ----------------------------------------------------------------------------
// json_file.h : JSON files read with named errors
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

namespace peel {

// throws naming the file when it is missing or not JSON
nlohmann::json read_json_file(const std::filesystem::path& path);

// one member of an object; missing or of the wrong type throws naming `where`
template <typename T>
T json_field(const nlohmann::json& node, const char* key, const std::string& where) {
  if (!node.is_object() || !node.contains(key))
    throw std::runtime_error(fmt::format("{}: missing '{}'", where, key));
  try {
    return node.at(key).get<T>();
  } catch (const nlohmann::json::exception&) {
    throw std::runtime_error(fmt::format("{}: '{}' has the wrong type", where, key));
  }
}

}  // namespace peel
