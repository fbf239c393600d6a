// ----------------------------------------------------------------------------
// model.h : plain Liberty library, cell and table data
// ----------------------------------------------------------------------------
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "base/thresholds.h"

namespace peel::liberty {

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------
// values[i][j] belongs to index_1[i] (input slew, ns) and index_2[j] (load, pF).
// A 1-D table has an empty index_2 and one column, a scalar table no index.
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;
};

// ----------------------------------------------------------------------------
// Cell contents
// ----------------------------------------------------------------------------
struct Timing {
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type;
  std::string when;
  std::string sdf_cond;
  std::optional<Table> cell_rise;
  std::optional<Table> cell_fall;
  std::optional<Table> rise_transition;
  std::optional<Table> fall_transition;
};

struct InternalPower {
  std::string related_pin;
  std::string when;
  std::optional<Table> rise_power;
  std::optional<Table> fall_power;
};

struct LeakagePower {
  double value = 0;
  std::string when;
};

// ends over every input state measured, pF
struct CapacitanceRange {
  double low  = 0;
  double high = 0;
};

struct Pin {
  std::string name;
  std::string direction;
  std::optional<double> capacitance;
  std::optional<double> rise_capacitance;
  std::optional<double> fall_capacitance;
  std::optional<CapacitanceRange> rise_capacitance_range;
  std::optional<CapacitanceRange> fall_capacitance_range;
  std::string function;
  std::string three_state;
  std::optional<double> max_transition;
  // left empty on an output, the writer takes the largest load index
  std::optional<double> max_capacitance;
  std::vector<Timing> timing;
  std::vector<InternalPower> internal_power;
};

struct Cell {
  std::string name;
  double area = 0;
  std::vector<Pin> pins;
  std::vector<LeakagePower> leakage_power;

  const Pin* find_pin(const std::string& pin) const;
};

// ----------------------------------------------------------------------------
// Library header
// ----------------------------------------------------------------------------
struct OperatingConditions {
  std::string name;
  double voltage = 0;
  double process = 0;
  double temperature = 0;
};

struct Header {
  std::string library;
  std::string corner;
  double nom_voltage = 0;
  double nom_temperature = 0;
  double nom_process = 0;
  OperatingConditions operating_conditions;
  ThresholdPct thresholds;
  double slew_derate = 0;
  double default_max_transition = 0;
  std::map<std::string, double> voltage_map;
  // input slews (ns) at which the ramp driver waveform is tabulated
  std::vector<double> waveform_slews;
};

// peel_arcs__CORNER and peel_arcs__CORNER__CELLSHORT
std::string corner_library_name(const std::string& corner);
std::string cell_library_name(const std::string& corner, const std::string& cell);

}  // namespace peel::liberty
