// ----------------------------------------------------------------------------
// arcs.h : functions, timing arcs and arc file
// ----------------------------------------------------------------------------
#pragma once
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "logic/roles.h"

namespace peel::logic {

using Assignment = std::vector<std::pair<std::string, int>>;  // input, 0 or 1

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
  std::vector<std::pair<std::string, std::string>> output_edge;  // input edge, output edge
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
struct Discovery {
  std::string cell;
  std::string netlist;
  std::vector<Port> ports;
  std::vector<std::string> inputs;
  std::vector<OutputFunction> outputs;
  std::vector<Ccc> cccs;
  std::vector<Arc> arcs;
};

Discovery discover(const netlist::Netlist& netlist);
nlohmann::json to_json(const Discovery& discovery, const netlist::Netlist& netlist);

}  // namespace peel::logic
