// ----------------------------------------------------------------------------
// writer.cpp : deterministic Liberty text
// ----------------------------------------------------------------------------
#include "liberty/writer.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace peel::liberty {

namespace {

const char* const supplies[] = {"VPWR", "VGND", "VPB", "VNB"};

// a table without indices is a scalar, one value under Liberty's own
// "scalar" template
bool is_scalar(const Table& table) { return table.index_1.empty() && table.index_2.empty(); }

void check_table(const Table& table, const std::string& where) {
  size_t rows = table.index_1.empty() ? 1 : table.index_1.size();
  size_t columns = table.index_2.empty() ? 1 : table.index_2.size();
  if (table.index_1.empty() && !table.index_2.empty())
    throw std::runtime_error(where + ": table has index_2 and no index_1");
  if (table.values.size() != rows)
    throw std::runtime_error(where + ": " + std::to_string(table.values.size()) + " rows for " +
                             std::to_string(rows) + " index_1 points");
  for (const auto& row : table.values)
    if (row.size() != columns)
      throw std::runtime_error(where + ": a row of " + std::to_string(row.size()) + " values for " +
                               std::to_string(columns) + " index_2 points");
  for (const auto& row : table.values)
    for (double value : row)
      if (!std::isfinite(value)) throw std::runtime_error(where + ": value is not finite");
}

std::string list(const std::vector<double>& values) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + format_number(values[i]);
  return text;
}

std::string quote(const std::string& text) { return "\"" + text + "\""; }

// del_1_7_7 for 2-D tables, del_1_7 for 1-D ones
std::string sized_name(const std::string& prefix, size_t rows, size_t columns) {
  if (columns == 0) return fmt::format("{}_1_{}", prefix, rows);
  return fmt::format("{}_1_{}_{}", prefix, rows, columns);
}

std::string template_name(const std::string& prefix, const Table& table) {
  return sized_name(prefix, table.index_1.size(), table.index_2.size());
}

std::string ordinals(size_t count) {
  std::vector<double> values(count);
  for (size_t i = 0; i < count; ++i) values[i] = static_cast<double>(i + 1);
  return "\"" + list(values) + "\"";
}

// ----------------------------------------------------------------------------
// Text builder
// ----------------------------------------------------------------------------
class Text {
 public:
  void line(int depth, const std::string& content) {
    text_.append(static_cast<size_t>(depth) * 2, ' ');
    text_ += content;
    text_ += '\n';
  }
  void attribute(int depth, const std::string& name, const std::string& value) {
    line(depth, name + " : " + value + ";");
  }
  void open(int depth, const std::string& type, const std::string& arg) {
    line(depth, type + " (" + arg + ") {");
  }
  void close(int depth) { line(depth, "}"); }
  void blank() { text_ += '\n'; }
  const std::string& str() const { return text_; }

  void table(int depth, const std::string& type, const std::string& template_name, const Table& table) {
    if (is_scalar(table)) {
      open(depth, type, quote("scalar"));
      line(depth + 1, "values (\"" + list(table.values[0]) + "\");");
      close(depth);
      return;
    }
    open(depth, type, quote(template_name));
    line(depth + 1, "index_1 (\"" + list(table.index_1) + "\");");
    if (!table.index_2.empty()) line(depth + 1, "index_2 (\"" + list(table.index_2) + "\");");
    if (table.values.size() == 1) {
      line(depth + 1, "values (\"" + list(table.values[0]) + "\");");
    } else {
      line(depth + 1, "values ( \\");
      for (size_t i = 0; i < table.values.size(); ++i)
        line(depth + 2, "\"" + list(table.values[i]) + "\"" + (i + 1 < table.values.size() ? ", \\" : ");"));
    }
    close(depth);
  }

