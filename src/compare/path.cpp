// ----------------------------------------------------------------------------
// path.cpp : timed path, OpenSTA against ngspice
// ----------------------------------------------------------------------------
#include "compare/path.h"

#include "base/json_file.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>
#include <sys/wait.h>
#include <nlohmann/json.hpp>

#include "liberty/interpolate.h"
#include "spice/cell_deck.h"

namespace peel::compare {

using nlohmann::json;
using spice::spice_number;

// ----------------------------------------------------------------------------
// Path definition
// ----------------------------------------------------------------------------
namespace {

template <typename T>
T field(const json& node, const char* key, const std::string& where) {
  return json_field<T>(node, key, where);
}

void require_name(const std::string& name, const std::string& where) {
  static const std::regex pattern(R"(^[A-Za-z][A-Za-z0-9_]*$)");
  if (!std::regex_match(name, pattern))
    throw std::runtime_error(fmt::format("{}: '{}' is not a plain identifier", where, name));
}

}  // namespace

PathSpec read_path_spec(const fs::path& file) {
  json root = read_json_file(file);
  const std::string where = file.string();

  PathSpec spec;
  spec.file   = file;
  spec.name   = field<std::string>(root, "name", where);
  spec.top    = spec.name;
  spec.design = field<std::string>(root, "design", where);
  spec.input  = field<std::string>(root, "input", where);
  spec.output = field<std::string>(root, "output", where);
  spec.slew   = field<double>(root, "slew", where);
  spec.load   = field<double>(root, "load", where);
  require_name(spec.name, where + " name");
  require_name(spec.input, where + " input");
  require_name(spec.output, where + " output");
  if (!(spec.slew > 0.0) || !std::isfinite(spec.slew))
    throw std::runtime_error(where + ": slew must be a positive number of ns");
  if (!(spec.load > 0.0) || !std::isfinite(spec.load))
    throw std::runtime_error(where + ": load must be a positive number of pF");

  json corners = field<json>(root, "corners", where);
  if (!corners.is_array() || corners.empty())
    throw std::runtime_error(where + ": 'corners' is not a list of kit corners");
  for (const auto& corner : corners) {
    if (!corner.is_string()) throw std::runtime_error(where + ": a corner is not a name");
    parse_corner(corner.get<std::string>());
    spec.corners.push_back(corner.get<std::string>());
  }

  json stages = field<json>(root, "stages", where);
  if (!stages.is_array()) throw std::runtime_error(where + ": 'stages' is not a list");
  std::set<std::string> instances;
  for (std::size_t k = 0; k < stages.size(); ++k) {
    std::string at = fmt::format("{} stage {}", where, k + 1);
    PathStage stage;
    stage.instance = field<std::string>(stages[k], "instance", at);
    stage.cell     = field<std::string>(stages[k], "cell", at);
    stage.from     = field<std::string>(stages[k], "from", at);
    stage.to       = field<std::string>(stages[k], "to", at);
    require_name(stage.instance, at + " instance");
    require_name(stage.cell, at + " cell");
    if (!instances.insert(stage.instance).second)
      throw std::runtime_error(fmt::format("{}: instance {} appears twice", at, stage.instance));
    json sides = field<json>(stages[k], "sides", at);
    if (!sides.is_object()) throw std::runtime_error(at + ": 'sides' is not an object");
    for (const auto& [pin, level] : sides.items()) {
      if (!level.is_number_integer() || (level != 0 && level != 1))
        throw std::runtime_error(fmt::format("{}: side {} is not 0 or 1", at, pin));
      if (pin == stage.from || pin == stage.to)
        throw std::runtime_error(fmt::format("{}: side {} is on the path", at, pin));
      stage.sides[pin] = level.get<int>();
    }
    spec.stages.push_back(stage);
  }
  if (spec.stages.size() < 3)
    throw std::runtime_error(
        fmt::format("{}: a timed path needs at least three stages, found {}", where,
                    spec.stages.size()));

  // mapped design: its own top and a level on every other input port
  if (root.contains("cases")) {
    spec.mapped = true;
    spec.top    = field<std::string>(root, "top", where);
    require_name(spec.top, where + " top");
    json cases = field<json>(root, "cases", where);
    if (!cases.is_object()) throw std::runtime_error(where + ": 'cases' is not an object");
    for (const auto& [port, level] : cases.items()) {
      require_name(port, where + " case");
      if (!level.is_number_integer() || (level != 0 && level != 1))
        throw std::runtime_error(fmt::format("{}: case {} is not 0 or 1", where, port));
      if (port == spec.input || port == spec.output)
        throw std::runtime_error(fmt::format("{}: case {} is on the path", where, port));
      spec.cases[port] = level.get<int>();
    }
    if (root.contains("dcalc"))
      throw std::runtime_error(where + ": a stage check needs a generated design, not a mapped one");
  } else if (root.contains("top")) {
    throw std::runtime_error(where + ": 'top' names the module of a mapped design, which needs 'cases'");
  }

  // stage check, optional
  if (root.contains("dcalc")) {
    spec.dcalc = field<std::string>(root, "dcalc", where);
    if (!instances.count(spec.dcalc))
      throw std::runtime_error(
          fmt::format("{}: dcalc names {}, which is no instance of the path", where, spec.dcalc));
  }
  if (root.contains("dcalc_miss")) {
    spec.dcalc_miss = field<std::string>(root, "dcalc_miss", where);
    if (spec.dcalc.empty() || spec.dcalc_miss.empty() ||
        spec.dcalc_miss.find_first_of(" \t") != std::string::npos)
      throw std::runtime_error(where + ": dcalc_miss needs a stage check and one pending key");
  }
  return spec;
}

std::vector<PathSpec> paths_for_corner(const std::vector<PathSpec>& specs,
                                       const std::string& corner) {
  std::vector<PathSpec> serving;
  for (const auto& spec : specs)
    if (std::find(spec.corners.begin(), spec.corners.end(), corner) != spec.corners.end())
      serving.push_back(spec);
  if (serving.empty())
    throw std::runtime_error(fmt::format("no path definition serves corner {}", corner));
  return serving;
}

std::vector<std::string> path_libraries(const PathSpec& spec,
                                        const std::map<std::string, std::string>& cell_files,
                                        const std::string& corner) {
  std::vector<std::string> files;
  for (const auto& stage : spec.stages) {
    auto found = cell_files.find(stage.cell);
    if (found == cell_files.end())
      throw std::runtime_error(
          fmt::format("cell {} of path {} is not among the written libraries of {}", stage.cell,
                      spec.name, corner));
    if (std::find(files.begin(), files.end(), found->second) == files.end())
      files.push_back(found->second);
  }
  return files;
}

std::string stage_input_net(const PathSpec& spec, std::size_t k) {
  return k == 0 ? spec.input : stage_output_net(spec, k - 1);
}

std::string stage_output_net(const PathSpec& spec, std::size_t k) {
  return k + 1 == spec.stages.size() ? spec.output : fmt::format("n{}", k + 1);
}

std::string side_port(const PathStage& stage, const std::string& pin) {
  return stage.instance + "_" + pin;
}

std::string case_list(const PathSpec& spec) {
  std::string text;
  if (spec.mapped) {
    for (const auto& [port, level] : spec.cases)
      text += fmt::format("{}{} {}", text.empty() ? "" : " ", port, level);
    return text;
  }
  for (const auto& stage : spec.stages)
    for (const auto& [pin, level] : stage.sides)
      text += fmt::format("{}{} {}", text.empty() ? "" : " ", side_port(stage, pin), level);
  return text;
}

std::string stage_list(const PathSpec& spec) {
  std::string text;
  for (const auto& stage : spec.stages)
    text += fmt::format("{}{} {} {}", text.empty() ? "" : " ", stage.instance, stage.from,
                        stage.to);
  return text;
}

std::string side_list(const PathSpec& spec) {
  std::string text;
  for (const auto& stage : spec.stages)
    for (const auto& [pin, level] : stage.sides)
      text += fmt::format("{}{} {} {}", text.empty() ? "" : " ", stage.instance, pin, level);
  return text;
}

std::string path_verilog(const PathSpec& spec) {
  std::string file = spec.name + ".v";
  std::string rule(76, '-');
  std::ostringstream out;
  out << "// " << rule << "\n"
      << "// " << file << " : timed path, generated from " << spec.file.filename().string()
      << "\n"
      << "// " << rule << "\n";

  std::vector<std::string> sides;
  for (const auto& stage : spec.stages)
    for (const auto& [pin, level] : stage.sides) sides.push_back(side_port(stage, pin));

  out << "module " << spec.name << " (" << spec.input << ", " << spec.output;
  for (const auto& port : sides) out << ", " << port;
  out << ");\n";
  out << "  input  " << spec.input << ";\n";
  out << "  output " << spec.output << ";\n";
  for (const auto& port : sides) out << "  input  " << port << ";\n";
  for (std::size_t k = 0; k + 1 < spec.stages.size(); ++k)
    out << "  wire   " << stage_output_net(spec, k) << ";\n";
  out << "\n";

  for (std::size_t k = 0; k < spec.stages.size(); ++k) {
    const PathStage& stage = spec.stages[k];
    out << "  " << stage.cell << " " << stage.instance << " (." << stage.from << "("
        << stage_input_net(spec, k) << ")";
    for (const auto& [pin, level] : stage.sides)
      out << ", ." << pin << "(" << side_port(stage, pin) << ")";
    out << ", ." << stage.to << "(" << stage_output_net(spec, k) << "));\n";
  }
  out << "endmodule\n";
  return out.str();
}

// ----------------------------------------------------------------------------
// Path through a mapped design
// ----------------------------------------------------------------------------
void check_mapped_path(const PathSpec& spec, const netlist::GateModule& module) {
  std::string where = fmt::format("{} ({})", spec.file.string(), spec.design.string());
  if (module.name != spec.top)
    throw std::runtime_error(fmt::format("{}: module {}, the path names top {}", where,
                                         module.name, spec.top));
  auto direction = [&](const std::string& port) {
    auto found = module.directions.find(port);
    return found == module.directions.end() ? std::string() : found->second;
  };
  if (direction(spec.input) != "input")
    throw std::runtime_error(fmt::format("{}: {} is no input port", where, spec.input));
  if (direction(spec.output) != "output")
    throw std::runtime_error(fmt::format("{}: {} is no output port", where, spec.output));

  // a level on every input port but the path input, and on nothing else
  for (const auto& [port, kind] : module.directions) {
    if (kind == "inout")
      throw std::runtime_error(fmt::format("{}: inout port {}", where, port));
    if (kind == "input" && port != spec.input && !spec.cases.count(port))
      throw std::runtime_error(fmt::format("{}: input port {} has no case", where, port));
  }
  for (const auto& [port, level] : spec.cases)
    if (direction(port) != "input")
      throw std::runtime_error(fmt::format("{}: case {} is no input port", where, port));

  // the stages in a chain from input to output
  std::string net = spec.input;
  for (const auto& stage : spec.stages) {
    const netlist::GateInstance* instance = module.instance(stage.instance);
    if (!instance)
      throw std::runtime_error(fmt::format("{}: no instance {}", where, stage.instance));
    if (instance->cell != stage.cell)
      throw std::runtime_error(fmt::format("{}: {} is a {}, the path names {}", where,
                                           stage.instance, instance->cell, stage.cell));
    if (instance->net(stage.from) != net)
      throw std::runtime_error(fmt::format("{}: {}/{} is on net '{}', not on {}", where,
                                           stage.instance, stage.from,
                                           instance->net(stage.from), net));
    for (const auto& [pin, level] : stage.sides)
      if (instance->net(pin).empty())
        throw std::runtime_error(fmt::format("{}: side {}/{} is not connected", where,
                                             stage.instance, pin));
    net = instance->net(stage.to);
    if (net.empty())
      throw std::runtime_error(fmt::format("{}: {}/{} is not connected", where, stage.instance,
                                           stage.to));
  }
  if (net != spec.output)
    throw std::runtime_error(fmt::format("{}: the last stage drives '{}', not {}", where, net,
                                         spec.output));
}

std::vector<std::string> design_cells(const netlist::GateModule& module) {
  std::vector<std::string> cells;
  for (const auto& instance : module.instances)
    if (std::find(cells.begin(), cells.end(), instance.cell) == cells.end())
      cells.push_back(instance.cell);
  return cells;
}

std::size_t dcalc_stage(const PathSpec& spec) {
  for (std::size_t k = 0; k < spec.stages.size(); ++k)
    if (spec.stages[k].instance == spec.dcalc) return k;
  throw std::runtime_error(fmt::format("path {} has no stage check", spec.name));
}

std::string dcalc_list(const PathSpec& spec) {
  if (spec.dcalc.empty()) return "";
  std::size_t k = dcalc_stage(spec);
  const PathStage& stage = spec.stages[k];
  return fmt::format("{} {} {} {}", stage.instance, stage.from, stage.to,
                     stage_output_net(spec, k));
}

// ----------------------------------------------------------------------------
// Arcs of the path
// ----------------------------------------------------------------------------
std::vector<logic::Arc> path_arcs(const PathSpec& spec,
                                      const std::map<std::string, logic::Cell>& cells) {
  std::vector<logic::Arc> arcs;
  for (const auto& stage : spec.stages) {
    auto found = cells.find(stage.cell);
    if (found == cells.end())
      throw std::runtime_error(fmt::format("{}: no arcs of cell {} (instance {})",
                                           spec.file.string(), stage.cell, stage.instance));
    const logic::Cell& cell = found->second;
    std::string where = fmt::format("{} {} ({})", spec.file.string(), stage.instance, cell.cell);

    for (const auto& [pin, level] : stage.sides)
      if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
        throw std::runtime_error(fmt::format("{}: side {} is not an input", where, pin));
    for (const auto& input : cell.inputs)
      if (input != stage.from && !stage.sides.count(input))
        throw std::runtime_error(fmt::format("{}: input {} is left open", where, input));

    const logic::Arc* match = nullptr;
    for (const auto& arc : cell.arcs)
      if (arc.related_pin == stage.from && arc.pin == stage.to && arc.side == stage.sides)
        match = &arc;
    if (!match)
      throw std::runtime_error(
          fmt::format("{}: no arc {} -> {} for the side levels given", where, stage.from,
                      stage.to));
    if (match->timing_type != "combinational")
      throw std::runtime_error(fmt::format("{}: arc {} is {}, not combinational", where,
                                           match->name, match->timing_type));
    arcs.push_back(*match);
  }
  return arcs;
}

std::string stage_edge(const std::vector<logic::Arc>& arcs, std::size_t k,
                       const std::string& input_edge) {
  if (input_edge != "rise" && input_edge != "fall")
    throw std::runtime_error("edge '" + input_edge + "' is neither rise nor fall");
  std::string edge = input_edge;
  for (std::size_t j = 0; j <= k && j < arcs.size(); ++j) {
    edge = edge == "rise" ? arcs[j].output_on_rise : arcs[j].output_on_fall;
    if (edge != "rise" && edge != "fall")
      throw std::runtime_error(fmt::format("arc {} has no output edge for that input edge",
                                           arcs[j].name));
  }
  return edge;
}

// ----------------------------------------------------------------------------
// ngspice deck
// ----------------------------------------------------------------------------
namespace {

// cases as sources and every instance of the design, nets by name; a pin
// left open gets a node of its own
void mapped_instances(const PathSpec& spec, const netlist::GateModule& module,
                      const std::map<std::string, logic::Cell>& cells, std::string& sides,
                      std::string& instances) {
  // ngspice folds case, so two nets that differ only in case would join
  std::map<std::string, std::string> folded;
  auto node_of = [&](const std::string& net) {
    std::string key = net;
    std::transform(key.begin(), key.end(), key.begin(), ::tolower);
    auto [found, added] = folded.emplace(key, net);
    if (!added && found->second != net)
      throw std::runtime_error(fmt::format("{}: nets {} and {} are one node in ngspice",
                                           spec.design.string(), found->second, net));
    return net;
  };

  for (const auto& [port, level] : spec.cases)
    sides += fmt::format("v_{0} {0} 0 {1}\n", node_of(port), level ? "{vdd}" : "0");
  for (const auto& instance : module.instances) {
    auto found = cells.find(instance.cell);
    if (found == cells.end())
      throw std::runtime_error(fmt::format("{}: no arcs of cell {} (instance {})",
                                           spec.design.string(), instance.cell, instance.name));
    const logic::Cell& cell = found->second;
    std::string nodes;
    for (const auto& port : cell.ports) {
      std::string node;
      if (port.role == logic::Role::input || port.role == logic::Role::output) {
        node = instance.net(port.name);
        if (node.empty() && port.role == logic::Role::input)
          throw std::runtime_error(fmt::format("{}: input {}/{} is left open",
                                               spec.design.string(), instance.name, port.name));
        node = node.empty() ? instance.name + "_" + port.name : node_of(node);
      } else {
        node = port.name;
      }
      nodes += " " + node;
    }
    for (const auto& [pin, net] : instance.pins)
      if (std::none_of(cell.ports.begin(), cell.ports.end(),
                       [&](const logic::Port& port) { return port.name == pin; }))
        throw std::runtime_error(fmt::format("{}: {} has no pin {}", spec.design.string(),
                                             instance.cell, pin));
    instances += fmt::format("x{}{} {}\n", instance.name, nodes, cell.cell);
  }
}

// node of the receiving input in the min run, which a buffer drives from net
std::string buffered(const std::string& net) { return net + "_buf"; }

// min is null for the run on the real pins
struct MinRun {
  std::string                 edge;
  const std::vector<NetLoad>* loads = nullptr;
};

std::string build_deck(const PathSpec& spec, const std::map<std::string, logic::Cell>& cells,
                       const std::vector<logic::Arc>& arcs, const PathDeckContext& context,
                       const netlist::GateModule* module, const MinRun* min) {
  const auto& pct = context.thresholds.pct;
  double vdd = context.corner.vdd;
  double ramp = spec.slew * context.thresholds.ramp_per_slew();
  if (spec.mapped != (module != nullptr))
    throw std::runtime_error(fmt::format("{}: a mapped design needs its netlist, and only it",
                                         spec.name));
  if (module && min)
    throw std::runtime_error(fmt::format("{}: the min run of a mapped design is not built",
                                         spec.name));

  std::vector<std::string> deck_cells;
  if (module)
    deck_cells = design_cells(*module);
  else
    for (const auto& stage : spec.stages)
      if (std::find(deck_cells.begin(), deck_cells.end(), stage.cell) == deck_cells.end())
        deck_cells.push_back(stage.cell);

  // supplies once, includes once per cell
  std::vector<std::string> supply_list;
  std::string includes;
  std::set<std::string> included;
  for (const auto& name : deck_cells) {
    auto found = cells.find(name);
    if (found == cells.end())
      throw std::runtime_error(fmt::format("{}: no arcs of cell {}", spec.name, name));
    const logic::Cell& cell = found->second;
    std::istringstream lines(spice::supply_lines(cell));
    std::string line;
    while (std::getline(lines, line))
      if (std::find(supply_list.begin(), supply_list.end(), line) == supply_list.end())
        supply_list.push_back(line);
    if (included.insert(cell.cell).second) {
      fs::path netlist = context.root / cell.netlist;
      if (!fs::exists(netlist))
        throw std::runtime_error(fmt::format("netlist of {} not found: {}", cell.cell,
                                             netlist.string()));
      includes += ".include " + netlist.string() + "\n";
    }
  }
  std::string supplies;
  for (const auto& line : supply_list) supplies += line + "\n";

  // side sources and instances, ports in subckt order
  std::string sides;
  std::string instances;
  if (module) mapped_instances(spec, *module, cells, sides, instances);
  for (std::size_t k = 0; !module && k < spec.stages.size(); ++k) {
    const PathStage& stage = spec.stages[k];
    const logic::Cell& cell = cells.at(stage.cell);
    for (const auto& [pin, level] : stage.sides)
      sides += fmt::format("v_{0} {0} 0 {1}\n", side_port(stage, pin), level ? "{vdd}" : "0");

    std::string nodes;
    for (const auto& port : cell.ports) {
      std::string node;
      if (port.role == logic::Role::input) {
        if (port.name == stage.from)
          node = min && k > 0 ? buffered(stage_input_net(spec, k)) : stage_input_net(spec, k);
        else if (stage.sides.count(port.name))
          node = side_port(stage, port.name);
        else
          throw std::runtime_error(fmt::format("{} {}: input {} is left open", spec.name,
                                               stage.instance, port.name));
      } else if (port.role == logic::Role::output) {
        node = port.name == stage.to ? stage_output_net(spec, k)
                                     : side_port(stage, port.name);
      } else {
        node = port.name;
      }
      nodes += " " + node;
    }
    instances += fmt::format("x{}{} {}\n", stage.instance, nodes, cell.cell);
  }

  // min run: the low end alone on each net, the receiving input buffered
  if (min) {
    if (min->loads->size() + 1 != spec.stages.size())
      throw std::runtime_error(fmt::format("{}: {} min loads for {} inter-stage nets", spec.name,
                                           min->loads->size(), spec.stages.size() - 1));
    instances += "\n* low ends of the receiving pins, inputs through ideal buffers\n";
    for (std::size_t k = 0; k < min->loads->size(); ++k) {
      const NetLoad& load = (*min->loads)[k];
      if (load.net != stage_output_net(spec, k))
        throw std::runtime_error(fmt::format("{}: min load {} is not on net {}", spec.name,
                                             load.net, stage_output_net(spec, k)));
      if (!std::isfinite(load.low) || !(load.low > 0.0))
        throw std::runtime_error(fmt::format("{}: min load {} pF on {} is not positive",
                                             spec.name, load.low, load.net));
      instances += fmt::format("cmin_{0} {0} 0 {1}p\n", load.net, spice_number(load.low));
      instances += fmt::format("ebuf_{0} {1} 0 {0} 0 1\n", load.net, buffered(load.net));
    }
  }

  // window: each edge is its own transient from the operating point of its
  // initial level, with ample time to settle through the chain
  double t1 = 0.05;
  double settle = 2.0 + 1.0 * spec.stages.size();
  double stop = t1 + ramp + settle;
  double step = std::max(1e-4, ramp / 20.0);

  std::string last_rise = stage_edge(arcs, arcs.size() - 1, "rise");
  std::string last_fall = stage_edge(arcs, arcs.size() - 1, "fall");
  auto output_level = [&](const std::string& edge) {
    return spice_number((edge == "rise" ? pct.output_rise : pct.output_fall) / 100.0 * vdd);
  };

  std::ostringstream control;
  for (const char* path_edge : {"rise", "fall"}) {
    const bool rise = std::string(path_edge) == "rise";
    if (min && min->edge != path_edge) continue;
    const std::string last = rise ? last_rise : last_fall;
    control << fmt::format("* path input {}s at t1\n", path_edge);
    control << fmt::format("alterparam vlo={}\nalterparam vhi={}\nreset\n",
                           rise ? "0" : spice_number(vdd), rise ? spice_number(vdd) : "0");
    control << fmt::format("tran {0}n {1}n 0 {0}n\n", spice_number(step), spice_number(stop));
    control << fmt::format(
        "meas tran path_{0} trig v({1}) val={2} td=0 {0}=1 targ v({3}) val={4} td=0 {5}=1\n",
        path_edge, spec.input,
        spice_number((rise ? pct.input_rise : pct.input_fall) / 100.0 * vdd), spec.output,
        output_level(last), last);
    control << fmt::format("echo RESULT {}{} $&path_{}\n", min ? "min_" : "", path_edge,
                           path_edge);

    // stage check: the checked stage's own input and output in this edge's run
    if (!spec.dcalc.empty() && !min) {
      std::size_t k = dcalc_stage(spec);
      std::string input = stage_input_net(spec, k);
      std::string output = stage_output_net(spec, k);
      std::string in_edge = k == 0 ? path_edge : stage_edge(arcs, k - 1, path_edge);
      std::string out_edge = stage_edge(arcs, k, path_edge);
      double in_level = (in_edge == "rise" ? pct.input_rise : pct.input_fall) / 100.0 * vdd;
      control << fmt::format(
          "meas tran stage_{0} trig v({1}) val={2} td=0 {3}=1 targ v({4}) val={5} td=0 "
          "{0}=1\n",
          out_edge, input, spice_number(in_level), in_edge, output, output_level(out_edge));
      control << fmt::format("echo RESULT stage_{0} $&stage_{0}\n", out_edge);
    }
  }

  std::map<std::string, std::string> values = {
      {"PATH", spec.name},
      {"CORNER", context.corner.name},
      {"MODELS", spice::models_line(context.corner)},
      {"INCLUDES", includes},
      {"TEMP", spice_number(context.corner.temp)},
      {"VDD", spice_number(vdd)},
      {"SLEW", spice_number(spec.slew)},
      {"LOAD", spice_number(spec.load)},
      {"RAMP_PER_SLEW", spice_number(context.thresholds.ramp_per_slew())},
      {"T1", spice_number(t1)},
      {"SUPPLIES", supplies},
      {"SIDES", sides},
      {"INPUT", spec.input},
      {"OUTPUT", spec.output},
      {"INSTANCES", instances},
      {"CONTROL", control.str()},
  };
  return spice::fill_template(spice::read_text(context.deck_template), values);
}

}  // namespace

std::string path_deck(const PathSpec& spec, const std::map<std::string, logic::Cell>& cells,
                      const std::vector<logic::Arc>& arcs, const PathDeckContext& context,
                      const netlist::GateModule* module) {
  return build_deck(spec, cells, arcs, context, module, nullptr);
}

std::string path_min_deck(const PathSpec& spec, const std::map<std::string, logic::Cell>& cells,
                          const std::vector<logic::Arc>& arcs, const PathDeckContext& context,
                          const std::string& input_edge, const std::vector<NetLoad>& loads) {
  if (input_edge != "rise" && input_edge != "fall")
    throw std::runtime_error("edge '" + input_edge + "' is neither rise nor fall");
  MinRun min{input_edge, &loads};
  return build_deck(spec, cells, arcs, context, nullptr, &min);
}

// ----------------------------------------------------------------------------
// OpenSTA
// ----------------------------------------------------------------------------
std::string run_sta(const PathSpec& spec, const std::vector<std::string>& libraries,
                    const fs::path& folder, const fs::path& script_file) {
  if (std::system("command -v sta > /dev/null 2>&1") != 0)
    throw std::runtime_error("sta (OpenSTA) is not on PATH");
  fs::path script = fs::absolute(script_file);
  if (!fs::exists(script)) throw std::runtime_error("script not found: " + script.string());
  fs::create_directories(folder);

  std::string libs;
  for (const auto& file : libraries) libs += (libs.empty() ? "" : " ") + fs::absolute(file).string();
  std::map<std::string, std::string> settings = {
      {"PEEL_PATH_LIBS", libs},
      {"PEEL_PATH_DESIGN", fs::absolute(spec.design).string()},
      {"PEEL_PATH_TOP", spec.top},
      {"PEEL_PATH_INPUT", spec.input},
      {"PEEL_PATH_OUTPUT", spec.output},
      {"PEEL_PATH_CASES", case_list(spec)},
      {"PEEL_PATH_STAGES", stage_list(spec)},
      {"PEEL_PATH_SIDES", side_list(spec)},
      {"PEEL_PATH_SLEW", spice::spice_number(spec.slew)},
      {"PEEL_PATH_LOAD", spice::spice_number(spec.load)},
      {"PEEL_PATH_DCALC", dcalc_list(spec)},
  };
  for (const auto& [name, value] : settings) setenv(name.c_str(), value.c_str(), 1);

  fs::path log = folder / "sta.log";
  fs::remove(log);
  std::string command = fmt::format("cd '{}' && sta -no_init -exit '{}' > sta.log 2>&1",
                                    folder.string(), script.string());
  int status = std::system(command.c_str());
  if (!fs::exists(log)) throw std::runtime_error("OpenSTA wrote no log in " + folder.string());
  std::string text = spice::read_text(log);
  int code = status == -1 ? -1 : (WIFEXITED(status) ? WEXITSTATUS(status) : 128);
  if (code != 0)
    throw std::runtime_error(fmt::format("OpenSTA exited with {}, see {}", code, log.string()));
  return text;
}

// ----------------------------------------------------------------------------
// OpenSTA output
// ----------------------------------------------------------------------------
namespace {

bool read_number(const std::string& text, double& value) {
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end != text.c_str() && *end == '\0' && std::isfinite(value);
}

// lines of an OpenSTA log: number, "SOURCE:NUMBER" for messages, text; a
// Warning or Error anywhere in it throws
std::vector<std::tuple<int, std::string, std::string>> sta_lines(const std::string& log,
                                                                 const std::string& source) {
  std::vector<std::tuple<int, std::string, std::string>> lines;
  std::istringstream in(log);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    std::string at = fmt::format("{}:{}", source, ++number);
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      throw std::runtime_error(fmt::format("{}: OpenSTA reported '{}'", at, line));
    lines.emplace_back(number, at, line);
  }
  return lines;
}

const StaRow& find_row(const StaEdge& sta, const std::string& pin, const std::string& what) {
  const StaRow* found = nullptr;
  for (const auto& row : sta.rows)
    if (row.pin == pin) {
      if (found) throw std::runtime_error(fmt::format("{}: pin {} reported twice", what, pin));
      found = &row;
    }
  if (!found) throw std::runtime_error(fmt::format("{}: no report row for {}", what, pin));
  return *found;
}

std::vector<std::string> words_of(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

}  // namespace

std::map<std::string, StaEdge> parse_sta_output(const std::string& log,
                                                const std::string& source) {
  std::map<std::string, StaEdge> edges;
  std::map<std::string, int> path_lines, min_lines, report_lines, min_report_lines;
  std::string open_report;
  bool open_min = false;
  int open_line = 0;

  for (const auto& [number, at, line] : sta_lines(log, source)) {
    auto words = words_of(line);
    if (words.empty()) continue;
    const std::string& tag = words[0];

    if (tag == "PATH" || tag == "PATH_MIN") {
      double value = 0.0;
      if (words.size() != 3 || (words[1] != "rise" && words[1] != "fall") ||
          !read_number(words[2], value))
        throw std::runtime_error(fmt::format("{}: garbled line '{}'", at, line));
      auto& seen = tag == "PATH" ? path_lines : min_lines;
      if (seen.count(words[1]))
        throw std::runtime_error(fmt::format("{}: second {} {} line", at, tag, words[1]));
      seen[words[1]] = number;
      (tag == "PATH" ? edges[words[1]].delay : edges[words[1]].min_delay) = value;
      continue;
    }
    if (tag == "BEGIN_REPORT" || tag == "BEGIN_REPORT_MIN") {
      auto& seen = tag == "BEGIN_REPORT" ? report_lines : min_report_lines;
      if (words.size() != 2 || (words[1] != "rise" && words[1] != "fall") ||
          !open_report.empty() || seen.count(words[1]))
        throw std::runtime_error(fmt::format("{}: unexpected '{}'", at, line));
      open_report = words[1];
      open_min = tag == "BEGIN_REPORT_MIN";
      open_line = number;
      seen[open_report] = number;
      continue;
    }
    if (tag == "END_REPORT" || tag == "END_REPORT_MIN") {
      if (words.size() != 2 || words[1] != open_report || open_min != (tag == "END_REPORT_MIN"))
        throw std::runtime_error(fmt::format("{}: unexpected '{}'", at, line));
      open_report.clear();
      continue;
    }
    if (open_report.empty()) continue;

    // report row: [cap] slew delay time edge pin [(cell)]
    auto marker = std::find_if(words.begin(), words.end(),
                               [](const std::string& word) { return word == "^" || word == "v"; });
    if (marker == words.end() || marker + 1 == words.end()) continue;
    std::size_t count = marker - words.begin();
    std::vector<double> numbers(count);
    for (std::size_t i = 0; i < count; ++i)
      if (!read_number(words[i], numbers[i]))
        throw std::runtime_error(fmt::format("{}: garbled report row '{}'", at, line));
    // the external delay row carries delay and time only
    if (count < 3) continue;
    if (count > 4) throw std::runtime_error(fmt::format("{}: garbled report row '{}'", at, line));
    StaRow row;
    row.pin   = *(marker + 1);
    row.edge  = *marker == "^" ? "rise" : "fall";
    row.cap   = count == 4 ? numbers[0] : -1.0;
    row.slew  = numbers[count - 3];
    row.delay = numbers[count - 2];
    (open_min ? edges[open_report].min_rows : edges[open_report].rows).push_back(row);
  }
  if (!open_report.empty())
    throw std::runtime_error(fmt::format("{}:{}: {} report of {} is not closed", source,
                                         open_line, open_min ? "min" : "max", open_report));

  for (const char* edge : {"rise", "fall"}) {
    if (!path_lines.count(edge))
      throw std::runtime_error(fmt::format("{}: no PATH {} line", source, edge));
    if (!min_lines.count(edge))
      throw std::runtime_error(fmt::format("{}: no PATH_MIN {} line", source, edge));
    if (!report_lines.count(edge) || edges[edge].rows.empty())
      throw std::runtime_error(fmt::format("{}: no report rows for {}", source, edge));
    if (!min_report_lines.count(edge) || edges[edge].min_rows.empty())
      throw std::runtime_error(fmt::format("{}: no min report rows for {}", source, edge));
  }
  if (edges.size() != 2)
    throw std::runtime_error(fmt::format("{}: edges other than rise and fall", source));
  return edges;
}

StaEdge min_path(const StaEdge& sta) {
  StaEdge min;
  min.delay     = sta.min_delay;
  min.min_delay = sta.min_delay;
  min.rows      = sta.min_rows;
  min.min_rows  = sta.min_rows;
  return min;
}

// ----------------------------------------------------------------------------
// Min run
// ----------------------------------------------------------------------------
namespace {

// what OpenSTA's min analysis takes for the pin on a net of this edge
std::optional<double> min_capacitance(const liberty::Pin& pin, const std::string& edge) {
  bool rise = edge == "rise";
  const auto& range = rise ? pin.rise_capacitance_range : pin.fall_capacitance_range;
  const auto& edge_value = rise ? pin.rise_capacitance : pin.fall_capacitance;
  if (range) return range->low;
  if (edge_value) return edge_value;
  return pin.capacitance;
}

const liberty::Pin& written_pin(const PathSpec& spec,
                                const std::map<std::string, liberty::Cell>& cells,
                                const std::string& cell, const std::string& name) {
  auto found = cells.find(cell);
  if (found == cells.end())
    throw std::runtime_error(fmt::format("{}: cell {} is not among the written libraries",
                                         spec.name, cell));
  const liberty::Pin* pin = found->second.find_pin(name);
  if (!pin)
    throw std::runtime_error(fmt::format("{}: cell {} has no pin {}", spec.name, cell, name));
  return *pin;
}

}  // namespace

std::vector<NetLoad> min_loads(const PathSpec& spec, const std::vector<logic::Arc>& arcs,
                               const std::map<std::string, liberty::Cell>& cells,
                               const std::string& input_edge) {
  std::vector<NetLoad> loads;
  for (std::size_t k = 0; k + 1 < spec.stages.size(); ++k) {
    const PathStage& receiver = spec.stages[k + 1];
    NetLoad load;
    load.net  = stage_output_net(spec, k);
    load.edge = stage_edge(arcs, k, input_edge);
    load.pin  = receiver.instance + "/" + receiver.from;

    const PathStage& driver = spec.stages[k];
    auto low = min_capacitance(written_pin(spec, cells, receiver.cell, receiver.from), load.edge);
    if (!low)
      throw std::runtime_error(fmt::format("{}: {} pin {} has no capacitance for a {} edge",
                                           spec.name, receiver.cell, receiver.from, load.edge));
    load.low = *low;

    // OpenSTA adds the driving pin's own capacitance to the net total
    auto own = min_capacitance(written_pin(spec, cells, driver.cell, driver.to), load.edge);
    load.driver = own.value_or(0.0);
    loads.push_back(load);
  }
  return loads;
}

void check_min_loads(const PathSpec& spec, const std::vector<NetLoad>& loads,
                     const std::vector<StaRow>& min_rows, const std::string& input_edge) {
  std::string what = fmt::format("{} {} input, min report", spec.name, input_edge);
  if (loads.size() + 1 != spec.stages.size())
    throw std::runtime_error(fmt::format("{}: {} loads for {} inter-stage nets", what,
                                         loads.size(), spec.stages.size() - 1));
  StaEdge min;
  min.rows = min_rows;
  for (std::size_t k = 0; k < loads.size(); ++k) {
    const PathStage& driver = spec.stages[k];
    const StaRow& row = find_row(min, driver.instance + "/" + driver.to, what);
    if (row.edge != loads[k].edge)
      throw std::runtime_error(fmt::format("{}: {}/{} {}s, the min run loads {} for a {}",
                                           what, driver.instance, driver.to, row.edge,
                                           loads[k].net, loads[k].edge));
    // the report prints six decimals of a pF
    if (std::fabs(row.cap - loads[k].total()) > 1e-6)
      throw std::runtime_error(fmt::format(
          "{}: OpenSTA loads {} with {:.6f} pF, the low end of {} and the driving pin give "
          "{:.6f} pF", what, loads[k].net, row.cap, loads[k].pin, loads[k].total()));
  }
}

// ----------------------------------------------------------------------------
// Stage check: report_dcalc of one stage
// ----------------------------------------------------------------------------
namespace {

const std::string number_text = R"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)";

double number_of(const std::string& text, const std::string& at, const std::string& line) {
  double value = 0.0;
  if (!read_number(text, value))
    throw std::runtime_error(fmt::format("{}: unparsed line '{}'", at, line));
  return value;
}

std::string edge_of(const std::string& mark) { return mark == "^" ? "rise" : "fall"; }

// one value of an arc, set once; a second differing value is an error
void set_once(double& slot, double value, const char* what, const std::string& at) {
  if (slot >= 0.0 && std::fabs(slot - value) > 1e-9)
    throw std::runtime_error(fmt::format("{}: {} {} where {} was read before", at, what, value,
                                         slot));
  slot = value;
}

}  // namespace

DcalcReport parse_dcalc_output(const std::string& log, const std::string& source) {
  static const std::regex begin_dcalc(R"(^BEGIN_DCALC (\S+) (\S+) (\S+)$)");
  static const std::regex edge_line(R"(^DCALC_EDGE (held|disabled) (\S.*)$)");
  static const std::regex arc_line(R"(^(\S+) (\^|v) -> (\S+) (\^|v)$)");
  static const std::regex axis_line("(input_net_transition|total_output_net_capacitance) = (" +
                                    number_text + ")");
  static const std::regex value_line("^(Table value|PVT scale factor|Delay|Slew|Driver waveform "
                                     "slew) = (" + number_text + ")$");
  static const std::regex table_line("^(" + number_text + " )?\\| +" + number_text + "( +" +
                                     number_text + ")*$");
  static const std::regex rule_line(R"(^v +-+$)");
  static const std::regex dots_line(R"(^\.+$)");
  static const std::regex pvt_line("^P = " + number_text + " V = " + number_text + " T = " +
                                   number_text + "$");
  static const std::regex load_pin("^ +\\S+ input \\(\\S+\\) (" + number_text + ")(?:-(" +
                                   number_text + "))?$");
  static const std::regex net_cap(R"(^ *(Pin|Wire|Total) capacitance: ()" + number_text +
                                  ")(?:-(" + number_text + "))?$");

  DcalcReport report;
  std::vector<std::pair<std::string, bool>> listed;
  std::map<std::string, int> net_lines;
  enum class Section { none, dcalc, net } section = Section::none;
  int dcalc_sections = 0;
  int net_sections = 0;
  DcalcGroup* group = nullptr;
  DcalcArc* arc = nullptr;
  bool delay_read = false;
  bool slew_read = false;

  for (const auto& [number, at, line] : sta_lines(log, source)) {
    std::smatch match;

    // section marks
    if (std::regex_match(line, match, begin_dcalc)) {
      if (section != Section::none || dcalc_sections++)
        throw std::runtime_error(fmt::format("{}: unexpected '{}'", at, line));
      section = Section::dcalc;
      report.instance = match[1];
      report.from     = match[2];
      report.to       = match[3];
      continue;
    }
    if (line == "END_DCALC") {
      if (section != Section::dcalc)
        throw std::runtime_error(fmt::format("{}: unexpected '{}'", at, line));
      section = Section::none;
      continue;
    }
    if (line.rfind("BEGIN_NET ", 0) == 0) {
      if (section != Section::none || net_sections++ || words_of(line).size() != 2)
        throw std::runtime_error(fmt::format("{}: unexpected '{}'", at, line));
      section = Section::net;
      report.net = words_of(line)[1];
      continue;
    }
    if (line == "END_NET") {
      if (section != Section::net)
        throw std::runtime_error(fmt::format("{}: unexpected '{}'", at, line));
      section = Section::none;
      continue;
    }

    // report_net: the three capacitances; names and counts pass
    if (section == Section::net) {
      if (std::regex_match(line, match, load_pin)) {
        report.loads_max += number_of(match[match[2].matched ? 2 : 1], at, line);
        continue;
      }
      if (!std::regex_match(line, match, net_cap)) continue;
      std::string kind = match[1];
      if (net_lines[kind]++)
        throw std::runtime_error(fmt::format("{}: second {} capacitance line", at, kind));
      double low = number_of(match[2], at, line);
      double high = match[3].matched ? number_of(match[3], at, line) : low;
      if (kind == "Total") {
        report.total_min = low;
        report.total_max = high;
      } else {
        (kind == "Pin" ? report.pin_max : report.wire_max) = high;
      }
      continue;
    }
    if (section == Section::none) continue;

    // report_dcalc: every line is known
    if (line.empty() || std::regex_match(line, dots_line)) continue;
    if (std::regex_match(line, match, edge_line)) {
      if (group)
        throw std::runtime_error(fmt::format("{}: edge listed after the report began", at));
      listed.emplace_back(match[2], match[1] == "held");
      continue;
    }
    if (line.rfind("Library: ", 0) == 0) {
      if (arc && !(delay_read && slew_read))
        throw std::runtime_error(fmt::format("{}: edge before the last arc's delay and slew", at));
      if (report.groups.size() == listed.size())
        throw std::runtime_error(fmt::format(
            "{}: report_dcalc reports more timing edges than the {} listed", at, listed.size()));
      DcalcGroup next;
      next.condition = listed[report.groups.size()].first;
      next.held      = listed[report.groups.size()].second;
      report.groups.push_back(next);
      group = &report.groups.back();
      arc = nullptr;
      continue;
    }
    if (!group) throw std::runtime_error(fmt::format("{}: unparsed line '{}'", at, line));
    if (line.rfind("Cell: ", 0) == 0) {
      group->cell = line.substr(6);
      continue;
    }
    if (line.rfind("Arc sense: ", 0) == 0 || line.rfind("Arc type: ", 0) == 0) continue;
    if (std::regex_match(line, match, arc_line)) {
      if (match[1] != report.from || match[3] != report.to)
        throw std::runtime_error(fmt::format("{}: arc '{}' is not {} -> {}", at, line,
                                             report.from, report.to));
      if (arc && !(delay_read && slew_read))
        throw std::runtime_error(fmt::format("{}: arc before the last one's delay and slew", at));
      DcalcArc next;
      next.from_edge = edge_of(match[2]);
      next.to_edge   = edge_of(match[4]);
      group->arcs.push_back(next);
      arc = &group->arcs.back();
      delay_read = slew_read = false;
      continue;
    }
    if (!arc) throw std::runtime_error(fmt::format("{}: unparsed line '{}'", at, line));
    if (std::regex_match(line, pvt_line) || std::regex_match(line, rule_line) ||
        std::regex_match(line, table_line))
      continue;
    if (std::regex_search(line, match, axis_line)) {
      if (line.rfind("-------", 0) != 0 && line.rfind("|", 0) != 0)
        throw std::runtime_error(fmt::format("{}: unparsed line '{}'", at, line));
      double value = number_of(match[2], at, line);
      if (match[1] == "input_net_transition")
        set_once(arc->slew, value, "input slew", at);
      else
        set_once(arc->load, value, "load", at);
      continue;
    }
    if (std::regex_match(line, match, value_line)) {
      double value = number_of(match[2], at, line);
      std::string name = match[1];
      bool& read = name == "Delay" ? delay_read : slew_read;
      if (name == "Delay" || name == "Slew") {
        if (read) throw std::runtime_error(fmt::format("{}: second {} line", at, name));
        read = true;
        (name == "Delay" ? arc->delay : arc->out_slew) = value;
      }
      continue;
    }
    throw std::runtime_error(fmt::format("{}: unparsed line '{}'", at, line));
  }

  // every part present
  if (section != Section::none)
    throw std::runtime_error(fmt::format("{}: report_dcalc or report_net section not closed",
                                         source));
  if (!dcalc_sections) throw std::runtime_error(fmt::format("{}: no report_dcalc section", source));
  if (!net_sections) throw std::runtime_error(fmt::format("{}: no report_net section", source));
  for (const char* kind : {"Pin", "Wire", "Total"})
    if (!net_lines.count(kind))
      throw std::runtime_error(fmt::format("{}: report_net of {} has no {} capacitance", source,
                                           report.net, kind));
  if (listed.empty())
    throw std::runtime_error(fmt::format("{}: no timing edge listed for report_dcalc", source));
  if (report.groups.size() != listed.size())
    throw std::runtime_error(fmt::format("{}: report_dcalc reports {} timing edges, {} listed",
                                         source, report.groups.size(), listed.size()));
  for (const auto& entry : report.groups) {
    if (entry.arcs.empty())
      throw std::runtime_error(fmt::format("{}: no arc reported when {}", source,
                                           entry.condition));
    for (const auto& item : entry.arcs)
      if (item.slew < 0.0 || item.load < 0.0)
        throw std::runtime_error(fmt::format("{}: {} {} -> {} when {} has no table indices",
                                             source, report.from, item.from_edge, item.to_edge,
                                             entry.condition));
  }
  if (!(delay_read && slew_read))
    throw std::runtime_error(fmt::format("{}: last arc has no delay or slew", source));
  return report;
}

std::map<std::string, DcalcPoint> dcalc_points(const DcalcReport& report, const logic::Arc& arc) {
  std::string what = fmt::format("report_dcalc {} {} -> {}", report.instance, report.from,
                                 report.to);
  if (arc.related_pin != report.from || arc.pin != report.to)
    throw std::runtime_error(fmt::format("{}: the arc {} is {} -> {}", what, arc.name,
                                         arc.related_pin, arc.pin));
  const DcalcGroup* held = nullptr;
  for (const auto& group : report.groups)
    if (group.held) {
      if (held) throw std::runtime_error(fmt::format("{}: more than one edge held", what));
      held = &group;
    }
  if (!held) throw std::runtime_error(fmt::format("{}: no edge held", what));

  std::map<std::string, DcalcPoint> points;
  for (const char* input_edge : {"rise", "fall"}) {
    std::string output_edge = input_edge == std::string("rise") ? arc.output_on_rise
                                                                : arc.output_on_fall;
    auto swapped = [&](const DcalcArc& item) {
      return std::runtime_error(fmt::format("{}: OpenSTA times {} {} -> {} {}, the arc {} gives "
                                            "{} {} -> {} {}", what, report.from, item.from_edge,
                                            report.to, item.to_edge, arc.name, report.from,
                                            input_edge, report.to, output_edge));
    };
    const DcalcArc* found = nullptr;
    for (const auto& item : held->arcs)
      if (item.from_edge == input_edge) {
        if (found)
          throw std::runtime_error(fmt::format("{}: two arcs from {} {}", what, report.from,
                                               input_edge));
        found = &item;
      }
    if (!found)
      for (const auto& item : held->arcs)
        if (item.to_edge == output_edge) throw swapped(item);
    if (!found)
      throw std::runtime_error(fmt::format("{}: no arc {} {} -> {} {} when {}", what, report.from,
                                           input_edge, report.to, output_edge, held->condition));
    if (found->to_edge != output_edge) throw swapped(*found);
    double margin = 1e-6;
    if (found->load < report.total_min - margin || found->load > report.total_max + margin)
      throw std::runtime_error(fmt::format("{}: load {} pF outside report_net's {} to {} pF on {}",
                                           what, found->load, report.total_min,
                                           report.total_max, report.net));
    if (points.count(output_edge))
      throw std::runtime_error(fmt::format("{}: both input edges give {} {}", what, report.to,
                                           output_edge));
    DcalcPoint point;
    point.input_edge  = input_edge;
    point.output_edge = output_edge;
    point.slew        = found->slew;
    point.load        = found->load;
    point.delay       = found->delay;
    point.out_slew    = found->out_slew;
    points[output_edge] = point;
  }
  return points;
}

StageCheck judge_stage(const std::string& edge, double sta, double spice,
                       const charz::UnseenLimits& limits) {
  if (!std::isfinite(sta))
    throw std::runtime_error(fmt::format("{}: STA delay {} is not a number", edge, sta));
  if (!std::isfinite(spice))
    throw std::runtime_error(fmt::format("{}: ngspice delay {} is not a number", edge, spice));
  if (!(limits.relative > 0.0) || !(limits.absolute > 0.0))
    throw std::runtime_error(fmt::format("{}: stage limits {} and {} ns must be positive", edge,
                                         limits.relative, limits.absolute));
  StageCheck check;
  check.edge       = edge;
  check.sta        = sta;
  check.spice      = spice;
  check.difference = sta - spice;
  check.bound      = std::max(limits.relative * std::fabs(spice), limits.absolute);
  check.pass       = std::fabs(check.difference) <= check.bound;
  return check;
}

// ----------------------------------------------------------------------------
// Second calculation of the STA figure
// ----------------------------------------------------------------------------
namespace {

std::string strip_blanks(std::string text) {
  text.erase(std::remove_if(text.begin(), text.end(), [](char c) { return c == ' '; }),
             text.end());
  return text;
}

}  // namespace

std::vector<StagePoint> stage_points(const PathSpec& spec, const std::vector<logic::Arc>& arcs,
                                     const StaEdge& sta, const std::string& input_edge) {
  std::string what = fmt::format("{} {} input", spec.name, input_edge);
  const StaRow& input = find_row(sta, spec.input, what);
  if (input.edge != input_edge)
    throw std::runtime_error(fmt::format("{}: input {} is reported as {}", what, spec.input,
                                         input.edge));

  std::vector<StagePoint> points;
  double slew = input.slew;
  for (std::size_t k = 0; k < spec.stages.size(); ++k) {
    const PathStage& stage = spec.stages[k];
    const StaRow& row = find_row(sta, stage.instance + "/" + stage.to, what);
    std::string expected = stage_edge(arcs, k, input_edge);
    if (row.edge != expected)
      throw std::runtime_error(fmt::format("{}: {}/{} {}s, the arc {} gives {}", what,
                                           stage.instance, stage.to, row.edge,
                                           arcs[k].name, expected));
    if (row.cap < 0.0)
      throw std::runtime_error(fmt::format("{}: no load reported on {}/{}", what,
                                           stage.instance, stage.to));
    StagePoint point;
    point.instance = stage.instance;
    point.edge     = row.edge;
    point.slew     = slew;
    point.load     = row.cap;
    point.delay    = row.delay;
    point.out_slew = row.slew;
    points.push_back(point);
    slew = row.slew;
  }
  return points;
}

void look_up_tables(const PathSpec& spec, const std::vector<logic::Arc>& arcs,
                    const std::map<std::string, liberty::Cell>& cells,
                    std::vector<StagePoint>& points) {
  if (points.size() != spec.stages.size())
    throw std::runtime_error(fmt::format("{}: {} stage points for {} stages", spec.name,
                                         points.size(), spec.stages.size()));
  for (std::size_t k = 0; k < points.size(); ++k) {
    const PathStage& stage = spec.stages[k];
    auto found = cells.find(stage.cell);
    if (found == cells.end())
      throw std::runtime_error(fmt::format("{}: cell {} is not among the written libraries",
                                           spec.name, stage.cell));
    const liberty::Pin* pin = found->second.find_pin(stage.to);
    if (!pin)
      throw std::runtime_error(fmt::format("{}: cell {} has no pin {}", spec.name, stage.cell,
                                           stage.to));
    const liberty::Timing* timing = nullptr;
    for (const auto& group : pin->timing)
      if (group.related_pin == stage.from &&
          strip_blanks(group.when) == strip_blanks(arcs[k].when)) {
        if (timing)
          throw std::runtime_error(fmt::format("{}: {} has two timing groups {} -> {} when {}",
                                               spec.name, stage.cell, stage.from, stage.to,
                                               arcs[k].when));
        timing = &group;
      }
    if (!timing)
      throw std::runtime_error(fmt::format("{}: {} has no timing group {} -> {} when {}",
                                           spec.name, stage.cell, stage.from, stage.to,
                                           arcs[k].when));
    const auto& table = points[k].edge == "rise" ? timing->cell_rise : timing->cell_fall;
    if (!table)
      throw std::runtime_error(fmt::format("{}: {} {} -> {} when {} has no cell_{} table",
                                           spec.name, stage.cell, stage.from, stage.to,
                                           arcs[k].when, points[k].edge));
    const auto& slew_table =
        points[k].edge == "rise" ? timing->rise_transition : timing->fall_transition;
    if (!slew_table)
      throw std::runtime_error(fmt::format("{}: {} {} -> {} when {} has no {}_transition table",
                                           spec.name, stage.cell, stage.from, stage.to,
                                           arcs[k].when, points[k].edge));
    points[k].table = liberty::interpolate(*table, points[k].slew, points[k].load);
    points[k].table_slew = liberty::interpolate(*slew_table, points[k].slew, points[k].load);
  }
}

bool stage_sum_agrees(double path_delay, const std::vector<StagePoint>& points) {
  double sum = 0.0;
  for (const auto& point : points) sum += point.table;
  double allowed = std::max(stage_sum_tolerance * std::fabs(path_delay), stage_sum_floor_ns);
  return std::fabs(sum - path_delay) <= allowed;
}

bool stage_slews_agree(const std::vector<StagePoint>& points) {
  for (const auto& point : points) {
    double allowed = std::max(stage_sum_tolerance * point.table_slew, stage_sum_floor_ns);
    if (std::fabs(point.out_slew - point.table_slew) > allowed) return false;
  }
  return !points.empty();
}

// ----------------------------------------------------------------------------
// Gate
// ----------------------------------------------------------------------------
PathCheck compare_path(const std::string& edge, const StaEdge& sta, double spice_max,
                       double spice_min) {
  PathCheck check;
  check.max = compare_edge(edge, sta.delay, spice_max);
  check.min = compare_edge(edge, sta.min_delay, spice_min);
  return check;
}

EdgeCheck compare_edge(const std::string& edge, double sta, double spice, double limit) {
  if (!std::isfinite(sta) || !(sta > 0.0))
    throw std::runtime_error(fmt::format("{}: STA delay {} is not a positive number", edge, sta));
  if (!std::isfinite(spice) || !(spice > 0.0))
    throw std::runtime_error(
        fmt::format("{}: ngspice delay {} is not a positive number", edge, spice));
  EdgeCheck check;
  check.edge  = edge;
  check.sta   = sta;
  check.spice = spice;
  check.error = (sta - spice) / spice;
  check.pass  = std::fabs(check.error) <= limit;
  return check;
}

// ----------------------------------------------------------------------------
// Report read back for a left-out cell
// ----------------------------------------------------------------------------
std::string failing_path_rows(const fs::path& report) {
  std::ifstream in(report);
  if (!in) throw std::runtime_error("cannot read the path report " + report.string());
  std::string line, name, failing;
  static const std::regex title(R"(^timed path (\S+) at \S+$)");
  static const std::regex row(
      R"(^\s+(rise|fall)\s+(max|min)\s+\S+\s+\S+\s+([-+][0-9.]+%)\s+FAIL$)");
  std::smatch match;
  while (std::getline(in, line)) {
    if (std::regex_match(line, match, title)) name = match[1];
    if (!std::regex_match(line, match, row)) continue;
    failing += fmt::format("{}{} {} {} {}", failing.empty() ? "" : ", ", name.empty() ? "?" : name,
                           match[1].str(), match[2].str(), match[3].str());
  }
  if (name.empty()) throw std::runtime_error(report.string() + " is not a path report");
  if (failing.empty()) throw std::runtime_error(report.string() + " has no failing edge");
  return failing;
}

}  // namespace peel::compare
