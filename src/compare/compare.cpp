// ----------------------------------------------------------------------------
// compare.cpp : written Liberty against the kit
// ----------------------------------------------------------------------------
#include "compare/compare.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "liberty/expression.h"
#include "liberty/interpolate.h"

namespace peel::compare {

using liberty::Cell;
using liberty::Expression;
using liberty::Pin;
using liberty::Table;
using liberty::Timing;

namespace {

// ----------------------------------------------------------------------------
// Arc keys and senses
// ----------------------------------------------------------------------------
struct ArcKey {
  std::string related_pin;
  std::string pin;
  std::string timing_type;
  bool operator<(const ArcKey& other) const {
    return std::tie(related_pin, pin, timing_type) < std::tie(other.related_pin, other.pin, other.timing_type);
  }
  std::string text() const { return related_pin + " -> " + pin + " " + timing_type; }
};

struct ArcRef {
  const Pin* pin;
  const Timing* timing;
};

std::map<ArcKey, std::vector<ArcRef>> arcs_of(const Cell& cell) {
  std::map<ArcKey, std::vector<ArcRef>> arcs;
  for (const Pin& pin : cell.pins)
    for (const Timing& timing : pin.timing) arcs[{timing.related_pin, pin.name, timing.timing_type}].push_back({&pin, &timing});
  return arcs;
}

// the edges a sense covers: 1 positive, 2 negative, 3 both
int sense_edges(const std::string& sense) {
  if (sense == "positive_unate") return 1;
  if (sense == "negative_unate") return 2;
  if (sense == "non_unate") return 3;
  return 0;
}

std::string sense_text(int edges) {
  switch (edges) {
    case 1: return "positive_unate";
    case 2: return "negative_unate";
    case 3: return "positive and negative";
  }
  return "none";
}

std::vector<std::string> input_names(const Cell& cell) {
  std::vector<std::string> names;
  for (const Pin& pin : cell.pins)
    if (pin.direction == "input" || pin.direction == "inout") names.push_back(pin.name);
  return names;
}

std::vector<std::string> joined_variables(const std::vector<const Expression*>& expressions,
                                          const std::vector<std::string>& inputs) {
  std::set<std::string> names(inputs.begin(), inputs.end());
  for (const Expression* expression : expressions) names.insert(expression->variables().begin(), expression->variables().end());
  return {names.begin(), names.end()};
}

std::string vector_text(const std::map<std::string, bool>& vector) {
  std::string text;
  for (const auto& [name, value] : vector) text += (text.empty() ? "" : " ") + name + "=" + (value ? "1" : "0");
  return text;
}

// ----------------------------------------------------------------------------
// Logic findings
// ----------------------------------------------------------------------------
void compare_expression(CellResult& result, const std::string& kind, const std::string& pin,
                        const std::string& kit_text, const std::string& our_text, const std::vector<std::string>& inputs) {
  if (kit_text.empty() && our_text.empty()) return;
  if (kit_text.empty() || our_text.empty()) {
    result.findings.push_back({kind, fmt::format("{}: kit \"{}\", ours \"{}\"", pin, kit_text, our_text)});
    return;
  }
  Expression kit = Expression::parse(kit_text);
  Expression ours = Expression::parse(our_text);
  for (const auto& vector : liberty::all_vectors(joined_variables({&kit, &ours}, inputs))) {
    bool kit_value = kit.evaluate(vector);
    bool our_value = ours.evaluate(vector);
    if (kit_value != our_value) {
      result.findings.push_back({kind, fmt::format("{}: kit \"{}\" is {} and ours \"{}\" is {} at {}", pin, kit_text,
                                                   int(kit_value), our_text, int(our_value), vector_text(vector))});
      return;
    }
  }
}

void compare_pins(CellResult& result, const Cell& kit, const Cell& ours) {
  std::vector<std::string> inputs = input_names(ours);
  for (const Pin& pin : ours.pins) {
    const Pin* other = kit.find_pin(pin.name);
    if (!other) {
      result.findings.push_back({"pin_only_ours", pin.name});
      continue;
    }
    if (other->direction != pin.direction)
      result.findings.push_back({"direction", fmt::format("{}: kit {}, ours {}", pin.name, other->direction, pin.direction)});
    compare_expression(result, "function", pin.name, other->function, pin.function, inputs);
    compare_expression(result, "three_state", pin.name, other->three_state, pin.three_state, inputs);
  }
  for (const Pin& pin : kit.pins)
    if (!ours.find_pin(pin.name)) result.findings.push_back({"pin_only_kit", pin.name});
}

// does some kit arc of the key hold at this vector
bool kit_covers(const std::vector<ArcRef>& kit_arcs, const std::vector<Expression>& kit_whens,
                const std::map<std::string, bool>& vector) {
  for (size_t i = 0; i < kit_arcs.size(); ++i)
    if (kit_arcs[i].timing->when.empty() || kit_whens[i].evaluate(vector)) return true;
  return false;
}

void compare_arcs(CellResult& result, const Cell& kit, const Cell& ours) {
  auto kit_arcs = arcs_of(kit);
  auto our_arcs = arcs_of(ours);
  std::vector<std::string> inputs = input_names(ours);

  for (const auto& [key, arcs] : our_arcs)
    if (!kit_arcs.count(key)) result.findings.push_back({"arc_only_ours", key.text()});
  for (const auto& [key, arcs] : kit_arcs)
    if (!our_arcs.count(key)) result.findings.push_back({"arc_only_kit", key.text()});

  for (const auto& [key, ours_of_key] : our_arcs) {
    auto found = kit_arcs.find(key);
    if (found == kit_arcs.end()) continue;
    const std::vector<ArcRef>& kit_of_key = found->second;

    // senses, a kit non_unate covering both edges
    int our_edges = 0;
    int kit_edges = 0;
    for (const ArcRef& arc : ours_of_key) our_edges |= sense_edges(arc.timing->timing_sense);
    for (const ArcRef& arc : kit_of_key) kit_edges |= sense_edges(arc.timing->timing_sense);
    if (our_edges != kit_edges)
      result.findings.push_back({"sense", fmt::format("{}: kit {}, ours {}", key.text(), sense_text(kit_edges), sense_text(our_edges))});

    // when states of ours that no kit arc covers
    std::vector<Expression> kit_whens;
    for (const ArcRef& arc : kit_of_key)
      kit_whens.push_back(arc.timing->when.empty() ? Expression::parse("1") : Expression::parse(arc.timing->when));
    for (const ArcRef& arc : ours_of_key) {
      if (arc.timing->when.empty()) continue;
      Expression when = Expression::parse(arc.timing->when);
      std::vector<const Expression*> all{&when};
      for (const Expression& expression : kit_whens) all.push_back(&expression);
      for (const auto& vector : liberty::all_vectors(joined_variables(all, inputs))) {
        if (when.evaluate(vector) && !kit_covers(kit_of_key, kit_whens, vector)) {
          result.findings.push_back({"when_not_in_kit", fmt::format("{}: when \"{}\" at {}", key.text(), arc.timing->when, vector_text(vector))});
          break;
        }
      }
    }
  }
}

// ----------------------------------------------------------------------------
// Error figures
// ----------------------------------------------------------------------------
// Our arcs that stand for one kit group: those whose state implies the kit's
// `when`, else those without a `when`, and all of them when the kit has none.
// A unate kit group is then matched to our arcs of the same sense if any.
std::vector<const Timing*> matching_arcs(const Timing& kit, const std::vector<ArcRef>& ours) {
  std::vector<const Timing*> chosen;
  if (kit.when.empty()) {
    for (const ArcRef& arc : ours) chosen.push_back(arc.timing);
  } else {
    Expression target = Expression::parse(kit.when);
    for (const ArcRef& arc : ours)
      if (!arc.timing->when.empty() && liberty::implies(Expression::parse(arc.timing->when), target))
        chosen.push_back(arc.timing);
    if (chosen.empty())
      for (const ArcRef& arc : ours)
        if (arc.timing->when.empty()) chosen.push_back(arc.timing);
  }

  int edges = sense_edges(kit.timing_sense);
  if (edges == 1 || edges == 2) {
    std::vector<const Timing*> same;
    for (const Timing* timing : chosen)
      if (timing->timing_sense == kit.timing_sense) same.push_back(timing);
    if (!same.empty()) chosen = same;
  }
  return chosen;
}

// load_shift: our C_Z less the kit's, so that both tables are read at the
// same external load when each is indexed by its own total net capacitance
void measure_table(CellResult& result, const std::string& arc, const char* type, const Table& kit,
                   const std::vector<const Table*>& ours, std::vector<double>& errors,
                   double load_shift) {
  if (kit.index_1.empty() || kit.index_2.empty()) {
    ++result.scalar_tables;
    return;
  }
  if (ours.empty()) {
    result.findings.push_back({"table_only_kit", fmt::format("{} {}", arc, type)});
    return;
  }
  for (size_t i = 0; i < kit.index_1.size(); ++i) {
    for (size_t j = 0; j < kit.index_2.size(); ++j) {
      double slew = kit.index_1[i];
      double load = kit.index_2[j] + load_shift;
      bool inside = true;
      double worst = 0;
      for (size_t k = 0; k < ours.size(); ++k) {
        if (!liberty::inside_axis(ours[k]->index_1, slew) || !liberty::inside_axis(ours[k]->index_2, load)) inside = false;
        double value = liberty::interpolate(*ours[k], slew, load);
        worst = k == 0 ? value : std::max(worst, value);
      }
      if (!inside) {
        ++result.outside;
        continue;
      }
      double reference = kit.values[i][j];
      if (reference == 0) {
        ++result.kit_zero;
        continue;
      }
      errors.push_back((worst - reference) / std::abs(reference));
    }
  }
}

void measure_errors(CellResult& result, const Cell& kit, const Cell& ours) {
  auto our_arcs = arcs_of(ours);
  for (const Pin& pin : kit.pins) {
    // a three-state output's index holds its own C_Z
    double load_shift = 0.0;
    const Pin* our_pin = ours.find_pin(pin.name);
    if (!pin.three_state.empty() && our_pin && !our_pin->three_state.empty()) {
      if (!pin.capacitance || !our_pin->capacitance) {
        result.findings.push_back({"output_capacitance", pin.name + ": C_Z missing from a library"});
        continue;
      }
      load_shift = *our_pin->capacitance - *pin.capacitance;
      result.findings.push_back(
          {"output_capacitance",
           fmt::format("{}: C_Z kit {:.5f} pF, ours {:.5f} pF; kit index points are read at "
                       "{:+.5f} pF on our axis, the same external load",
                       pin.name, *pin.capacitance, *our_pin->capacitance, load_shift)});
    }
    for (const Timing& kit_timing : pin.timing) {
      ArcKey key{kit_timing.related_pin, pin.name, kit_timing.timing_type};
      auto found = our_arcs.find(key);
      if (found == our_arcs.end()) continue;
      std::vector<const Timing*> chosen = matching_arcs(kit_timing, found->second);
      std::string arc = key.text() + (kit_timing.when.empty() ? "" : " when \"" + kit_timing.when + "\"");
      if (chosen.empty()) {
        result.findings.push_back({"kit_when_unmatched", arc});
        continue;
      }

      const std::pair<const char*, std::optional<Table> Timing::*> tables[] = {
          {"cell_rise", &Timing::cell_rise},
          {"cell_fall", &Timing::cell_fall},
          {"rise_transition", &Timing::rise_transition},
          {"fall_transition", &Timing::fall_transition},
      };
      for (size_t t = 0; t < 4; ++t) {
        const auto& [type, member] = tables[t];
        const std::optional<Table>& kit_table = kit_timing.*member;
        std::vector<const Table*> our_tables;
        for (const Timing* timing : chosen)
          if (timing->*member) our_tables.push_back(&*(timing->*member));
        if (!kit_table) {
          if (!our_tables.empty()) result.findings.push_back({"table_only_ours", fmt::format("{} {}", arc, type)});
          continue;
        }
        measure_table(result, arc, type, *kit_table, our_tables, t < 2 ? result.delay_errors : result.slew_errors,
                      load_shift);
      }
    }
  }
}

// tables in ns and pF whatever the library's units
Cell scaled_cell(const liberty::Library& library, const Cell& cell) {
  double time = library.time_unit_ns();
  double capacitance = library.capacitance_unit_pf();
  if (time == 1.0 && capacitance == 1.0) return cell;
  Cell scaled = cell;
  for (Pin& pin : scaled.pins)
    if (pin.capacitance) *pin.capacitance *= capacitance;
  for (Pin& pin : scaled.pins)
    for (Timing& timing : pin.timing)
      for (auto* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition}) {
        if (!*table) continue;
        for (double& value : (*table)->index_1) value *= time;
        for (double& value : (*table)->index_2) value *= capacitance;
        for (auto& row : (*table)->values)
          for (double& value : row) value *= time;
      }
  return scaled;
}

std::string bar(int count, int largest) {
  if (count == 0 || largest == 0) return "";
  int width = std::max(1, static_cast<int>(std::lround(30.0 * count / largest)));
  return std::string(static_cast<size_t>(width), '#');
}

std::string trimmed(std::string line) {
  while (!line.empty() && line.back() == ' ') line.pop_back();
  return line + "\n";
}

std::string optional_pct(const std::optional<double>& value) {
  return value ? fmt::format("{:.2f}", *value) : std::string("none");
}

}  // namespace

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------
double median(std::vector<double> values) {
  if (values.empty()) throw std::runtime_error("median of no values");
  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  if (values.size() % 2) return values[middle];
  return 0.5 * (values[middle - 1] + values[middle]);
}

