// ----------------------------------------------------------------------------
// limits.cpp : locked sign-off limits file
// ----------------------------------------------------------------------------
#include "base/limits.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>

namespace peel {

namespace {

std::string trim(const std::string& text) {
  size_t begin = text.find_first_not_of(" \t\r");
  if (begin == std::string::npos) return "";
  size_t end = text.find_last_not_of(" \t\r");
  return text.substr(begin, end - begin + 1);
}

}  // namespace

double read_limit(const std::string& path, const std::string& key) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open limits file");

  std::string section;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    size_t hash = line.find('#');
    if (hash != std::string::npos) line = line.substr(0, hash);
    line = trim(line);
    if (line.empty()) continue;
    if (line.front() == '[') {
      if (line.back() != ']') throw std::runtime_error(path + ":" + std::to_string(number) + ": bad section line");
      section = trim(line.substr(1, line.size() - 2));
      continue;
    }
    size_t equals = line.find('=');
    if (equals == std::string::npos)
      throw std::runtime_error(path + ":" + std::to_string(number) + ": expected key = value");
    if (section != "limits" || trim(line.substr(0, equals)) != key) continue;

    std::string text = trim(line.substr(equals + 1));
    char* stop = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || errno != 0 || stop != text.c_str() + text.size() || !std::isfinite(value))
      throw std::runtime_error(path + ":" + std::to_string(number) + ": " + key + " is not a number");
    return value;
  }
  throw std::runtime_error(path + ": no " + key + " under [limits]");
}

}  // namespace peel
