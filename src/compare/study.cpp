// ----------------------------------------------------------------------------
// study.cpp : per-arc breakdown of one cell's kit median
// ----------------------------------------------------------------------------
#include "compare/study.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "compare/compare.h"
#include "liberty/expression.h"
#include "liberty/interpolate.h"

namespace peel::compare {

using liberty::Cell;
using liberty::Expression;
using liberty::Group;
using liberty::Pin;
using liberty::Table;
using liberty::Timing;

namespace {

// ----------------------------------------------------------------------------
// Tables and arcs
// ----------------------------------------------------------------------------
using TableMember = std::optional<Table> Timing::*;

struct TableKind {
  const char* type;
  TableMember member;
  TableMember opposite;
  bool delay;
  bool rise;
};

// compare's order, which the point-for-point check relies on
const TableKind table_kinds[] = {
    {"cell_rise", &Timing::cell_rise, &Timing::cell_fall, true, true},
    {"cell_fall", &Timing::cell_fall, &Timing::cell_rise, true, false},
    {"rise_transition", &Timing::rise_transition, &Timing::fall_transition, false, true},
    {"fall_transition", &Timing::fall_transition, &Timing::rise_transition, false, false},
};

struct OurArc {
  size_t index;
  const Timing* timing;
};

// tables in ns and pF, as compare scales them
Cell scaled(const liberty::Library& library, const Cell& cell) {
  double time = library.time_unit_ns();
  double capacitance = library.capacitance_unit_pf();
  if (time == 1.0 && capacitance == 1.0) return cell;
  Cell result = cell;
  for (Pin& pin : result.pins)
    for (Timing& timing : pin.timing)
      for (auto* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition}) {
        if (!*table) continue;
        for (double& value : (*table)->index_1) value *= time;
        for (double& value : (*table)->index_2) value *= capacitance;
        for (auto& row : (*table)->values)
          for (double& value : row) value *= time;
      }
  return result;
}

// The same selection as compare's matching_arcs, kept here because compare
// does not export it. The point-for-point check catches any drift.
std::vector<OurArc> matching(const Timing& kit, const std::vector<OurArc>& ours) {
  std::vector<OurArc> chosen;
  if (kit.when.empty()) {
    chosen = ours;
  } else {
    Expression target = Expression::parse(kit.when);
    for (const OurArc& arc : ours)
      if (!arc.timing->when.empty() && liberty::implies(Expression::parse(arc.timing->when), target))
        chosen.push_back(arc);
    if (chosen.empty())
      for (const OurArc& arc : ours)
        if (arc.timing->when.empty()) chosen.push_back(arc);
  }

  if (kit.timing_sense == "positive_unate" || kit.timing_sense == "negative_unate") {
    std::vector<OurArc> same;
    for (const OurArc& arc : chosen)
      if (arc.timing->timing_sense == kit.timing_sense) same.push_back(arc);
    if (!same.empty()) chosen = same;
  }
  return chosen;
}

double slowest_value(const std::vector<const Table*>& tables, double slew, double load, size_t* which) {
  double worst = 0;
  for (size_t k = 0; k < tables.size(); ++k) {
    double value = liberty::interpolate(*tables[k], slew, load);
    if (k == 0 || value > worst) {
      worst = value;
      if (which) *which = k;
    }
  }
  return worst;
}

// ----------------------------------------------------------------------------
// Method checks
// ----------------------------------------------------------------------------
std::string unquoted(std::string text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"') text = text.substr(1, text.size() - 2);
  return text;
}

// Every delay and slew table of the cell must name a template whose first
// variable is the input slew and whose second is the load.
std::string template_problem(const liberty::Library& library, const std::string& cell) {
  const Group* group = library.find_cell(cell);
  if (!group) return "no cell " + cell;
  std::set<std::string> names;
  for (const Group* pin : group->children("pin"))
    for (const Group* timing : pin->children("timing"))
      for (const TableKind& kind : table_kinds)
        for (const Group* table : timing->children(kind.type)) names.insert(unquoted(table->first_arg()));

  for (const std::string& name : names) {
    if (name == "scalar") continue;
    const Group* templ = library.root().child("lu_table_template", name);
    if (!templ) return "template " + name + " is not defined";
    const liberty::Attribute* first = templ->find("variable_1");
    const liberty::Attribute* second = templ->find("variable_2");
    std::string one = first && !first->values.empty() ? unquoted(first->values[0]) : "";
    std::string two = second && !second->values.empty() ? unquoted(second->values[0]) : "";
    if (one != "input_net_transition" || two != "total_output_net_capacitance")
      return fmt::format("template {} has variable_1 \"{}\" and variable_2 \"{}\"", name, one, two);
  }
  return "";
}

MethodCheck check_templates(const liberty::Library& kit, const liberty::Library& ours, const std::string& cell) {
  MethodCheck check{"table axes", "pass", "index_1 is input_net_transition and index_2 is total_output_net_capacitance in both"};
  std::string kit_problem = template_problem(kit, cell);
  std::string our_problem = template_problem(ours, cell);
  if (!kit_problem.empty() || !our_problem.empty()) {
    check.verdict = "fault";
    check.detail = "kit: " + (kit_problem.empty() ? std::string("as expected") : kit_problem) +
                   ", ours: " + (our_problem.empty() ? std::string("as expected") : our_problem);
  }
  return check;
}

MethodCheck check_thresholds(const liberty::Library& kit, const liberty::Library& ours) {
  MethodCheck check{"thresholds", "pass", ""};
  Thresholds a;
  Thresholds b;
  try {
    a = liberty::kit_thresholds(kit);
    b = liberty::kit_thresholds(ours);
  } catch (const std::exception& error) {
    check.verdict = "undecided";
    check.detail = error.what();
    return check;
  }
  const ThresholdPct& x = a.pct;
  const ThresholdPct& y = b.pct;
  bool same = x.input_rise == y.input_rise && x.input_fall == y.input_fall && x.output_rise == y.output_rise &&
              x.output_fall == y.output_fall && x.slew_lower_rise == y.slew_lower_rise &&
              x.slew_lower_fall == y.slew_lower_fall && x.slew_upper_rise == y.slew_upper_rise &&
              x.slew_upper_fall == y.slew_upper_fall && a.slew_derate == b.slew_derate;
  std::string kit_text = fmt::format("delay {}/{}%, slew {}-{}% rise and {}-{}% fall, derate {}", x.input_rise,
                                     x.output_rise, x.slew_lower_rise, x.slew_upper_rise, x.slew_lower_fall,
                                     x.slew_upper_fall, a.slew_derate);
  std::string our_text = fmt::format("delay {}/{}%, slew {}-{}% rise and {}-{}% fall, derate {}", y.input_rise,
                                     y.output_rise, y.slew_lower_rise, y.slew_upper_rise, y.slew_lower_fall,
                                     y.slew_upper_fall, b.slew_derate);
  if (same) {
    check.detail = "both " + kit_text;
  } else {
    check.verdict = "fault";
    check.detail = "kit " + kit_text + ", ours " + our_text;
  }
  return check;
}

// Ramp length over the slew index, the same at every row, or a problem text.
std::optional<double> ramp_per_slew(const liberty::Library& library, std::string& problem) {
  std::vector<const Group*> waveforms = library.root().children("normalized_driver_waveform");
  if (waveforms.empty()) {
    problem = "no normalized_driver_waveform";
    return std::nullopt;
  }
  const Group& waveform = *waveforms.front();
  const liberty::Attribute* index_1 = waveform.find("index_1");
  const liberty::Attribute* index_2 = waveform.find("index_2");
  const liberty::Attribute* values = waveform.find("values");
  if (!index_1 || !index_2 || !values) {
    problem = "normalized_driver_waveform lacks an index or its values";
    return std::nullopt;
  }
  std::vector<double> slews = liberty::parse_number_list(index_1->values, library.file(), index_1->line);
  std::vector<double> levels = liberty::parse_number_list(index_2->values, library.file(), index_2->line);
  std::vector<double> times = liberty::parse_number_list(values->values, library.file(), values->line);
  if (slews.empty() || levels.size() < 2 || times.size() != slews.size() * levels.size() || levels.front() != 0 ||
      levels.back() != 1) {
    problem = "normalized_driver_waveform is not a 0 to 1 table over the slew index";
    return std::nullopt;
  }
  std::optional<double> ratio;
  for (size_t i = 0; i < slews.size(); ++i) {
    const double* row = &times[i * levels.size()];
    double full = row[levels.size() - 1] - row[0];
    for (size_t j = 1; j + 1 < levels.size(); ++j)
      if (std::abs(row[j] - row[0] - levels[j] * full) > 1e-6 * full + 1e-12) {
        problem = fmt::format("driver waveform at slew {} is not a straight ramp", slews[i]);
        return std::nullopt;
      }
    double value = full / slews[i];
    if (ratio && std::abs(value - *ratio) > 1e-4 * *ratio) {
      problem = fmt::format("ramp over slew is {:.4f} at slew {} and {:.4f} at the first", value, slews[i], *ratio);
      return std::nullopt;
    }
    if (!ratio) ratio = value;
  }
  return ratio;
}

MethodCheck check_ramp(const liberty::Library& kit, const liberty::Library& ours) {
  MethodCheck check{"input ramp", "pass", ""};
  std::string kit_problem;
  std::string our_problem;
  std::optional<double> kit_ratio = ramp_per_slew(kit, kit_problem);
  std::optional<double> our_ratio = ramp_per_slew(ours, our_problem);
  if (!kit_ratio || !our_ratio) {
    check.verdict = "undecided";
    check.detail = "kit: " + (kit_ratio ? std::string("a ramp") : kit_problem) + ", ours: " +
                   (our_ratio ? std::string("a ramp") : our_problem);
  } else if (std::abs(*kit_ratio - *our_ratio) > 1e-3 * *kit_ratio) {
    check.verdict = "fault";
    check.detail = fmt::format("full ramp over input slew is {:.4f} in the kit and {:.4f} in ours", *kit_ratio, *our_ratio);
  } else {
    check.detail = fmt::format("both drive a straight ramp of {:.4f} times the input slew", *kit_ratio);
  }
  return check;
}

MethodCheck check_pairing(const Study& study, const std::vector<std::string>& problems) {
  MethodCheck check{"pairing", "pass", ""};
  std::vector<int> uses(study.arcs.size(), 0);
  for (const StudyGroup& group : study.groups)
    for (size_t state : group.states) ++uses[state];
  // an arc of ours under several kit groups is normal where the kit splits states more finely
  std::vector<std::string> faults = problems;
  int shared = 0;
  for (size_t i = 0; i < study.arcs.size(); ++i) {
    if (uses[i] == 0) faults.push_back(study.arcs[i].label() + " is matched to no kit group");
    shared += uses[i] > 1;
  }
  for (const StudyGroup& group : study.groups)
    for (size_t state : group.states) {
      const StudyArc& arc = study.arcs[state];
      bool unate = group.timing_sense == "positive_unate" || group.timing_sense == "negative_unate";
      if (arc.output != group.output || arc.related_pin != group.related_pin ||
          (unate && arc.timing_sense != group.timing_sense))
        faults.push_back(fmt::format("{} is matched to {}", arc.label(), group.label()));
    }
  if (faults.empty() && shared == 0) {
    check.detail = fmt::format("each of {} arcs of ours is matched to exactly one of {} kit groups of the same pins and sense",
                               study.arcs.size(), study.groups.size());
  } else if (faults.empty()) {
    check.detail = fmt::format("all {} arcs of ours are matched to kit groups of the same pins and sense, {} to more than one",
                               study.arcs.size(), shared);
  } else {
    check.verdict = "fault";
    for (const std::string& fault : faults) check.detail += (check.detail.empty() ? "" : "; ") + fault;
  }
  return check;
}

// Spread left after one common scale factor: median |ours / (r kit) - 1|,
// with r the median of ours / kit. A model offset moves the level of a
// table and leaves this figure small, a table of the wrong edge does not.
double shape_pct(const std::vector<double>& errors) {
  std::vector<double> ratios;
  for (double error : errors) ratios.push_back(1.0 + error);
  double scale = median(ratios);
  std::vector<double> residuals;
  for (double ratio : ratios) residuals.push_back(std::abs(ratio / scale - 1.0));
  return 100.0 * median(residuals);
}

// A table whose kit values are tracked better by our opposite edge, in level
// and in shape alike, points to swapped edges.
MethodCheck check_edges(const Study& study) {
  MethodCheck check{"edges", "pass", ""};
  int tables = 0;
  int swapped_better = 0;
  std::vector<std::string> cases;
  for (const StudyGroup& group : study.groups)
    for (const StudyTable& table : group.tables) {
      std::vector<double> straight;
      std::vector<double> swapped;
      for (const StudyPoint& point : table.points) {
        if (!point.swapped_error()) continue;
        straight.push_back(point.slowest_error());
        swapped.push_back(*point.swapped_error());
      }
      if (straight.empty()) continue;
      ++tables;
      double straight_level = summarise(straight).median_abs_pct;
      double swapped_level = summarise(swapped).median_abs_pct;
      double straight_shape = shape_pct(straight);
      double swapped_shape = shape_pct(swapped);
      if (swapped_level < straight_level && swapped_shape < straight_shape) {
        ++swapped_better;
        cases.push_back(fmt::format("{} {} level {:.1f}% against {:.1f}%, shape {:.1f}% against {:.1f}%", group.label(),
                                    table.type, swapped_level, straight_level, swapped_shape, straight_shape));
      }
    }
  if (tables == 0) {
    check.verdict = "undecided";
    check.detail = "no table of ours has both edges at the compared points";
  } else if (swapped_better == 0) {
    check.detail = fmt::format("in all {} tables our own edge tracks the kit better than our opposite edge in level or shape", tables);
  } else {
    check.verdict = swapped_better * 2 > tables ? "fault" : "undecided";
    check.detail = fmt::format("our opposite edge tracks better in level and shape in {} of {} tables:", swapped_better, tables);
    for (const std::string& text : cases) check.detail += " " + text + ";";
    check.detail.pop_back();
  }
  return check;
}

// median over the group's tables of each table's shape figure
double group_shape_pct(const StudyGroup& group, const std::vector<std::vector<double>>& errors_per_table) {
  std::vector<double> shapes;
  for (size_t t = 0; t < group.tables.size(); ++t)
    if (!errors_per_table[t].empty()) shapes.push_back(shape_pct(errors_per_table[t]));
  return shapes.empty() ? 0.0 : median(shapes);
}

// An arc of ours that the match leaves out (the other sense) and that tracks
// a kit group better than every matched state, in level and in shape alike,
// points to a swapped sense.
MethodCheck check_senses(const Study& study) {
  MethodCheck check{"senses", "pass", ""};
  int compared = 0;
  std::vector<std::string> cases;
  for (const StudyGroup& group : study.groups) {
    if (group.others.empty() || group.tables.empty()) continue;
    ++compared;

    double matched_level = 0;
    double matched_shape = 0;
    for (size_t state = 0; state < group.states.size(); ++state) {
      std::vector<std::vector<double>> per_table;
      for (const StudyTable& table : group.tables) {
        per_table.emplace_back();
        for (const StudyPoint& point : table.points) per_table.back().push_back(point.error(state));
      }
      double level = summarise(state_errors(group, state, Quantity::all)).median_abs_pct;
      double shape = group_shape_pct(group, per_table);
      matched_level = state == 0 ? level : std::min(matched_level, level);
      matched_shape = state == 0 ? shape : std::min(matched_shape, shape);
    }

    for (size_t k = 0; k < group.others.size(); ++k) {
      std::vector<std::vector<double>> per_table;
      std::vector<double> errors;
      for (const StudyTable& table : group.tables) {
        per_table.push_back(table.other_errors[k]);
        errors.insert(errors.end(), table.other_errors[k].begin(), table.other_errors[k].end());
      }
      if (errors.empty()) continue;
      double level = summarise(errors).median_abs_pct;
      double shape = group_shape_pct(group, per_table);
      if (level < matched_level && shape < matched_shape)
        cases.push_back(fmt::format("{} tracks {} at level {:.1f}% and shape {:.1f}%, its matched states at best {:.1f}% and {:.1f}%",
                                    study.arcs[group.others[k]].label(), group.label(), level, shape, matched_level,
                                    matched_shape));
    }
  }
  if (compared == 0) {
    check.detail = "no kit group leaves an arc of the same pins unmatched";
  } else if (cases.empty()) {
    check.detail = fmt::format("in all {} kit groups with arcs of the other sense, a matched state tracks better in level or shape",
                               compared);
  } else {
    check.verdict = "fault";
    for (const std::string& text : cases) check.detail += (check.detail.empty() ? "" : "; ") + text;
  }
  return check;
}

// ----------------------------------------------------------------------------
// Report helpers
// ----------------------------------------------------------------------------
std::string pct(double value) { return fmt::format("{:+.2f}", value); }
std::string abs_pct(double value) { return fmt::format("{:.2f}", value); }

std::string summary_columns(const ErrorSummary& summary) {
  if (summary.count == 0) return fmt::format("{:>6} {:>8} {:>8}", 0, "-", "-");
  return fmt::format("{:>6} {:>8} {:>8}", summary.count, pct(summary.median_signed_pct), abs_pct(summary.median_abs_pct));
}

std::string rule(const std::string& title) {
  return fmt::format("\n{}\n{}\n", title, std::string(title.size(), '='));
}

std::string sub_rule(const std::string& title) {
  return fmt::format("\n{}\n{}\n", title, std::string(title.size(), '-'));
}

}  // namespace