 private:
  std::string text_;
};

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------
void write_header(Text& out, const Header& header, const std::set<std::pair<size_t, size_t>>& delay_sizes,
                  const std::set<std::pair<size_t, size_t>>& power_sizes) {
  const ThresholdPct& t = header.thresholds;
  out.open(0, "library", quote(header.library));
  out.attribute(1, "delay_model", quote("table_lookup"));
  out.attribute(1, "time_unit", quote("1ns"));
  out.attribute(1, "voltage_unit", quote("1V"));
  out.attribute(1, "current_unit", quote("1mA"));
  out.attribute(1, "leakage_power_unit", quote("1nW"));
  out.attribute(1, "pulling_resistance_unit", quote("1kohm"));
  out.line(1, "capacitive_load_unit (1, \"pf\");");
  out.blank();

  out.attribute(1, "nom_process", format_number(header.nom_process));
  out.attribute(1, "nom_temperature", format_number(header.nom_temperature));
  out.attribute(1, "nom_voltage", format_number(header.nom_voltage));
  out.attribute(1, "default_operating_conditions", quote(header.operating_conditions.name));
  out.open(1, "operating_conditions", quote(header.operating_conditions.name));
  out.attribute(2, "process", format_number(header.operating_conditions.process));
  out.attribute(2, "temperature", format_number(header.operating_conditions.temperature));
  out.attribute(2, "voltage", format_number(header.operating_conditions.voltage));
  out.attribute(2, "tree_type", quote("balanced_tree"));
  out.close(1);
  for (const char* supply : supplies) {
    auto found = header.voltage_map.find(supply);
    if (found == header.voltage_map.end())
      throw std::runtime_error(std::string("library header has no voltage for ") + supply);
    out.line(1, fmt::format("voltage_map (\"{}\", {});", supply, format_number(found->second)));
  }
  out.blank();

  out.attribute(1, "input_threshold_pct_rise", format_number(t.input_rise));
  out.attribute(1, "input_threshold_pct_fall", format_number(t.input_fall));
  out.attribute(1, "output_threshold_pct_rise", format_number(t.output_rise));
  out.attribute(1, "output_threshold_pct_fall", format_number(t.output_fall));
  out.attribute(1, "slew_lower_threshold_pct_rise", format_number(t.slew_lower_rise));
  out.attribute(1, "slew_lower_threshold_pct_fall", format_number(t.slew_lower_fall));
  out.attribute(1, "slew_upper_threshold_pct_rise", format_number(t.slew_upper_rise));
  out.attribute(1, "slew_upper_threshold_pct_fall", format_number(t.slew_upper_fall));
  out.attribute(1, "slew_derate_from_library", format_number(header.slew_derate));
  out.attribute(1, "default_max_transition", format_number(header.default_max_transition));
  out.blank();

  // table templates
  for (const auto& [rows, columns] : delay_sizes) {
    out.open(1, "lu_table_template", quote(sized_name("del", rows, columns)));
    out.attribute(2, "variable_1", "input_net_transition");
    if (columns > 0) out.attribute(2, "variable_2", "total_output_net_capacitance");
    out.line(2, "index_1 (" + ordinals(rows) + ");");
    if (columns > 0) out.line(2, "index_2 (" + ordinals(columns) + ");");
    out.close(1);
  }
  for (const auto& [rows, columns] : power_sizes) {
    out.open(1, "power_lut_template", quote(sized_name("pwr", rows, columns)));
    out.attribute(2, "variable_1", "input_transition_time");
    if (columns > 0) out.attribute(2, "variable_2", "total_output_net_capacitance");
    out.line(2, "index_1 (" + ordinals(rows) + ");");
    if (columns > 0) out.line(2, "index_2 (" + ordinals(columns) + ");");
    out.close(1);
  }

  // ramp driver, built from the slew index and never copied
  if (header.waveform_slews.empty()) throw std::runtime_error("library header has no driver waveform slews");
  out.open(1, "lu_table_template", quote("driver_waveform_template"));
  out.attribute(2, "variable_1", "input_net_transition");
  out.attribute(2, "variable_2", "normalized_voltage");
  out.line(2, "index_1 (" + ordinals(header.waveform_slews.size()) + ");");
  out.line(2, "index_2 (" + ordinals(3) + ");");
  out.close(1);
  Table ramp;
  ramp.index_1 = header.waveform_slews;
  ramp.index_2 = {0.0, 0.5, 1.0};
  for (double slew : header.waveform_slews) {
    double full = ramp_time(header, slew);
    ramp.values.push_back({0.0, 0.5 * full, full});
  }
  out.open(1, "normalized_driver_waveform", quote("driver_waveform_template"));
  out.attribute(2, "driver_waveform_name", quote("ramp"));
  out.line(2, "index_1 (\"" + list(ramp.index_1) + "\");");
  out.line(2, "index_2 (\"" + list(ramp.index_2) + "\");");
  out.line(2, "values ( \\");
  for (size_t i = 0; i < ramp.values.size(); ++i)
    out.line(3, "\"" + list(ramp.values[i]) + "\"" + (i + 1 < ramp.values.size() ? ", \\" : ");"));
  out.close(1);
  out.attribute(1, "driver_model", quote("ramp"));
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------
void write_pg_pins(Text& out) {
  struct PgPin {
    const char* name;
    const char* type;
    const char* bias;
  };
  static const PgPin pg_pins[] = {
      {"VGND", "primary_ground", "VNB"},
      {"VNB", "pwell", nullptr},
      {"VPB", "nwell", nullptr},
      {"VPWR", "primary_power", "VPB"},
  };
  for (const PgPin& pin : pg_pins) {
    out.open(2, "pg_pin", quote(pin.name));
    out.attribute(3, "pg_type", quote(pin.type));
    if (pin.bias) out.attribute(3, "related_bias_pin", quote(pin.bias));
    out.attribute(3, "voltage_name", quote(pin.name));
    out.close(2);
  }
}

double largest_load(const Pin& pin) {
  double largest = 0;
  bool found = false;
  for (const Timing& timing : pin.timing)
    for (const auto* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition})
      if (*table && !(*table)->index_2.empty()) {
        largest = found ? std::max(largest, (*table)->index_2.back()) : (*table)->index_2.back();
        found = true;
      }
  if (!found) throw std::runtime_error("output pin " + pin.name + " has no load index for max_capacitance");
  return largest;
}

