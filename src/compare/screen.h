// ----------------------------------------------------------------------------
// screen.h : corner screen picks and pending rows
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace peel::compare {

// A cell whose 3x3 screen is at most this far from the kit, in median
// percent, is characterised in full; the written bound is the locked 10%.
constexpr double screen_bound_pct = 12.0;

bool passes_screen(double screened_pct);

// not_run: within the screen bound, full characterisation named as not run
enum class State { screened_out, not_run, left_out, written };

const char* state_name(State state);

struct Outcome {
  std::string           cell;
  std::optional<double> screened_pct;
  std::optional<double> full_pct;
  State                 state = State::screened_out;
};

// median and verdict per cell from a compare JSON: {"cells": {CELL: {...}}}
struct Compared {
  std::optional<double> median_pct;
  bool                  pass = false;
};
std::vector<std::pair<std::string, Compared>> read_compared(const nlohmann::json& report,
                                                            const std::string& corner,
                                                            const std::string& where);

// Every cell of the screen gets an outcome. One over the screen bound is
// screened out; one within it must have a full comparison, which decides
// written or left out. A fully compared cell that is not in the screen
// throws, as does a cell within the screen bound without a full comparison,
// unless it is named in not_run. A cell named in not_run that is screened
// out, fully compared or not in the screen throws.
std::vector<Outcome> decide(const std::vector<std::pair<std::string, Compared>>& screen,
                            const std::vector<std::pair<std::string, Compared>>& full,
                            const std::vector<std::string>& not_run = {});

// signoff/pending rows: a row per cell left out, screened out or not run, or
// one row for the corner naming every cell's median when none is written
std::vector<std::string> outcome_rows(const std::string& corner,
                                      const std::vector<Outcome>& outcomes,
                                      const std::string& full_report,
                                      const std::string& screen_report);

}  // namespace peel::compare
