// ----------------------------------------------------------------------------
// arcs_file.cpp : discovered cell and arcs, as read back
// ----------------------------------------------------------------------------
#include "charz/arcs_file.h"

#include "app/json_file.h"

#include <fstream>
#include <stdexcept>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

namespace peel::charz {

using nlohmann::json;

std::string CellInfo::role_of(const std::string& port) const {
  for (const auto& info : ports)
    if (info.name == port) return info.role;
  throw std::runtime_error(fmt::format("{}: no port {}", cell, port));
}

const OutputInfo& CellInfo::output(const std::string& name) const {
  for (const auto& info : outputs)
    if (info.name == name) return info;
  throw std::runtime_error(fmt::format("{}: no output {}", cell, name));
}

namespace {

template <typename T>
T field(const json& node, const char* key, const std::string& where) {
  return json_field<T>(node, key, where);
}

std::map<std::string, int> state(const json& node, const std::string& where) {
  std::map<std::string, int> values;
  if (!node.is_object()) throw std::runtime_error(where + ": state is not an object");
  for (const auto& [pin, value] : node.items()) {
    if (!value.is_number_integer() || (value != 0 && value != 1))
      throw std::runtime_error(fmt::format("{}: state of {} is not 0 or 1", where, pin));
    values[pin] = value.get<int>();
  }
  return values;
}

}  // namespace

CellInfo read_cell_info(const std::filesystem::path& path) {
  json root = read_json_file(path);
  const std::string where = path.string();

  CellInfo info;
  info.cell    = field<std::string>(root, "cell", where);
  info.netlist = field<std::string>(root, "netlist", where);
  info.inputs  = field<std::vector<std::string>>(root, "inputs", where);

  for (const auto& port : field<json>(root, "ports", where))
    info.ports.push_back({field<std::string>(port, "name", where + " ports"),
                          field<std::string>(port, "role", where + " ports")});

  for (const auto& output : field<json>(root, "outputs", where)) {
    OutputInfo out;
    out.name        = field<std::string>(output, "name", where + " outputs");
    out.function    = field<std::string>(output, "function", where + " outputs");
    out.three_state = field<std::string>(output, "three_state", where + " outputs");
    out.truth       = field<std::string>(output, "truth", where + " outputs");
    info.outputs.push_back(out);
  }

  for (const auto& node : field<json>(root, "arcs", where)) {
    ArcInfo arc;
    arc.name = field<std::string>(node, "name", where + " arcs");
    const std::string at = where + " arc " + arc.name;
    arc.related_pin       = field<std::string>(node, "related_pin", at);
    arc.pin               = field<std::string>(node, "pin", at);
    arc.timing_type       = field<std::string>(node, "timing_type", at);
    arc.timing_sense      = field<std::string>(node, "timing_sense", at);
    arc.when              = field<std::string>(node, "when", at);
    arc.sdf_cond          = field<std::string>(node, "sdf_cond", at);
    arc.side              = state(field<json>(node, "side", at), at);
    arc.blocking_disables = field<bool>(node, "blocking_disables", at);
    arc.hold_input        = field<bool>(node, "hold_input", at);
    json blocking = field<json>(node, "blocking", at);
    if (!blocking.is_null()) arc.blocking = state(blocking, at);
    // a three-state arc lists only the input edge that enables or disables
    json edges = field<json>(node, "output_edge", at);
    bool both = arc.timing_type == "combinational";
    if (both || edges.contains("rise"))
      arc.output_on_rise = field<std::string>(edges, "rise", at + " output_edge");
    if (both || edges.contains("fall"))
      arc.output_on_fall = field<std::string>(edges, "fall", at + " output_edge");
    if (arc.output_on_rise.empty() && arc.output_on_fall.empty())
      throw std::runtime_error(at + ": output_edge is empty");
    for (const auto& edge : {arc.output_on_rise, arc.output_on_fall})
      if (!edge.empty() && edge != "rise" && edge != "fall")
        throw std::runtime_error(fmt::format("{}: output edge '{}'", at, edge));
    info.arcs.push_back(arc);
  }
  if (info.arcs.empty()) throw std::runtime_error(where + ": no arcs");
  return info;
}

}  // namespace peel::charz
