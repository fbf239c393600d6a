// ----------------------------------------------------------------------------
// test_support.h : temp folders and kit-like thresholds
// ----------------------------------------------------------------------------
#pragma once

#include <stdlib.h>

#include <filesystem>
#include <stdexcept>
#include <string>
#include <system_error>

#include "base/thresholds.h"

namespace peel::testing {

class Scratch {
 public:
  explicit Scratch(const std::string& prefix = "peel") {
    namespace fs = std::filesystem;
    std::string pattern = (fs::temp_directory_path() / (prefix + "-XXXXXX")).string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a temp folder");
    path_ = pattern;
  }
  ~Scratch() {
    std::error_code ignored;
    std::filesystem::remove_all(path_, ignored);
  }
  Scratch(const Scratch&) = delete;
  Scratch& operator=(const Scratch&) = delete;
  const std::filesystem::path& path() const { return path_; }

 private:
  std::filesystem::path path_;
};

// thresholds of the kit's headers: 50% delays, 20-80% slews, derate 1
inline peel::Thresholds kit_like_thresholds() {
  peel::Thresholds thresholds;
  thresholds.pct.input_rise = thresholds.pct.input_fall = 50.0;
  thresholds.pct.output_rise = thresholds.pct.output_fall = 50.0;
  thresholds.pct.slew_lower_rise = thresholds.pct.slew_lower_fall = 20.0;
  thresholds.pct.slew_upper_rise = thresholds.pct.slew_upper_fall = 80.0;
  thresholds.slew_derate = 1.0;
  return thresholds;
}

}  // namespace peel::testing
