// ----------------------------------------------------------------------------
// arcs.cpp : functions, timing arcs and arc file
// ----------------------------------------------------------------------------
#include "logic/arcs.h"

#include <fmt/format.h>

#include "logic/solver.h"
#include "logic/sop.h"

namespace peel::logic {

// ----------------------------------------------------------------------------
// Blocking state
// ----------------------------------------------------------------------------
std::optional<BlockingCandidate> pick_blocking(const std::vector<BlockingCandidate>& candidates) {
  std::optional<BlockingCandidate> best;
  for (const BlockingCandidate& candidate : candidates) {
    if (!best || (candidate.driven && !best->driven) ||
        (candidate.driven == best->driven && candidate.vector < best->vector))
      best = candidate;
  }
  return best;
}

// ----------------------------------------------------------------------------
// Functions
// ----------------------------------------------------------------------------
OutputFunction output_function(const std::string& name, const std::vector<std::string>& inputs,
                               const std::string& truth) {
  OutputFunction result;
  result.name = name;
  result.truth = truth;

  // high-impedance vectors are don't cares for the function
  std::string on_table = truth;
  std::string z_table(truth.size(), '0');
  bool any_z = false;
  for (size_t v = 0; v < truth.size(); ++v) {
    if (truth[v] != 'Z') continue;
    on_table[v] = '-';
    z_table[v] = '1';
    any_z = true;
  }
  result.function = sop_text(inputs, on_table);
  result.three_state = any_z ? sop_text(inputs, z_table) : "";
  return result;
}

// ----------------------------------------------------------------------------
// Arcs
// ----------------------------------------------------------------------------
std::string when_text(const Assignment& side) {
  std::string text;
  for (const auto& [name, value] : side) {
    if (!text.empty()) text += '&';
    text += (value ? "" : "!") + name;
  }
  return text;
}

std::string sdf_text(const Assignment& side) {
  std::string text;
  for (const auto& [name, value] : side) {
    if (!text.empty()) text += " && ";
    text += fmt::format("{} == 1'b{}", name, value);
  }
  return text;
}

namespace {

Assignment side_of(const std::vector<std::string>& inputs, size_t skip, unsigned vector) {
  Assignment side;
  for (size_t i = 0; i < inputs.size(); ++i)
    if (i != skip) side.emplace(inputs[i], (vector >> i) & 1u);
  return side;
}

const char* edge_of_level(char level) { return level == '1' ? "rise" : "fall"; }

}  // namespace

std::vector<Arc> find_arcs(const std::vector<std::string>& inputs, const std::string& output,
                           const std::string& truth) {
  const unsigned vectors = 1u << inputs.size();
  if (truth.size() != vectors)
    throw LogicError(fmt::format("output {}: truth table has {} entries, expected {}", output,
                                 truth.size(), vectors));

  std::vector<Arc> arcs;
  for (size_t i = 0; i < inputs.size(); ++i) {
    const unsigned bit = 1u << i;

    // blocking state shared by every arc of this pair
    std::vector<BlockingCandidate> candidates;
    for (unsigned v = 0; v < vectors; ++v) {
      if (v & bit) continue;
      const char low = truth[v];
      const char high = truth[v | bit];
      if (low == high) candidates.push_back({v, low != 'Z'});
    }
    const auto blocking = pick_blocking(candidates);

    std::vector<Arc> combinational, enables, disables;
    for (unsigned v = 0; v < vectors; ++v) {
      if (v & bit) continue;
      const char low = truth[v];
      const char high = truth[v | bit];
      if (low == high) continue;

      Arc arc;
      arc.related_pin = inputs[i];
      arc.pin = output;
      arc.side = side_of(inputs, i, v);
      arc.when = when_text(arc.side);
      arc.sdf_cond = sdf_text(arc.side);
      if (blocking) {
        arc.blocking = side_of(inputs, i, blocking->vector);
        arc.blocking_disables = !blocking->driven;
      } else {
        arc.hold_input = true;
      }

      if (low != 'Z' && high != 'Z') {
        const bool positive = high == '1';
        arc.timing_type = "combinational";
        arc.timing_sense = positive ? "positive_unate" : "negative_unate";
        arc.output_on_rise = positive ? "rise" : "fall";
        arc.output_on_fall = positive ? "fall" : "rise";
        combinational.push_back(arc);
        continue;
      }

      // enable pin: the edge toward the driven side enables, the other disables
      const bool enable_rises = high != 'Z';
      const char level = enable_rises ? high : low;
      Arc enable = arc;
      enable.timing_type = "three_state_enable";
      enable.timing_sense = enable_rises ? "positive_unate" : "negative_unate";
      (enable_rises ? enable.output_on_rise : enable.output_on_fall) = edge_of_level(level);
      enables.push_back(enable);

      // leaving 1 for Z is a fall, leaving 0 a rise
      Arc disable = arc;
      disable.timing_type = "three_state_disable";
      disable.timing_sense = enable_rises ? "negative_unate" : "positive_unate";
      (enable_rises ? disable.output_on_fall : disable.output_on_rise) =
          level == '1' ? "fall" : "rise";
      disables.push_back(disable);
    }

    int index = 0;
    for (auto* group : {&combinational, &enables, &disables})
      for (Arc& arc : *group) {
        arc.name = fmt::format("{}_{}_{}", arc.related_pin, arc.pin, index++);
        arcs.push_back(std::move(arc));
      }
  }
  return arcs;
}

// ----------------------------------------------------------------------------
// Whole cell
// ----------------------------------------------------------------------------
Role Cell::role_of(const std::string& port) const {
  for (const Port& info : ports)
    if (info.name == port) return info.role;
  throw LogicError(fmt::format("{}: no port {}", cell, port));
}

const OutputFunction& Cell::output(const std::string& name) const {
  for (const OutputFunction& info : outputs)
    if (info.name == name) return info;
  throw LogicError(fmt::format("{}: no output {}", cell, name));
}

Discovery discover(const netlist::Netlist& netlist) {
  Discovery result;
  result.cell = netlist.cell;
  result.netlist = netlist.path;
  result.ports = assign_roles(netlist);
  result.cccs = find_cccs(netlist, result.ports);

  Solver solver(netlist, result.ports);
  result.inputs = solver.inputs();
  const std::vector<std::string> tables = solver.truth_tables();
  for (size_t k = 0; k < tables.size(); ++k) {
    result.outputs.push_back(output_function(solver.outputs()[k], result.inputs, tables[k]));
    auto arcs = find_arcs(result.inputs, solver.outputs()[k], tables[k]);
    result.arcs.insert(result.arcs.end(), arcs.begin(), arcs.end());
  }
  return result;
}

namespace {

nlohmann::json assignment_json(const Assignment& assignment) {
  nlohmann::json object = nlohmann::json::object();
  for (const auto& [name, value] : assignment) object[name] = value;
  return object;
}

nlohmann::json net_names(const netlist::Netlist& netlist, const std::vector<int>& nets) {
  nlohmann::json names = nlohmann::json::array();
  for (int net : nets) names.push_back(netlist.nets[net].name);
  return names;
}

}  // namespace

nlohmann::json to_json(const Discovery& discovery, const netlist::Netlist& netlist) {
  nlohmann::json root;
  root["cell"] = discovery.cell;
  root["netlist"] = discovery.netlist;
  root["inputs"] = discovery.inputs;

  root["ports"] = nlohmann::json::array();
  for (const Port& port : discovery.ports)
    root["ports"].push_back({{"name", port.name}, {"role", role_name(port.role)}});

  root["outputs"] = nlohmann::json::array();
  for (const OutputFunction& output : discovery.outputs)
    root["outputs"].push_back({{"name", output.name},
                               {"function", output.function},
                               {"three_state", output.three_state},
                               {"truth", output.truth}});

  root["cccs"] = nlohmann::json::array();
  for (const Ccc& ccc : discovery.cccs) {
    nlohmann::json devices = nlohmann::json::array();
    for (int d : ccc.devices) devices.push_back(netlist.devices[d].name);
    root["cccs"].push_back({{"devices", devices},
                            {"inputs", net_names(netlist, ccc.inputs)},
                            {"outputs", net_names(netlist, ccc.outputs)}});
  }

  root["arcs"] = nlohmann::json::array();
  for (const Arc& arc : discovery.arcs) {
    nlohmann::json edges = nlohmann::json::object();
    if (!arc.output_on_rise.empty()) edges["rise"] = arc.output_on_rise;
    if (!arc.output_on_fall.empty()) edges["fall"] = arc.output_on_fall;
    root["arcs"].push_back({
        {"name", arc.name},
        {"related_pin", arc.related_pin},
        {"pin", arc.pin},
        {"timing_type", arc.timing_type},
        {"timing_sense", arc.timing_sense},
        {"when", arc.when},
        {"sdf_cond", arc.sdf_cond},
        {"side", assignment_json(arc.side)},
        {"blocking", arc.blocking ? assignment_json(*arc.blocking) : nlohmann::json(nullptr)},
        {"blocking_disables", arc.blocking_disables},
        {"hold_input", arc.hold_input},
        {"output_edge", edges},
    });
  }
  return root;
}

}  // namespace peel::logic
