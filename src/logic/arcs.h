// ----------------------------------------------------------------------------
// arcs.h : functions, timing arcs and arc file
// ----------------------------------------------------------------------------
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "logic/roles.h"

namespace peel::logic {

// input name to 0 or 1, in name order as inputs are
using Assignment = std::map<std::string, int>;

struct OutputFunction {
  std::string name;
  std::string truth;        // '0' '1' 'Z' per vector
  std::string function;
  std::string three_state;  // empty when always driven
};

struct Arc {
  std::string name;
  std::string related_pin;
  std::string pin;
  std::string timing_type;   // combinational, three_state_enable, three_state_disable
  std::string timing_sense;  // positive_unate, negative_unate
  std::string when;
  std::string sdf_cond;
  Assignment side;
  std::optional<Assignment> blocking;
  bool blocking_disables = false;
  bool hold_input = false;
  // output edge for each related-pin edge; a three-state arc fills one
  std::string output_on_rise;
  std::string output_on_fall;
};

// ----------------------------------------------------------------------------
// Blocking state
// ----------------------------------------------------------------------------
struct BlockingCandidate {
  unsigned vector = 0;  // full vector with the arc input at 0
  bool driven = false;
};

// lowest vector that stays driven, else lowest one in high impedance
std::optional<BlockingCandidate> pick_blocking(const std::vector<BlockingCandidate>& candidates);

// ----------------------------------------------------------------------------
// Functions and arcs
// ----------------------------------------------------------------------------
OutputFunction output_function(const std::string& name, const std::vector<std::string>& inputs,
                               const std::string& truth);

// arcs of one output in input order, then by side vector
std::vector<Arc> find_arcs(const std::vector<std::string>& inputs, const std::string& output,
                           const std::string& truth);

std::string when_text(const Assignment& side);
std::string sdf_text(const Assignment& side);

// ----------------------------------------------------------------------------
// Whole cell
// ----------------------------------------------------------------------------
// as discovered, and as characterisation reads it back from arcs/CELL.json
struct Cell {
  std::string cell;
  std::string netlist;
  std::vector<Port> ports;
  std::vector<std::string> inputs;
  std::vector<OutputFunction> outputs;
  std::vector<Arc> arcs;

  // throw naming the cell when absent
  Role role_of(const std::string& port) const;
  const OutputFunction& output(const std::string& name) const;
};

struct Discovery : Cell {
  std::vector<Ccc> cccs;
};

Discovery discover(const netlist::Netlist& netlist);
nlohmann::json to_json(const Discovery& discovery, const netlist::Netlist& netlist);

}  // namespace peel::logic
