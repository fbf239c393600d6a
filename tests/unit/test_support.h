// ----------------------------------------------------------------------------
// test_support.h : temp folders, thresholds and a stub runner
// ----------------------------------------------------------------------------
#pragma once

#include <stdlib.h>

#include <filesystem>
#include <functional>
#include <map>
#include <vector>
#include <stdexcept>
#include <string>
#include <system_error>

#include "base/thresholds.h"
#include "spice/ngspice.h"
#include "spice/session.h"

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

// answers every key of a point from a function of its text, and keeps the texts
class StubRunner : public peel::spice::PointRunner {
 public:
  using Answer = std::function<std::map<std::string, double>(const peel::spice::PointText&)>;
  explicit StubRunner(Answer answer) : answer_(std::move(answer)) {}

  std::vector<peel::spice::PointResult> run(const std::vector<peel::spice::PointText>& points,
                                            const std::string&) override {
    std::vector<peel::spice::PointResult> results;
    for (const auto& point : points) {
      texts.push_back(point.text);
      peel::spice::PointResult result;
      result.values = answer_(point);
      for (const auto& key : point.keys)
        if (!result.values.count(key)) throw peel::spice::SimError(point.label + ": no " + key);
      results.push_back(result);
    }
    return results;
  }
  peel::spice::RunnerStats stats() const override { return {}; }

  std::vector<std::string> texts;

 private:
  Answer answer_;
};

}  // namespace peel::testing
