// ----------------------------------------------------------------------------
// compare.h : written Liberty against the kit
// ----------------------------------------------------------------------------
#pragma once
#include <nlohmann/json.hpp>

#include <optional>
#include <string>
#include <vector>

#include "liberty/reader.h"

namespace peel::compare {

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------
struct Finding {
  std::string kind;
  std::string detail;
};

// below -30%, 24 bins of 2.5% up to +30%, then +30% and above
constexpr int histogram_bins = 26;
constexpr double histogram_low_pct = -30.0;
constexpr double histogram_step_pct = 2.5;

struct CellResult {
  std::string cell;
  bool in_kit = false;
  std::vector<Finding> findings;
  // relative errors (ours - kit) / |kit| at kit points inside our range
  std::vector<double> delay_errors;
  std::vector<double> slew_errors;
  int outside = 0;
  int kit_zero = 0;
  int scalar_tables = 0;
  std::optional<double> median_pct;
  bool pass = false;

  int points() const { return static_cast<int>(delay_errors.size() + slew_errors.size()); }
};

struct Comparison {
  std::string corner;
  double bound_pct = 0;
  std::vector<CellResult> cells;
};

// ----------------------------------------------------------------------------
// Steps
// ----------------------------------------------------------------------------
// Every cell of `ours` is compared. A cell the kit lacks is listed, fails and
// has no median. A cell passes when its median is at most bound_pct.
Comparison compare_libraries(const liberty::Library& kit, const std::vector<liberty::Library>& ours,
                             const std::string& corner, double bound_pct);

CellResult compare_cell(const liberty::Cell& kit, const liberty::Cell& ours);

// even counts take the mean of the middle two; empty throws
double median(std::vector<double> values);

std::vector<int> histogram(const std::vector<double>& errors);
std::string bin_label(int bin);

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------
struct Sources {
  std::string command_line;
  std::string kit;
  std::vector<std::string> libraries;
  std::string limit_file;
};

std::string text_report(const Comparison& comparison, const Sources& sources);
nlohmann::json json_report(const Comparison& comparison, const Sources& sources);

// DIR/CELL.png through gnuplot; throws when gnuplot fails or is missing
void write_png(const CellResult& cell, const std::string& directory);

}  // namespace peel::compare
