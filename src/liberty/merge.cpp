// ----------------------------------------------------------------------------
// merge.cpp : one corner library from per-cell libraries
// ----------------------------------------------------------------------------
#include "liberty/merge.h"

#include <fmt/format.h>

#include <set>
#include <stdexcept>

#include "liberty/reader.h"
#include "liberty/writer.h"

namespace peel::liberty {

std::vector<std::string> header_differences(const Header& first, const Header& second) {
  std::vector<std::string> differences;
  auto number = [&](const std::string& name, double a, double b) {
    if (a != b) differences.push_back(fmt::format("{} {} against {}", name, format_number(a), format_number(b)));
  };
  auto text = [&](const std::string& name, const std::string& a, const std::string& b) {
    if (a != b) differences.push_back(fmt::format("{} {} against {}", name, a, b));
  };

  text("corner", first.corner, second.corner);
  number("nom_voltage", first.nom_voltage, second.nom_voltage);
  number("nom_temperature", first.nom_temperature, second.nom_temperature);
  number("nom_process", first.nom_process, second.nom_process);
  text("operating_conditions", first.operating_conditions.name, second.operating_conditions.name);
  number("operating voltage", first.operating_conditions.voltage, second.operating_conditions.voltage);
  number("operating process", first.operating_conditions.process, second.operating_conditions.process);
  number("operating temperature", first.operating_conditions.temperature, second.operating_conditions.temperature);

  const ThresholdPct& a = first.thresholds;
  const ThresholdPct& b = second.thresholds;
  number("input_threshold_pct_rise", a.input_rise, b.input_rise);
  number("input_threshold_pct_fall", a.input_fall, b.input_fall);
  number("output_threshold_pct_rise", a.output_rise, b.output_rise);
  number("output_threshold_pct_fall", a.output_fall, b.output_fall);
  number("slew_lower_threshold_pct_rise", a.slew_lower_rise, b.slew_lower_rise);
  number("slew_lower_threshold_pct_fall", a.slew_lower_fall, b.slew_lower_fall);
  number("slew_upper_threshold_pct_rise", a.slew_upper_rise, b.slew_upper_rise);
  number("slew_upper_threshold_pct_fall", a.slew_upper_fall, b.slew_upper_fall);
  number("slew_derate_from_library", first.slew_derate, second.slew_derate);
  number("default_max_transition", first.default_max_transition, second.default_max_transition);

  if (first.voltage_map != second.voltage_map) differences.push_back("voltage_map");
  if (first.waveform_slews != second.waveform_slews) differences.push_back("driver waveform slews");
  return differences;
}

std::string merge_libraries(const std::vector<std::string>& paths) {
  if (paths.empty()) throw std::runtime_error("merge: no libraries given");

  Header merged;
  std::string first_path;
  std::vector<Cell> cells;
  std::set<std::string> names;
  for (const std::string& path : paths) {
    Library library = Library::read_file(path);
    Header header = library.header();
    if (header.corner.empty())
      throw LibertyError(path, 0, "library name " + header.library + " is not peel_arcs__CORNER__CELL");
    if (first_path.empty()) {
      merged = header;
      first_path = path;
    } else {
      std::vector<std::string> differences = header_differences(merged, header);
      if (!differences.empty()) {
        std::string list;
        for (const std::string& difference : differences) list += (list.empty() ? "" : ", ") + difference;
        throw LibertyError(path, 0, "header differs from " + first_path + ": " + list);
      }
    }
    for (Cell& cell : library.cells()) {
      if (!names.insert(cell.name).second) throw LibertyError(path, 0, "cell " + cell.name + " given twice");
      cells.push_back(std::move(cell));
    }
  }

  merged.library = corner_library_name(merged.corner);
  return write_library(merged, cells);
}

}  // namespace peel::liberty
