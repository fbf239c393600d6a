// ----------------------------------------------------------------------------
// cell_deck.cpp : deck lines shared by every cell deck
// ----------------------------------------------------------------------------
#include "spice/cell_deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <utility>
#include <vector>

#include <fmt/format.h>

#include "spice/ngspice.h"

namespace peel::spice {

namespace fs = std::filesystem;

std::string port_list(const logic::Cell& cell) {
  std::string text;
  for (const auto& port : cell.ports) text += (text.empty() ? "" : " ") + port.name;
  return text;
}

std::string supply_lines(const logic::Cell& cell) {
  std::string text;
  for (const auto& port : cell.ports) {
    using logic::Role;
    if (port.role == Role::power || port.role == Role::nwell_bias)
      text += fmt::format("v_{0} {0} 0 {{vdd}}\n", port.name);
    else if (port.role == Role::ground || port.role == Role::substrate_bias)
      text += fmt::format("v_{0} {0} 0 0\n", port.name);
  }
  return text;
}

namespace {

// level of every input but `skip`, in input order; an open input throws
std::vector<std::pair<std::string, int>> state_levels(const logic::Cell& cell,
                                                      const logic::Assignment& state,
                                                      const std::string& skip) {
  std::vector<std::pair<std::string, int>> levels;
  for (const auto& input : cell.inputs) {
    if (input == skip) continue;
    auto found = state.find(input);
    if (found == state.end())
      throw std::runtime_error(fmt::format("{}: state leaves input {} open", cell.cell, input));
    levels.emplace_back(input, found->second);
  }
  return levels;
}

}  // namespace

std::string side_lines(const logic::Cell& cell, const logic::Assignment& state,
                       const std::string& skip) {
  std::string text;
  for (const auto& [input, level] : state_levels(cell, state, skip))
    text += fmt::format("v_{0} {0} 0 {1}\n", input, level ? "{vdd}" : "0");
  return text;
}

std::map<std::string, std::string> cell_deck_keys(const logic::Cell& cell,
                                                  const Corner& corner,
                                                  const fs::path& netlist) {
  return {{"CELL", cell.cell},
          {"CORNER", corner.name},
          {"MODELS", models_line(corner)},
          {"NETLIST", netlist.string()},
          {"TEMP", spice_number(corner.temp)},
          {"VDD", spice_number(corner.vdd)},
          {"SUPPLIES", supply_lines(cell)},
          {"PORTS", port_list(cell)}};
}

void level_lines(const logic::Cell& cell, const std::string& skip, std::string& params,
                 std::string& sources) {
  for (const auto& input : cell.inputs) {
    if (input == skip) continue;
    params += fmt::format(".param level_{}=0\n", input);
    sources += fmt::format("v_{0} {0} 0 {{vdd*level_{0}}}\n", input);
  }
}

std::string level_alters(const logic::Cell& cell, const logic::Assignment& state,
                         const std::string& skip) {
  std::string text;
  for (const auto& [input, level] : state_levels(cell, state, skip))
    text += fmt::format("alterparam level_{}={}\n", input, level);
  return text;
}

// ----------------------------------------------------------------------------
// Session circuit
// ----------------------------------------------------------------------------
std::string pin_param(const std::string& prefix, const std::string& pin) {
  std::string name = prefix + "_" + pin;
  for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return name;
}

std::string fixture_source(const std::string& output) {
  return pin_param("v_fix", output);
}

std::string swing_source(const std::string& output) {
  return pin_param("v_swing", output);
}

namespace {

// elements and parameters of every three-state output; none for other cells
std::string fixture_lines(const logic::Cell& cell, std::string& params) {
  std::string text;
  for (const auto& output : cell.outputs) {
    if (output.three_state.empty()) continue;
    const std::string pin = output.name;
    auto name = [&](const std::string& prefix) { return pin_param(prefix, pin); };
    params += fmt::format(".param {}=0 {}=0 {}=0 {}=0 {}=0 {}=0 {}=1e12 {}=0\n",
                          name("fix_on"), name("fix_lo"), name("fix_hi"), name("pull_on"),
                          name("pull_level"), name("release"), name("swing_r"),
                          name("swing_level"));
    text += fmt::format("\n* three-state fixtures of {}\n", pin);
    text += fmt::format(
        "{0} {1} 0 pwl(0 {{vdd*{2}}} {{t1}} {{vdd*{2}}} {{t1+ramp}} {{vdd*{3}}} {{t2}} "
        "{{vdd*{3}}} {{t2+ramp}} {{vdd*{2}}})\n",
        fixture_source(pin), name("fix"), name("fix_lo"), name("fix_hi"));
    text += fmt::format("{} {} {} {} 0 fixture_switch\n", name("s_fix"), pin, name("fix"),
                        name("fix_ctl"));
    text += fmt::format("{} {} 0 {{{}}}\n", name("v_fix_ctl"), name("fix_ctl"), name("fix_on"));
    text += fmt::format("{} {} 0 {{vdd*{}}}\n", name("v_pull"), name("pull"), name("pull_level"));
    text += fmt::format("{} {} {} {} 0 fixture_switch\n", name("s_pull"), pin, name("pull"),
                        name("pull_ctl"));
    text += fmt::format("{0} {1} 0 pwl(0 {{{2}}} {{{3}+1e-12}} {{{2}}} {{{3}+2e-12}} 0)\n",
                        name("v_pull_ctl"), name("pull_ctl"), name("pull_on"), name("release"));
    text += fmt::format("{} {} {} {{{}}}\n", name("r_swing"), pin, name("swing"), name("swing_r"));
    text += fmt::format("{} {} 0 dc {{vdd*{}}} ac 1\n", name("v_swing"), name("swing"),
                        name("swing_level"));
  }
  if (!text.empty())
    text += ".model fixture_switch sw vt=0.5 vh=0 ron=1 roff=1e12\n";
  return text;
}

}  // namespace

std::string session_circuit(const logic::Cell& cell, const Corner& corner,
                            const Thresholds& thresholds, const fs::path& netlist,
                            const std::string& circuit_template) {
  std::string input_params, load_params, sources, loads, saves;
  for (const auto& input : cell.inputs) {
    const std::string lo = pin_param("lo", input), hi = pin_param("hi", input);
    input_params += fmt::format(".param {}=0 {}=0\n", lo, hi);
    sources += fmt::format(
        "v_{0} {0} 0 pwl(0 {{vdd*{1}}} {{t1}} {{vdd*{1}}} {{t1+ramp}} {{vdd*{2}}} {{t2}} {{vdd*{2}}} "
        "{{t2+ramp}} {{vdd*{1}}})\n",
        input, lo, hi);
  }
  for (const auto& output : cell.outputs) {
    const std::string load = pin_param("load", output.name);
    load_params += fmt::format(".param {}=0\n", load);
    loads += fmt::format("c_{0} {0} 0 {{{1}}}\n", output.name, load);
  }
  std::string fixtures = fixture_lines(cell, load_params);
  for (const auto& port : cell.ports) saves += fmt::format(" v({})", port.name);
  for (const auto& port : cell.ports) {
    using logic::Role;
    if (port.role != Role::output) saves += fmt::format(" i(v_{})", port.name);
  }
  for (const auto& output : cell.outputs)
    if (!output.three_state.empty())
      saves += " i(" + fixture_source(output.name) + ") i(" + swing_source(output.name) + ")";

  auto values = cell_deck_keys(cell, corner, netlist);
  values["RAMP_PER_SLEW"] = spice_number(thresholds.ramp_per_slew());
  values["INPUT_PARAMS"]  = input_params;
  values["LOAD_PARAMS"]   = load_params;
  values["INPUT_SOURCES"] = sources;
  values["LOADS"]         = loads + fixtures;
  values["SAVES"]         = saves.substr(1);
  return fill_template(circuit_template, values);
}

std::string input_alters(const logic::Cell& cell, const logic::Assignment& state,
                         const std::string& moving, bool moving_falls) {
  if (!moving.empty() &&
      std::find(cell.inputs.begin(), cell.inputs.end(), moving) == cell.inputs.end())
    throw std::runtime_error(fmt::format("{}: {} is not an input", cell.cell, moving));
  std::string text;
  for (const auto& input : cell.inputs) {
    int lo = moving_falls ? 1 : 0, hi = moving_falls ? 0 : 1;
    if (input != moving) {
      auto found = state.find(input);
      if (found == state.end())
        throw std::runtime_error(fmt::format("{}: state leaves input {} open", cell.cell, input));
      lo = hi = found->second;
    }
    text += fmt::format("alterparam {}={}\nalterparam {}={}\n", pin_param("lo", input), lo,
                        pin_param("hi", input), hi);
  }
  return text + fixture_alters(cell, {});
}

std::string fixture_alters(const logic::Cell& cell,
                           const std::map<std::string, Fixture>& fixtures) {
  for (const auto& entry : fixtures)
    if (cell.output(entry.first).three_state.empty())
      throw std::runtime_error(fmt::format("{}: {} has no three-state fixture", cell.cell,
                                           entry.first));
  std::string text;
  for (const auto& output : cell.outputs) {
    if (output.three_state.empty()) continue;
    Fixture fixture;
    auto found = fixtures.find(output.name);
    if (found != fixtures.end()) fixture = found->second;
    auto level = [&](double value) {
      if (!std::isfinite(value) || value < 0.0 || value > 1.0)
        throw std::runtime_error(fmt::format("{}: fixture level {} on {}", cell.cell, value,
                                             output.name));
      return spice_number(value);
    };
    if (!(fixture.swing_ohms > 0.0) || !std::isfinite(fixture.release) || fixture.release < 0.0)
      throw std::runtime_error(fmt::format("{}: fixture of {} out of range", cell.cell,
                                           output.name));
    auto name = [&](const std::string& prefix) { return pin_param(prefix, output.name); };
    text += fmt::format("alterparam {}={}\n", name("fix_on"), fixture.source ? 1 : 0);
    text += fmt::format("alterparam {}={}\n", name("fix_lo"), level(fixture.source_lo));
    text += fmt::format("alterparam {}={}\n", name("fix_hi"), level(fixture.source_hi));
    text += fmt::format("alterparam {}={}\n", name("pull_on"), fixture.pull ? 1 : 0);
    text += fmt::format("alterparam {}={}\n", name("pull_level"), level(fixture.pull_level));
    text += fmt::format("alterparam {}={}n\n", name("release"), spice_number(fixture.release));
    text += fmt::format("alterparam {}={}\n", name("swing_r"), spice_number(fixture.swing_ohms));
    text += fmt::format("alterparam {}={}\n", name("swing_level"), level(fixture.swing_level));
  }
  return text;
}

std::string load_alters(const logic::Cell& cell, const std::map<std::string, double>& loads) {
  std::string text;
  for (const auto& output : cell.outputs) {
    auto found = loads.find(output.name);
    double load = found == loads.end() ? 0.0 : found->second;
    if (!std::isfinite(load) || load < 0.0)
      throw std::runtime_error(fmt::format("{}: load {} on {}", cell.cell, load, output.name));
    text += fmt::format("alterparam {}={}p\n", pin_param("load", output.name), spice_number(load));
  }
  for (const auto& entry : loads) cell.output(entry.first);
  return text;
}

std::string supply_currents(const logic::Cell& cell) {
  std::string sum;
  for (const auto& port : cell.ports)
    if (port.role == logic::Role::power || port.role == logic::Role::nwell_bias)
      sum += (sum.empty() ? "" : " + ") + fmt::format("i(v_{})", port.name);
  if (sum.empty()) throw std::runtime_error(cell.cell + ": no supply port");
  return sum;
}

std::string point_template(const fs::path& path) {
  std::istringstream lines(read_text(path));
  std::string text, line;
  int rules = 0;
  bool banner = true;
  while (std::getline(lines, line)) {
    if (banner && rules < 2 && line.rfind("*", 0) == 0) {
      if (line.rfind("* ---", 0) == 0) ++rules;
      continue;
    }
    banner = false;
    text += line + "\n";
  }
  if (rules != 2) throw std::runtime_error(path.string() + ": point template without its banner");
  return text;
}

}  // namespace peel::spice
