// ----------------------------------------------------------------------------
// study.h : per-arc breakdown of one cell's kit median
// ----------------------------------------------------------------------------
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "liberty/reader.h"

namespace peel::compare {

// ----------------------------------------------------------------------------
// Study data
// ----------------------------------------------------------------------------
// one of our timing groups, that is one side state of one pin pair
struct StudyArc {
  std::string output;
  std::string related_pin;
  std::string timing_sense;
  std::string when;

  std::string label() const;
};

// One kit index point inside our range. `ours` holds one value per matched
// state, in the order of StudyGroup::states.
struct StudyPoint {
  size_t slew_index = 0;
  size_t load_index = 0;
  double kit = 0;
  std::vector<double> ours;
  size_t slowest = 0;
  // kit table against our opposite edge, slowest state
  std::optional<double> swapped;

  double error(size_t state) const;
  double slowest_error() const { return error(slowest); }
  std::optional<double> swapped_error() const;
};

struct StudyTable {
  std::string type;
  bool delay = false;
  bool rise = false;
  std::vector<double> kit_slews;
  std::vector<double> kit_loads;
  std::vector<StudyPoint> points;
  // our arcs of the same pins that the match leaves out, one error series each
  std::vector<std::vector<double>> other_errors;
};

// one kit timing group and the arcs of ours that compare matches to it
struct StudyGroup {
  std::string output;
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  std::string when;
  std::vector<size_t> states;
  std::vector<size_t> others;
  std::vector<StudyTable> tables;

  std::string label() const;
};

struct MethodCheck {
  std::string name;
  std::string verdict;  // pass, fault or undecided
  std::string detail;
};

struct Study {
  std::string cell;
  std::string corner;
  std::vector<StudyArc> arcs;
  std::vector<StudyGroup> groups;
  std::vector<MethodCheck> checks;
  int outside = 0;
  int kit_zero = 0;
  int scalar_tables = 0;
  double compare_median_pct = 0;
};

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------
struct ErrorSummary {
  int count = 0;
  double median_signed_pct = 0;
  double median_abs_pct = 0;
  double low_pct = 0;
  double high_pct = 0;
};

// empty input gives a count of zero and no figures
ErrorSummary summarise(const std::vector<double>& errors);

// errors of the group, state by state or as compare takes them
enum class Quantity { all, delay, slew };
std::vector<double> state_errors(const StudyGroup& group, size_t state, Quantity quantity);
std::vector<double> slowest_errors(const StudyGroup& group, Quantity quantity);

// position in group.states of the state with the lowest median absolute
// error, ties to the earlier state; nullopt without points
std::optional<size_t> best_state(const StudyGroup& group);

// ----------------------------------------------------------------------------
// Steps
// ----------------------------------------------------------------------------
// Throws when either library lacks the cell, when no kit point can be
// compared, or when the slowest-state errors differ from compare's own at any
// point.
Study study_cell(const liberty::Library& kit, const liberty::Library& ours, const std::string& cell,
                 const std::string& corner);

struct StudySources {
  std::string command_line;
  std::string kit;
  std::string ours;
};

std::string study_report(const Study& study, const StudySources& sources);

}  // namespace peel::compare