// ----------------------------------------------------------------------------
// Labels and figures
// ----------------------------------------------------------------------------
std::string StudyArc::label() const {
  return related_pin + " -> " + output + (when.empty() ? "" : " when " + when);
}

std::string StudyGroup::label() const {
  std::string sense = timing_sense == "positive_unate" ? "positive" : timing_sense == "negative_unate" ? "negative" : timing_sense;
  return related_pin + " -> " + output + " " + sense + (when.empty() ? "" : " when " + when);
}

double StudyPoint::error(size_t state) const { return (ours.at(state) - kit) / std::abs(kit); }

std::optional<double> StudyPoint::swapped_error() const {
  if (!swapped) return std::nullopt;
  return (*swapped - kit) / std::abs(kit);
}

ErrorSummary summarise(const std::vector<double>& errors) {
  ErrorSummary summary;
  summary.count = static_cast<int>(errors.size());
  if (errors.empty()) return summary;
  std::vector<double> magnitudes;
  for (double error : errors) magnitudes.push_back(std::abs(error));
  summary.median_signed_pct = 100.0 * median(errors);
  summary.median_abs_pct = 100.0 * median(magnitudes);
  summary.low_pct = 100.0 * *std::min_element(errors.begin(), errors.end());
  summary.high_pct = 100.0 * *std::max_element(errors.begin(), errors.end());
  return summary;
}

