// ----------------------------------------------------------------------------
// cell_deck.cpp : deck lines shared by every cell deck
// ----------------------------------------------------------------------------
#include "spice/cell_deck.h"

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

}  // namespace peel::spice