// a range must run from low to high and hold the edge's own capacitance
void write_range(Text& out, const std::string& where, const std::string& edge,
                 const std::optional<CapacitanceRange>& range, const std::optional<double>& value) {
  if (!range) return;
  const std::string name = edge + "_capacitance_range";
  if (!std::isfinite(range->low) || !std::isfinite(range->high) || range->low < 0)
    throw std::runtime_error(fmt::format("{}: {} ({}, {}) is not a pair of capacitances", where,
                                         name, range->low, range->high));
  if (range->low > range->high)
    throw std::runtime_error(fmt::format("{}: {} low end {} exceeds its high end {}", where, name,
                                         format_number(range->low), format_number(range->high)));
  if (!value)
    throw std::runtime_error(fmt::format("{}: {} without {}_capacitance", where, name, edge));
  if (*value < range->low || *value > range->high)
    throw std::runtime_error(fmt::format("{}: {}_capacitance {} lies outside {} ({}, {})", where,
                                         edge, format_number(*value), name,
                                         format_number(range->low), format_number(range->high)));
  out.line(3, fmt::format("{} ({}, {});", name, format_number(range->low),
                          format_number(range->high)));
}

void write_cell(Text& out, const Cell& cell) {
  out.open(1, "cell", quote(cell.name));
  out.attribute(2, "area", format_number(cell.area));
  double leakage_sum = 0;
  for (const LeakagePower& leakage : cell.leakage_power) {
    out.open(2, "leakage_power", "");
    if (!leakage.when.empty()) out.attribute(3, "when", quote(leakage.when));
    out.attribute(3, "value", format_number(leakage.value));
    out.close(2);
    leakage_sum += leakage.value;
  }
  // cell value: the mean over the listed states
  if (!cell.leakage_power.empty())
    out.attribute(2, "cell_leakage_power",
                  format_number(leakage_sum / static_cast<double>(cell.leakage_power.size())));
  write_pg_pins(out);

  for (const Pin& pin : cell.pins) {
    const std::string where = cell.name + "/" + pin.name;
    bool output = pin.direction == "output" || pin.direction == "inout";
    out.open(2, "pin", quote(pin.name));
    out.attribute(3, "direction", pin.direction);
    out.attribute(3, "related_power_pin", quote("VPWR"));
    out.attribute(3, "related_ground_pin", quote("VGND"));
    if (pin.capacitance) out.attribute(3, "capacitance", format_number(*pin.capacitance));
    if (pin.rise_capacitance) out.attribute(3, "rise_capacitance", format_number(*pin.rise_capacitance));
    if (pin.fall_capacitance) out.attribute(3, "fall_capacitance", format_number(*pin.fall_capacitance));
    write_range(out, where, "rise", pin.rise_capacitance_range, pin.rise_capacitance);
    write_range(out, where, "fall", pin.fall_capacitance_range, pin.fall_capacitance);
    if (!pin.function.empty()) out.attribute(3, "function", quote(pin.function));
    if (!pin.three_state.empty()) out.attribute(3, "three_state", quote(pin.three_state));
    if (pin.max_transition) out.attribute(3, "max_transition", format_number(*pin.max_transition));
    if (output) {
      double limit = pin.max_capacitance ? *pin.max_capacitance : largest_load(pin);
      out.attribute(3, "max_capacitance", format_number(limit));
    }

    for (const Timing& timing : pin.timing) {
      out.open(3, "timing", "");
      out.attribute(4, "related_pin", quote(timing.related_pin));
      if (!timing.timing_sense.empty()) out.attribute(4, "timing_sense", timing.timing_sense);
      if (!timing.timing_type.empty()) out.attribute(4, "timing_type", timing.timing_type);
      if (!timing.when.empty()) out.attribute(4, "when", quote(timing.when));
      if (!timing.sdf_cond.empty()) out.attribute(4, "sdf_cond", quote(timing.sdf_cond));
      const std::pair<const char*, const std::optional<Table>*> tables[] = {
          {"cell_rise", &timing.cell_rise},
          {"cell_fall", &timing.cell_fall},
          {"rise_transition", &timing.rise_transition},
          {"fall_transition", &timing.fall_transition},
      };
      for (const auto& [type, table] : tables) {
        if (!*table) continue;
        out.table(4, type, template_name("del", **table), **table);
      }
      out.close(3);
    }

    for (const InternalPower& power : pin.internal_power) {
      out.open(3, "internal_power", "");
      if (!power.related_pin.empty()) out.attribute(4, "related_pin", quote(power.related_pin));
      if (!power.when.empty()) out.attribute(4, "when", quote(power.when));
      if (power.rise_power) out.table(4, "rise_power", template_name("pwr", *power.rise_power), *power.rise_power);
      if (power.fall_power) out.table(4, "fall_power", template_name("pwr", *power.fall_power), *power.fall_power);
      out.close(3);
    }
    out.close(2);
  }
  out.close(1);
}

}  // namespace