namespace {

bool wanted(const StudyTable& table, Quantity quantity) {
  return quantity == Quantity::all || (quantity == Quantity::delay) == table.delay;
}

}  // namespace

std::vector<double> state_errors(const StudyGroup& group, size_t state, Quantity quantity) {
  std::vector<double> errors;
  for (const StudyTable& table : group.tables)
    if (wanted(table, quantity))
      for (const StudyPoint& point : table.points) errors.push_back(point.error(state));
  return errors;
}

std::vector<double> slowest_errors(const StudyGroup& group, Quantity quantity) {
  std::vector<double> errors;
  for (const StudyTable& table : group.tables)
    if (wanted(table, quantity))
      for (const StudyPoint& point : table.points) errors.push_back(point.slowest_error());
  return errors;
}

std::optional<size_t> best_state(const StudyGroup& group) {
  std::optional<size_t> chosen;
  double chosen_median = 0;
  for (size_t state = 0; state < group.states.size(); ++state) {
    std::vector<double> errors = state_errors(group, state, Quantity::all);
    if (errors.empty()) continue;
    double value = summarise(errors).median_abs_pct;
    if (!chosen || value < chosen_median) {
      chosen = state;
      chosen_median = value;
    }
  }
  return chosen;
}

// ----------------------------------------------------------------------------
// Study
// ----------------------------------------------------------------------------
Study study_cell(const liberty::Library& kit_library, const liberty::Library& our_library, const std::string& cell,
                 const std::string& corner) {
  if (!kit_library.find_cell(cell)) throw std::runtime_error("the kit has no cell " + cell);
  if (!our_library.find_cell(cell)) throw std::runtime_error(our_library.file() + " has no cell " + cell);
  Cell kit = scaled(kit_library, kit_library.cell(cell));
  Cell ours = scaled(our_library, our_library.cell(cell));

  Study study;
  study.cell = cell;
  study.corner = corner;

  // our arcs by pins and type
  std::map<std::tuple<std::string, std::string, std::string>, std::vector<OurArc>> our_arcs;
  for (const Pin& pin : ours.pins)
    for (const Timing& timing : pin.timing) {
      our_arcs[{timing.related_pin, pin.name, timing.timing_type}].push_back({study.arcs.size(), &timing});
      study.arcs.push_back({pin.name, timing.related_pin, timing.timing_sense, timing.when});
    }

  std::vector<std::string> problems;
  std::vector<double> delay_errors;
  std::vector<double> slew_errors;
  for (const Pin& pin : kit.pins) {
    for (const Timing& kit_timing : pin.timing) {
      auto found = our_arcs.find({kit_timing.related_pin, pin.name, kit_timing.timing_type});
      StudyGroup group;
      group.output = pin.name;
      group.related_pin = kit_timing.related_pin;
      group.timing_type = kit_timing.timing_type;
      group.timing_sense = kit_timing.timing_sense;
      group.when = kit_timing.when;
      if (found == our_arcs.end()) {
        problems.push_back(group.label() + " has no arc of ours");
        continue;
      }
      std::vector<OurArc> chosen = matching(kit_timing, found->second);
      if (chosen.empty()) {
        problems.push_back(group.label() + " matches no state of ours");
        continue;
      }
      for (const OurArc& arc : chosen) group.states.push_back(arc.index);
      std::vector<const Timing*> left_out;
      for (const OurArc& arc : found->second)
        if (std::none_of(chosen.begin(), chosen.end(), [&](const OurArc& c) { return c.index == arc.index; })) {
          group.others.push_back(arc.index);
          left_out.push_back(arc.timing);
        }

      for (const TableKind& kind : table_kinds) {
        const std::optional<Table>& kit_table = kit_timing.*(kind.member);
        std::vector<const Table*> tables;
        std::vector<const Table*> opposite;
        for (const OurArc& arc : chosen) {
          if (arc.timing->*(kind.member)) tables.push_back(&*(arc.timing->*(kind.member)));
          if (arc.timing->*(kind.opposite)) opposite.push_back(&*(arc.timing->*(kind.opposite)));
        }
        if (!kit_table) {
          if (!tables.empty()) problems.push_back(fmt::format("{} {} is only in ours", group.label(), kind.type));
          continue;
        }
        if (kit_table->index_1.empty() || kit_table->index_2.empty()) {
          ++study.scalar_tables;
          continue;
        }
        if (tables.empty()) {
          problems.push_back(fmt::format("{} {} is only in the kit", group.label(), kind.type));
          continue;
        }
        // a state without the table would drop out of the slowest pick point by point
        if (tables.size() != chosen.size())
          throw std::runtime_error(fmt::format("{} {}: not every matched state of ours holds the table", group.label(), kind.type));
        bool swap_known = opposite.size() == chosen.size();

        StudyTable table;
        table.type = kind.type;
        table.delay = kind.delay;
        table.rise = kind.rise;
        table.kit_slews = kit_table->index_1;
        table.kit_loads = kit_table->index_2;
        table.other_errors.resize(left_out.size());
        for (size_t i = 0; i < kit_table->index_1.size(); ++i) {
          for (size_t j = 0; j < kit_table->index_2.size(); ++j) {
            double slew = kit_table->index_1[i];
            double load = kit_table->index_2[j];
            bool inside = std::all_of(tables.begin(), tables.end(), [&](const Table* t) {
              return liberty::inside_axis(t->index_1, slew) && liberty::inside_axis(t->index_2, load);
            });
            if (!inside) {
              ++study.outside;
              continue;
            }
            StudyPoint point;
            point.slew_index = i;
            point.load_index = j;
            point.kit = kit_table->values[i][j];
            if (point.kit == 0) {
              ++study.kit_zero;
              continue;
            }
            for (const Table* t : tables) point.ours.push_back(liberty::interpolate(*t, slew, load));
            slowest_value(tables, slew, load, &point.slowest);
            if (swap_known) point.swapped = slowest_value(opposite, slew, load, nullptr);
            for (size_t k = 0; k < left_out.size(); ++k) {
              const std::optional<Table>& other = left_out[k]->*(kind.member);
              if (other) table.other_errors[k].push_back((liberty::interpolate(*other, slew, load) - point.kit) / std::abs(point.kit));
            }
            (kind.delay ? delay_errors : slew_errors).push_back(point.slowest_error());
            table.points.push_back(std::move(point));
          }
        }
        group.tables.push_back(std::move(table));
      }
      study.groups.push_back(std::move(group));
    }
  }
  if (delay_errors.empty() && slew_errors.empty()) throw std::runtime_error("no kit point of " + cell + " could be compared");

  // compare's own figures, point for point
  Comparison comparison = compare_libraries(kit_library, {our_library}, corner, 0.0);
  const CellResult* result = nullptr;
  for (const CellResult& entry : comparison.cells)
    if (entry.cell == cell) result = &entry;
  if (!result || !result->median_pct) throw std::runtime_error("compare gives no median for " + cell);
  auto same = [](const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) return false;
    for (size_t i = 0; i < a.size(); ++i)
      if (std::abs(a[i] - b[i]) > 1e-12) return false;
    return true;
  };
  if (!same(delay_errors, result->delay_errors) || !same(slew_errors, result->slew_errors) ||
      study.outside != result->outside || study.kit_zero != result->kit_zero)
    throw std::runtime_error("the study's slowest-state errors of " + cell + " differ from compare's");
  study.compare_median_pct = *result->median_pct;

  study.checks.push_back({"compare", "pass",
                          fmt::format("slowest-state errors equal compare's at all {} points, median {:.2f}%",
                                      delay_errors.size() + slew_errors.size(), study.compare_median_pct)});
  study.checks.push_back(check_pairing(study, problems));
  study.checks.push_back(check_senses(study));
  study.checks.push_back(check_edges(study));
  study.checks.push_back(check_templates(kit_library, our_library, cell));
  study.checks.push_back(check_thresholds(kit_library, our_library));
  study.checks.push_back(check_ramp(kit_library, our_library));
  return study;
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------
namespace {

struct Collected {
  std::vector<double> delay;
  std::vector<double> slew;
};

void add_state(Collected& collected, const StudyGroup& group, size_t state) {
  auto delay = state_errors(group, state, Quantity::delay);
  auto slew = state_errors(group, state, Quantity::slew);
  collected.delay.insert(collected.delay.end(), delay.begin(), delay.end());
  collected.slew.insert(collected.slew.end(), slew.begin(), slew.end());
}

std::string section_method(const Study& study, int points) {
  std::string out = rule("1 Method");
  out += "Every kit timing group of the cell is matched to the arcs of ours with the\n"
         "same pins, type and sense, and with a state that implies the kit's `when`\n"
         "where it has one, as compare matches them. Each of our tables is interpolated\n"
         "at the kit's index points inside its range. Compare takes the largest of the\n"
         "matched states at each point (the slowest state). The error is\n"
         "(ours - kit) / |kit|, and \"|e|\" is the median of its magnitude, the figure\n"
         "that the kit-median gate bounds. Single-state figures use the same points.\n";
  out += "\nThe inputs give the following counts.\n\n";
  out += fmt::format("  {:<34} {:>8}\n", "kit timing groups matched", study.groups.size());
  out += fmt::format("  {:<34} {:>8}\n", "arcs of ours", study.arcs.size());
  out += fmt::format("  {:<34} {:>8}\n", "kit points compared", points);
  out += fmt::format("  {:<34} {:>8}\n", "kit points outside our range", study.outside);
  out += fmt::format("  {:<34} {:>8}\n", "kit points of value zero", study.kit_zero);
  out += fmt::format("  {:<34} {:>8}\n", "scalar kit tables", study.scalar_tables);
  out += fmt::format("  {:<34} {:>8.2f}\n", "compare's kit median, %", study.compare_median_pct);
  return out;
}

std::string section_checks(const Study& study) {
  std::string out = rule("2 Method checks");
  out += "Each check below looks for one way in which the comparison itself could be\n"
         "wrong. A check that cannot be decided is never counted as a pass.\n\n";
  out += fmt::format("  {:<12} {:<10} {}\n", "check", "verdict", "detail");
  for (const MethodCheck& check : study.checks)
    out += fmt::format("  {:<12} {:<10} {}\n", check.name, check.verdict, check.detail);
  int faults = 0;
  int undecided = 0;
  for (const MethodCheck& check : study.checks) {
    faults += check.verdict == "fault";
    undecided += check.verdict == "undecided";
  }
  if (faults == 0 && undecided == 0)
    out += "\nNo check finds a fault in the method.\n";
  else
    out += fmt::format("\n{} checks find a fault and {} are undecided.\n", faults, undecided);
  return out;
}

std::string section_arcs(const Study& study) {
  std::string out = rule("3 Errors per arc");
  out += "Each arc of ours is compared alone with the kit group it is matched to. The\n"
         "last column counts the points at which compare takes this state as the slowest.\n\n";
  out += fmt::format("  {:<24} {:<9} {:>5}  {:>6} {:>8} {:>8}  {:>6} {:>8} {:>8}  {:>7}\n", "arc", "sense", "group",
                     "delay", "signed", "|e|", "slew", "signed", "|e|", "slowest");
  for (size_t index = 0; index < study.arcs.size(); ++index) {
    Collected collected;
    std::string groups;
    int slowest = 0;
    int points = 0;
    for (size_t g = 0; g < study.groups.size(); ++g) {
      const StudyGroup& group = study.groups[g];
      for (size_t state = 0; state < group.states.size(); ++state) {
        if (group.states[state] != index) continue;
        add_state(collected, group, state);
        groups += (groups.empty() ? "" : ",") + std::to_string(g + 1);
        for (const StudyTable& table : group.tables)
          for (const StudyPoint& point : table.points) {
            ++points;
            slowest += point.slowest == state;
          }
      }
    }
    const StudyArc& arc = study.arcs[index];
    std::string sense = arc.timing_sense == "positive_unate" ? "positive" : arc.timing_sense == "negative_unate" ? "negative" : arc.timing_sense;
    out += fmt::format("  {:<24} {:<9} {:>5}  {}  {}  {:>7}\n", arc.label(), sense, groups.empty() ? "none" : groups,
                       summary_columns(summarise(collected.delay)), summary_columns(summarise(collected.slew)),
                       fmt::format("{}/{}", slowest, points));
  }
  return out;
}

std::string section_outputs(const Study& study) {
  std::string out = rule("4 Errors per output and edge");
  out += "The table below splits compare's own figures, the slowest state at each point,\n"
         "by output and by output edge. The shape column is the median spread left\n"
         "after one common scale factor, median |ours / (r kit) - 1| with r the median\n"
         "of ours / kit. It is small where a row differs from the kit by a factor only.\n\n";
  out += fmt::format("  {:<8} {:<12} {:>6} {:>8} {:>8} {:>8} {:>8} {:>8}\n", "output", "table", "points", "signed", "|e|",
                     "lowest", "highest", "shape");
  std::vector<std::string> outputs;
  for (const StudyGroup& group : study.groups)
    if (std::find(outputs.begin(), outputs.end(), group.output) == outputs.end()) outputs.push_back(group.output);

  auto line = [&](const std::string& output, const std::string& name, const std::vector<double>& errors, bool shape) {
    ErrorSummary summary = summarise(errors);
    if (summary.count == 0) return fmt::format("  {:<8} {:<12} {:>6}\n", output, name, 0);
    return fmt::format("  {:<8} {:<12} {:>6} {:>8} {:>8} {:>8} {:>8} {:>8}\n", output, name, summary.count,
                       pct(summary.median_signed_pct), abs_pct(summary.median_abs_pct), pct(summary.low_pct),
                       pct(summary.high_pct), shape ? abs_pct(shape_pct(errors)) : "-");
  };
  std::vector<double> cell_errors;
  for (const std::string& output : outputs) {
    std::vector<double> output_errors;
    for (bool delay : {true, false})
      for (bool rise : {true, false}) {
        std::vector<double> errors;
        for (const StudyGroup& group : study.groups)
          if (group.output == output)
            for (const StudyTable& table : group.tables)
              if (table.delay == delay && table.rise == rise)
                for (const StudyPoint& point : table.points) errors.push_back(point.slowest_error());
        output_errors.insert(output_errors.end(), errors.begin(), errors.end());
        out += line(output, std::string(delay ? "delay " : "slew ") + (rise ? "rise" : "fall"), errors, true);
      }
    out += line(output, "all", output_errors, false);
    cell_errors.insert(cell_errors.end(), output_errors.begin(), output_errors.end());
  }
  out += line("cell", "all", cell_errors, false);

  out += "\nThe next table gives the same figures for each kit group and table, next to\n"
         "the figures that our opposite edge would give against the same kit table (the\n"
         "evidence of the edges check).\n\n";
  out += fmt::format("  {:<26} {:<16} {:>6} {:>8} {:>8} {:>8}  {:>9} {:>8}\n", "kit group", "table", "points", "signed",
                     "|e|", "shape", "opposite", "shape");
  for (const StudyGroup& group : study.groups)
    for (const StudyTable& table : group.tables) {
      std::vector<double> errors;
      std::vector<double> opposite;
      for (const StudyPoint& point : table.points) {
        errors.push_back(point.slowest_error());
        if (point.swapped_error()) opposite.push_back(*point.swapped_error());
      }
      if (errors.empty()) continue;
      ErrorSummary summary = summarise(errors);
      bool known = opposite.size() == errors.size();
      out += fmt::format("  {:<26} {:<16} {:>6} {:>8} {:>8} {:>8}  {:>9} {:>8}\n", group.label(), table.type,
                         summary.count, pct(summary.median_signed_pct), abs_pct(summary.median_abs_pct),
                         abs_pct(shape_pct(errors)), known ? abs_pct(summarise(opposite).median_abs_pct) : "-",
                         known ? abs_pct(shape_pct(opposite)) : "-");
    }
  return out;
}

std::string section_side_states(const Study& study) {
  std::string out = rule("5 Errors per side state");
  out += "Arcs of the same switching pin and side state are taken together over both\n"
         "outputs, each arc alone as in section 3.\n\n";
  out += fmt::format("  {:<5} {:<12} {:<10}  {:>6} {:>8} {:>8}  {:>6} {:>8} {:>8}\n", "pin", "side state", "outputs",
                     "delay", "signed", "|e|", "slew", "signed", "|e|");
  std::vector<std::pair<std::string, std::string>> keys;
  for (const StudyArc& arc : study.arcs)
    if (std::find(keys.begin(), keys.end(), std::make_pair(arc.related_pin, arc.when)) == keys.end())
      keys.push_back({arc.related_pin, arc.when});
  std::stable_sort(keys.begin(), keys.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  for (const auto& [related, when] : keys) {
    Collected collected;
    std::string outputs;
    for (const StudyGroup& group : study.groups)
      for (size_t state = 0; state < group.states.size(); ++state) {
        const StudyArc& arc = study.arcs[group.states[state]];
        if (arc.related_pin != related || arc.when != when) continue;
        add_state(collected, group, state);
        if (outputs.find(arc.output) == std::string::npos) outputs += (outputs.empty() ? "" : ",") + arc.output;
      }
    out += fmt::format("  {:<5} {:<12} {:<10}  {}  {}\n", related, when.empty() ? "any" : when, outputs,
                       summary_columns(summarise(collected.delay)), summary_columns(summarise(collected.slew)));
  }
  return out;
}

std::string section_groups(const Study& study) {
  std::string out = rule("6 Kit groups, slowest state against single states");
  out += "For each kit group the table gives compare's slowest-state figure and the\n"
         "figure of each matched state of ours alone, over the same points. The best\n"
         "state is the one of lowest |e| over delay and slew together.\n\n";
  out += fmt::format("  {:>3} {:<26} {:<18} {:>6} {:>8} {:>8} {:>8} {:>8}\n", "#", "kit group", "state", "points",
                     "signed", "|e|", "delay", "slew");
  std::vector<std::string> verdicts;
  std::vector<double> slowest_all;
  std::vector<double> fastest_all;
  std::vector<double> best_all;
  int better = 0;
  for (size_t g = 0; g < study.groups.size(); ++g) {
    const StudyGroup& group = study.groups[g];
    auto row = [&](const std::string& number, const std::string& label, const std::string& state,
                   const std::vector<double>& all, const std::vector<double>& delay, const std::vector<double>& slew) {
      ErrorSummary summary = summarise(all);
      ErrorSummary d = summarise(delay);
      ErrorSummary s = summarise(slew);
      return fmt::format("  {:>3} {:<26} {:<18} {:>6} {:>8} {:>8} {:>8} {:>8}\n", number, label, state, summary.count,
                         summary.count ? pct(summary.median_signed_pct) : "-", summary.count ? abs_pct(summary.median_abs_pct) : "-",
                         d.count ? abs_pct(d.median_abs_pct) : "-", s.count ? abs_pct(s.median_abs_pct) : "-");
    };
    std::vector<double> slowest = slowest_errors(group, Quantity::all);
    out += row(std::to_string(g + 1), group.label(), "slowest (compare)", slowest, slowest_errors(group, Quantity::delay),
               slowest_errors(group, Quantity::slew));
    for (size_t state = 0; state < group.states.size(); ++state) {
      const std::string& when = study.arcs[group.states[state]].when;
      out += row("", "", when.empty() ? "no when" : when, state_errors(group, state, Quantity::all),
                 state_errors(group, state, Quantity::delay), state_errors(group, state, Quantity::slew));
    }

    slowest_all.insert(slowest_all.end(), slowest.begin(), slowest.end());
    for (const StudyTable& table : group.tables)
      for (const StudyPoint& point : table.points) {
        size_t fastest = std::min_element(point.ours.begin(), point.ours.end()) - point.ours.begin();
        fastest_all.push_back(point.error(fastest));
      }
    std::optional<size_t> best = best_state(group);
    if (!best) continue;
    std::vector<double> best_errors = state_errors(group, *best, Quantity::all);
    best_all.insert(best_all.end(), best_errors.begin(), best_errors.end());
    double best_median = summarise(best_errors).median_abs_pct;
    double slowest_median = summarise(slowest).median_abs_pct;
    const std::string& when = study.arcs[group.states[*best]].when;
    if (group.states.size() < 2) {
      verdicts.push_back(fmt::format("Group {} has one matched state, so the slowest is that state.", g + 1));
    } else if (best_median < slowest_median) {
      ++better;
      verdicts.push_back(fmt::format("Group {}: state {} tracks the kit better than the slowest state ({:.2f}% against {:.2f}%).",
                                     g + 1, when, best_median, slowest_median));
    } else {
      verdicts.push_back(fmt::format("Group {}: no single state tracks the kit better than the slowest state ({:.2f}%).", g + 1,
                                     slowest_median));
    }
  }
  out += "\n";
  for (const std::string& verdict : verdicts) out += verdict + "\n";
  out += fmt::format("\nA single state tracks the kit better than the slowest state in {} of {} groups.\n", better,
                     study.groups.size());

  out += "\nThe cell's median over all groups follows for three choices of state. Only the\n"
         "first is the gate. The third is chosen against the kit and is given to size the\n"
         "effect of the state, never as a rule.\n\n";
  out += fmt::format("  {:<44} {:>8}\n", "choice", "|e|");
  out += fmt::format("  {:<44} {:>8}\n", "slowest state at each point (compare)", abs_pct(summarise(slowest_all).median_abs_pct));
  out += fmt::format("  {:<44} {:>8}\n", "fastest state at each point", abs_pct(summarise(fastest_all).median_abs_pct));
  out += fmt::format("  {:<44} {:>8}\n", "best single state per group", abs_pct(summarise(best_all).median_abs_pct));
  return out;
}

std::string split_part(const Study& study, bool delay) {
  std::string out;
  std::vector<double> errors;
  for (const StudyGroup& group : study.groups)
    for (const StudyTable& table : group.tables)
      if (table.delay == delay)
        for (const StudyPoint& point : table.points) errors.push_back(point.slowest_error());
  std::vector<double> below;
  std::vector<double> above;
  for (double error : errors) (error < 0 ? below : above).push_back(error);
  ErrorSummary low = summarise(below);
  ErrorSummary high = summarise(above);
  std::string name = delay ? "delay" : "slew";
  out += sub_rule(fmt::format("7.{} {}", delay ? 1 : 2, delay ? "Delay" : "Slew"));
  out += fmt::format("Of {} {} points, {} lie below zero", errors.size(), name, below.size());
  if (low.count) out += fmt::format(" (median {:+.2f}%, {:+.2f}% to {:+.2f}%)", low.median_signed_pct, low.low_pct, low.high_pct);
  out += fmt::format("\nand {} at or above zero", above.size());
  if (high.count) out += fmt::format(" (median {:+.2f}%, {:+.2f}% to {:+.2f}%)", high.median_signed_pct, high.low_pct, high.high_pct);
  out += ".\nThe counts below give where each part comes from.\n\n";

  out += fmt::format("  {:<26} {:<6} {:>7} {:>7}\n", "kit group", "edge", "below", "above");
  std::map<std::string, std::pair<int, int>> by_output_edge;
  for (const StudyGroup& group : study.groups)
    for (const StudyTable& table : group.tables) {
      if (table.delay != delay) continue;
      int low_count = 0;
      int high_count = 0;
      for (const StudyPoint& point : table.points) (point.slowest_error() < 0 ? low_count : high_count)++;
      out += fmt::format("  {:<26} {:<6} {:>7} {:>7}\n", group.label(), table.rise ? "rise" : "fall", low_count, high_count);
      auto& entry = by_output_edge[group.output + " " + (table.rise ? "rise" : "fall")];
      entry.first += low_count;
      entry.second += high_count;
    }
  out += "\n";
  out += fmt::format("  {:<26} {:<6} {:>7} {:>7}\n", "output and edge", "", "below", "above");
  for (const auto& [key, counts] : by_output_edge)
    out += fmt::format("  {:<26} {:<6} {:>7} {:>7}\n", key, "", counts.first, counts.second);

  out += "\nThe state that compare takes at each point is counted per arc below.\n\n";
  out += fmt::format("  {:<26} {:<6} {:>7} {:>7}\n", "slowest arc", "edge", "below", "above");
  for (size_t index = 0; index < study.arcs.size(); ++index)
    for (bool rise : {true, false}) {
      int low_count = 0;
      int high_count = 0;
      for (const StudyGroup& group : study.groups)
        for (const StudyTable& table : group.tables) {
          if (table.delay != delay || table.rise != rise) continue;
          for (const StudyPoint& point : table.points)
            if (group.states[point.slowest] == index) (point.slowest_error() < 0 ? low_count : high_count)++;
        }
      if (low_count + high_count == 0) continue;
      out += fmt::format("  {:<26} {:<6} {:>7} {:>7}\n", study.arcs[index].label(), rise ? "rise" : "fall", low_count,
                         high_count);
    }
  return out;
}

std::string section_split(const Study& study) {
  std::string out = rule("7 Split of the errors by sign");
  out += "Compare's figures are split into the points below zero (ours faster than the\n"
         "kit) and those at or above zero, for delay and slew apart.\n";
  out += split_part(study, true);
  out += split_part(study, false);
  return out;
}

std::string section_index(const Study& study) {
  std::string out = rule("8 Error over the kit index");
  out += "A table read at the wrong index shows as a step or a reversal across the kit's\n"
         "index. The median signed error of compare's figures over all groups is given\n"
         "below for each kit input slew (rows, ns) and load (columns, pF), one table for\n"
         "each quantity and output edge.\n";
  for (bool delay : {true, false})
    for (bool rise : {true, false}) {
      std::map<std::pair<size_t, size_t>, std::vector<double>> cells;
      std::vector<double> slews;
      std::vector<double> loads;
      for (const StudyGroup& group : study.groups)
        for (const StudyTable& table : group.tables) {
          if (table.delay != delay || table.rise != rise) continue;
          if (slews.empty()) {
            slews = table.kit_slews;
            loads = table.kit_loads;
          }
          for (const StudyPoint& point : table.points)
            cells[{point.slew_index, point.load_index}].push_back(point.slowest_error());
        }
      if (cells.empty()) continue;
      std::set<size_t> rows;
      std::set<size_t> columns;
      for (const auto& [key, values] : cells) {
        rows.insert(key.first);
        columns.insert(key.second);
      }
      out += fmt::format("\n  {:<10}", std::string(delay ? "delay " : "slew ") + (rise ? "rise" : "fall"));
      for (size_t j : columns) out += fmt::format(" {:>8.5f}", loads.at(j));
      out += "\n";
      for (size_t i : rows) {
        out += fmt::format("  {:<10.4f}", slews.at(i));
        for (size_t j : columns) {
          auto found = cells.find({i, j});
          out += found == cells.end() ? fmt::format(" {:>8}", "-") : fmt::format(" {:>8}", pct(100.0 * median(found->second)));
        }
        out += "\n";
      }
    }
  return out;
}

}  // namespace

std::string study_report(const Study& study, const StudySources& sources) {
  int points = 0;
  for (const StudyGroup& group : study.groups)
    for (const StudyTable& table : group.tables) points += static_cast<int>(table.points.size());

  std::string out = fmt::format("Kit study of {}, corner {}\n\n", study.cell, study.corner);
  out += fmt::format("Made by: {}\n", sources.command_line);
  out += fmt::format("Kit library: {}\n", sources.kit);
  out += fmt::format("Written library: {}\n", sources.ours);
  out += "Errors and medians are in percent.\n";
  out += section_method(study, points);
  out += section_checks(study);
  out += section_arcs(study);
  out += section_outputs(study);
  out += section_side_states(study);
  out += section_groups(study);
  out += section_split(study);
  out += section_index(study);
  return out;
}

}  // namespace peel::compare
