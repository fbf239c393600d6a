// ----------------------------------------------------------------------------
// reader.h : Liberty parser and library queries
// ----------------------------------------------------------------------------
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

#include "base/corner.h"
#include "liberty/model.h"

namespace peel::liberty {

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------
// what() reads "FILE:LINE: message", or "FILE: message" without a line
class LibertyError : public std::runtime_error {
 public:
  LibertyError(const std::string& file, int line, const std::string& message);
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  std::string file_;
  int line_;
};

// ----------------------------------------------------------------------------
// Syntax tree
// ----------------------------------------------------------------------------
// simple `name : value ;` holds one value, complex `name (a, b) ;` its list
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> args;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute* find(const std::string& name) const;
  const Group* child(const std::string& type, const std::string& arg) const;
  std::vector<const Group*> children(const std::string& type) const;
  std::string first_arg() const { return args.empty() ? std::string() : args[0]; }
};

Group parse_liberty(const std::string& text, const std::string& file);

// numbers of a quoted list such as "0.01, 0.02" (several arguments are joined)
std::vector<double> parse_number_list(const std::vector<std::string>& args,
                                      const std::string& file, int line);

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------
// Every header query throws when the library lacks the fact.
class Library {
 public:
  static Library read_file(const std::string& path);
  static Library read_text(const std::string& text, const std::string& file);

  const std::string& file() const { return file_; }
  const Group& root() const { return root_; }

  std::string name() const;
  std::string time_unit() const;
  std::string voltage_unit() const;
  std::string capacitive_load_unit() const;
  double time_unit_ns() const;
  double capacitance_unit_pf() const;
  double voltage_unit_volts() const;

  double nom_voltage() const;
  double nom_temperature() const;
  double nom_process() const;
  OperatingConditions operating_conditions() const;
  std::map<std::string, double> voltage_map() const;
  double voltage_of(const std::string& supply) const;
  ThresholdPct thresholds() const;
  double slew_derate_from_library() const;
  double default_max_transition() const;
  std::vector<double> driver_waveform_slews() const;

  // the header as the writer takes it, with units checked to be ns, V and pF
  Header header() const;

  std::vector<std::string> cell_names() const;
  const Group* find_cell(const std::string& cell) const;
  Cell cell(const std::string& cell) const;
  std::vector<Cell> cells() const;

  double number(const Attribute& attribute) const;
  double header_number(const std::string& name) const;
  std::string header_string(const std::string& name) const;

 private:
  Cell convert_cell(const Group& group) const;
  Table convert_table(const Group& group) const;

  std::string file_;
  Group root_;
};

// delay and slew thresholds with the slew derate, from a library's header
Thresholds kit_thresholds(const Library& kit);

// A kit corner: the models' section from the name, because every kit file
// says process 1.0, and voltage and temperature from the shipped Liberty's
// operating_conditions. A name whose figures differ from that header, or a
// corner the kit ships no Liberty for, throws.
Corner kit_corner(const std::string& name);

}  // namespace peel::liberty
