// ----------------------------------------------------------------------------
// cell_file.cpp : discovered cell read back from its arc file
// ----------------------------------------------------------------------------
#include "logic/cell_file.h"

#include <stdexcept>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "base/json_file.h"

namespace peel::logic {

using nlohmann::json;

Role role_from_name(const std::string& name) {
  for (Role role : {Role::power, Role::ground, Role::nwell_bias, Role::substrate_bias,
                    Role::input, Role::output})
    if (name == role_name(role)) return role;
  throw std::runtime_error(fmt::format("unknown port role '{}'", name));
}

namespace {

template <typename T>
T field(const json& node, const char* key, const std::string& where) {
  return json_field<T>(node, key, where);
}

Assignment state(const json& node, const std::string& where) {
  Assignment values;
  if (!node.is_object()) throw std::runtime_error(where + ": state is not an object");
  for (const auto& [pin, value] : node.items()) {
    if (!value.is_number_integer() || (value != 0 && value != 1))
      throw std::runtime_error(fmt::format("{}: state of {} is not 0 or 1", where, pin));
    values[pin] = value.get<int>();
  }
  return values;
}

}  // namespace

Cell read_cell(const std::filesystem::path& path) {
  json root = read_json_file(path);
  const std::string where = path.string();

  Cell info;
  info.cell    = field<std::string>(root, "cell", where);
  info.netlist = field<std::string>(root, "netlist", where);
  info.inputs  = field<std::vector<std::string>>(root, "inputs", where);

  // port nets are the netlist's, so none is known here
  for (const auto& node : field<json>(root, "ports", where)) {
    Port port;
    port.name = field<std::string>(node, "name", where + " ports");
    port.net  = -1;
    try {
      port.role = role_from_name(field<std::string>(node, "role", where + " ports"));
    } catch (const std::runtime_error& error) {
      throw std::runtime_error(fmt::format("{} port {}: {}", where, port.name, error.what()));
    }
    info.ports.push_back(port);
  }

  for (const auto& node : field<json>(root, "outputs", where)) {
    OutputFunction out;
    out.name        = field<std::string>(node, "name", where + " outputs");
    out.function    = field<std::string>(node, "function", where + " outputs");
    out.three_state = field<std::string>(node, "three_state", where + " outputs");
    out.truth       = field<std::string>(node, "truth", where + " outputs");
    info.outputs.push_back(out);
  }

  for (const auto& node : field<json>(root, "arcs", where)) {
    Arc arc;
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

}  // namespace peel::logic