std::vector<int> histogram(const std::vector<double>& errors) {
  std::vector<int> counts(histogram_bins, 0);
  for (double error : errors) {
    double pct = 100.0 * error;
    int bin;
    if (pct < histogram_low_pct) {
      bin = 0;
    } else {
      bin = 1 + static_cast<int>(std::floor((pct - histogram_low_pct) / histogram_step_pct + 1e-9));
      bin = std::min(bin, histogram_bins - 1);
    }
    ++counts[static_cast<size_t>(bin)];
  }
  return counts;
}

std::string bin_label(int bin) {
  if (bin == 0) return fmt::format("below {:.1f}", histogram_low_pct);
  double high_end = histogram_low_pct + histogram_step_pct * (histogram_bins - 2);
  if (bin == histogram_bins - 1) return fmt::format("{:.1f} and above", high_end);
  double low = histogram_low_pct + histogram_step_pct * (bin - 1);
  return fmt::format("{:.1f} to {:.1f}", low, low + histogram_step_pct);
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------
CellResult compare_cell(const Cell& kit, const Cell& ours) {
  CellResult result;
  result.cell = ours.name;
  result.in_kit = true;
  compare_pins(result, kit, ours);
  compare_arcs(result, kit, ours);
  measure_errors(result, kit, ours);

  std::vector<double> magnitudes;
  for (double error : result.delay_errors) magnitudes.push_back(std::abs(error));
  for (double error : result.slew_errors) magnitudes.push_back(std::abs(error));
  if (magnitudes.empty()) {
    result.findings.push_back({"no_points", "no kit point could be compared"});
  } else {
    result.median_pct = 100.0 * median(magnitudes);
  }
  return result;
}

Comparison compare_libraries(const liberty::Library& kit, const std::vector<liberty::Library>& ours,
                             const std::string& corner, double bound_pct) {
  Comparison comparison;
  comparison.corner = corner;
  comparison.bound_pct = bound_pct;

  std::set<std::string> seen;
  for (const liberty::Library& library : ours) {
    for (const Cell& cell : library.cells()) {
      if (!seen.insert(cell.name).second)
        throw liberty::LibertyError(library.file(), 0, "cell " + cell.name + " is in more than one written library");
      CellResult result;
      if (kit.find_cell(cell.name)) {
        result = compare_cell(scaled_cell(kit, kit.cell(cell.name)), scaled_cell(library, cell));
        result.pass = result.median_pct && *result.median_pct <= bound_pct;
      } else {
        result.cell = cell.name;
        result.findings.push_back({"not_in_kit", "the kit has no cell " + cell.name});
      }
      comparison.cells.push_back(std::move(result));
    }
  }
  if (comparison.cells.empty()) throw std::runtime_error("the written libraries hold no cell");
  return comparison;
}

// ----------------------------------------------------------------------------
// Reports
// ----------------------------------------------------------------------------
std::string text_report(const Comparison& comparison, const Sources& sources) {
  std::string out;
  out += fmt::format("Kit comparison, corner {}\n\n", comparison.corner);
  out += fmt::format("Made by: {}\n", sources.command_line);
  out += fmt::format("Kit library: {}\n", sources.kit);
  for (const std::string& library : sources.libraries) out += fmt::format("Written library: {}\n", library);
  out += fmt::format("Bound: median absolute error of delays and slews at most {}% (reference_extracted_pct, {})\n\n",
                     comparison.bound_pct, sources.limit_file);
  out += "Kit index points outside the range of our tables on either axis are counted under\n"
         "\"outside\" and left out of the median and the histograms. Kit values of exactly zero\n"
         "have no relative error and are counted under \"zero\". Scalar kit tables are not compared.\n\n";

  out += fmt::format("{:<28} {:>7} {:>8} {:>5} {:>7} {:>9}  {}\n", "cell", "points", "outside", "zero", "scalar",
                     "median %", "result");
  for (const CellResult& cell : comparison.cells)
    out += fmt::format("{:<28} {:>7} {:>8} {:>5} {:>7} {:>9}  {}\n", cell.cell, cell.points(), cell.outside,
                       cell.kit_zero, cell.scalar_tables, optional_pct(cell.median_pct), cell.pass ? "pass" : "fail");

  for (const CellResult& cell : comparison.cells) {
    out += fmt::format("\n{}\n", cell.cell);
    for (const Finding& finding : cell.findings) out += fmt::format("  {}: {}\n", finding.kind, finding.detail);
    if (cell.points() == 0) continue;
    std::vector<int> delay = histogram(cell.delay_errors);
    std::vector<int> slew = histogram(cell.slew_errors);
    int largest = std::max(*std::max_element(delay.begin(), delay.end()), *std::max_element(slew.begin(), slew.end()));
    out += trimmed(fmt::format("  {:<18} {:>6} {:<31} {:>6}", "error %", "delay", "", "slew"));
    for (int bin = 0; bin < histogram_bins; ++bin)
      out += trimmed(fmt::format("  {:<18} {:>6} {:<31} {:>6} {}", bin_label(bin), delay[bin],
                                 bar(delay[bin], largest), slew[bin], bar(slew[bin], largest)));
  }
  return out;
}

nlohmann::json json_report(const Comparison& comparison, const Sources& sources) {
  nlohmann::json report;
  report["corner"] = comparison.corner;
  report["command"] = sources.command_line;
  report["kit"] = sources.kit;
  report["libraries"] = sources.libraries;
  report["limit_file"] = sources.limit_file;
  report["bound_pct"] = comparison.bound_pct;

  std::vector<std::string> labels;
  for (int bin = 0; bin < histogram_bins; ++bin) labels.push_back(bin_label(bin));
  report["histogram_bins_pct"] = labels;

  nlohmann::json cells = nlohmann::json::object();
  for (const CellResult& cell : comparison.cells) {
    nlohmann::json entry;
    entry["in_kit"] = cell.in_kit;
    entry["median_pct"] = cell.median_pct ? nlohmann::json(*cell.median_pct) : nlohmann::json(nullptr);
    entry["points"] = cell.points();
    entry["delay_points"] = cell.delay_errors.size();
    entry["slew_points"] = cell.slew_errors.size();
    entry["outside"] = cell.outside;
    entry["kit_zero"] = cell.kit_zero;
    entry["scalar_tables"] = cell.scalar_tables;
    entry["pass"] = cell.pass;
    entry["delay_histogram"] = histogram(cell.delay_errors);
    entry["slew_histogram"] = histogram(cell.slew_errors);
    nlohmann::json findings = nlohmann::json::array();
    for (const Finding& finding : cell.findings) findings.push_back({{"kind", finding.kind}, {"detail", finding.detail}});
    entry["findings"] = findings;
    cells[cell.cell] = entry;
  }
  report["cells"] = cells;
  return report;
}

void write_png(const CellResult& cell, const std::string& directory) {
  namespace fs = std::filesystem;
  fs::create_directories(directory);
  fs::path data = fs::path(directory) / (cell.cell + ".dat");
  fs::path script = fs::path(directory) / (cell.cell + ".gp");
  fs::path image = fs::path(directory) / (cell.cell + ".png");

  // bin centres, the two end bins drawn one step beyond the range
  std::vector<int> delay = histogram(cell.delay_errors);
  std::vector<int> slew = histogram(cell.slew_errors);
  int largest = std::max(*std::max_element(delay.begin(), delay.end()), *std::max_element(slew.begin(), slew.end()));
  {
    std::ofstream out(data);
    for (int bin = 0; bin < histogram_bins; ++bin) {
      double centre = histogram_low_pct + histogram_step_pct * (bin - 0.5);
      out << fmt::format("{:.2f} {} {}\n", centre, delay[bin], slew[bin]);
    }
    if (!out) throw std::runtime_error("cannot write " + data.string());
  }
  {
    std::ofstream out(script);
    out << "set terminal pngcairo size 800,480\n"
        << "set output '" << image.string() << "'\n"
        << "set title '" << cell.cell << ": error against the kit' noenhanced\n"
        << "set xlabel 'error (%), end bins hold everything beyond +-30%'\n"
        << "set ylabel 'points'\n"
        << "set style fill solid 0.6\n"
        << "set boxwidth 1.1\n"
        << "set xrange [-35:35]\n"
        << fmt::format("set yrange [0:{}]\n", std::max(1, largest) + 1)
        << "plot '" << data.string() << "' using ($1-0.6):2 with boxes title 'delay', '" << data.string()
        << "' using ($1+0.6):3 with boxes title 'slew'\n";
    if (!out) throw std::runtime_error("cannot write " + script.string());
  }
  std::string command = "gnuplot '" + script.string() + "' 2>&1";
  int status = std::system(command.c_str());
  if (status != 0) throw std::runtime_error("gnuplot failed or is missing (status " + std::to_string(status) + ") on " + script.string());
  if (!fs::exists(image)) throw std::runtime_error("gnuplot wrote no " + image.string());
}

}  // namespace peel::compare