// ----------------------------------------------------------------------------
// Public
// ----------------------------------------------------------------------------
std::string format_number(double value) {
  if (value == 0) return "0";
  return fmt::format("{:.10g}", value);
}

double ramp_time(const Header& header, double slew) {
  double span = header.thresholds.slew_upper_rise - header.thresholds.slew_lower_rise;
  if (!(span > 0)) throw std::runtime_error("slew thresholds give no span");
  if (!(header.slew_derate > 0)) throw std::runtime_error("slew_derate_from_library is not positive");
  return slew * header.slew_derate / (span / 100.0);
}

std::string write_library(const Header& header, const std::vector<Cell>& cells) {
  if (header.library.empty()) throw std::runtime_error("library header has no name");
  if (header.operating_conditions.name.empty()) throw std::runtime_error("library header has no operating_conditions name");

  std::set<std::pair<size_t, size_t>> delay_sizes;
  std::set<std::pair<size_t, size_t>> power_sizes;
  for (const Cell& cell : cells)
    for (const Pin& pin : cell.pins) {
      for (const Timing& timing : pin.timing)
        for (const auto* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition})
          if (*table) {
            check_table(**table, cell.name + "/" + pin.name + " from " + timing.related_pin);
            if (!is_scalar(**table))
              delay_sizes.insert({(*table)->index_1.size(), (*table)->index_2.size()});
          }
      for (const InternalPower& power : pin.internal_power)
        for (const auto* table : {&power.rise_power, &power.fall_power})
          if (*table) {
            check_table(**table, cell.name + "/" + pin.name + " internal_power");
            if (!is_scalar(**table))
              power_sizes.insert({(*table)->index_1.size(), (*table)->index_2.size()});
          }
    }

  Text out;
  out.line(0, "/* Generated by peel-arcs from its own ngspice runs; rebuild, do not edit. */");
  write_header(out, header, delay_sizes, power_sizes);
  for (const Cell& cell : cells) {
    out.blank();
    write_cell(out, cell);
  }
  out.close(0);
  return out.str();
}

}  // namespace peel::liberty
