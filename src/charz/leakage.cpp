// ----------------------------------------------------------------------------
// leakage.cpp : static supply power at every input state
// ----------------------------------------------------------------------------
#include "charz/leakage.h"

#include <stdexcept>

#include <fmt/format.h>

#include "spice/cell_deck.h"
#include "spice/ngspice.h"

namespace peel::charz {

using nlohmann::json;

std::string state_when(const logic::Cell& cell, unsigned vector) {
  std::string text;
  for (std::size_t i = 0; i < cell.inputs.size(); ++i) {
    if (!text.empty()) text += "&";
    text += ((vector >> i) & 1u ? "" : "!") + cell.inputs[i];
  }
  return text;
}

namespace {

// "A=0 B=1": a session passes `!` to the shell's history expansion
std::string state_levels(const logic::Cell& cell, unsigned vector) {
  std::string text;
  for (std::size_t i = 0; i < cell.inputs.size(); ++i)
    text += fmt::format("{}{}={}", text.empty() ? "" : " ", cell.inputs[i], (vector >> i) & 1u);
  return text;
}

}  // namespace

std::vector<LeakageState> measure_leakage(const logic::Cell& cell, const Corner& corner,
                                          spice::PointRunner& runner,
                                          const std::string& point_template) {
  const std::string supplies = spice::supply_currents(cell);

  // window values are those of the session circuit; an operating point reads none
  const unsigned count = 1u << cell.inputs.size();
  std::vector<spice::PointText> points;
  std::vector<LeakageState> states(count);
  for (unsigned vector = 0; vector < count; ++vector) {
    for (std::size_t i = 0; i < cell.inputs.size(); ++i)
      states[vector].state[cell.inputs[i]] = (vector >> i) & 1u;
    states[vector].when = state_when(cell, vector);
    std::map<std::string, std::string> fields = {
        {"STATE", state_levels(cell, vector)},
        {"LEVELS", spice::input_alters(cell, states[vector].state, "")},
        {"LOADS", spice::load_alters(cell, {})},
        {"SUPPLY_CURRENTS", supplies}};
    std::map<std::string, double> numbers = {
        {"SLEW", 0.1}, {"T1", 0.02}, {"T2", 1.0}, {"VDD", corner.vdd}};
    points.push_back(spice::fill_point(fmt::format("{} leakage {}", cell.cell, state_levels(cell, vector)),
                                       point_template, fields, numbers, {"power"}));
  }
  auto results = runner.run(points, "leakage");

  for (unsigned vector = 0; vector < count; ++vector) {
    states[vector].power = results[vector].values.at("power") * 1e9;
    if (!(states[vector].power > 0.0))
      throw spice::SimError(fmt::format("{}: non-positive leakage", points[vector].label));
  }
  return states;
}

json to_json(const std::vector<LeakageState>& states) {
  json node = json::array();
  for (const auto& state : states)
    node.push_back({{"state", state.state}, {"when", state.when}, {"power_nw", state.power}});
  return node;
}

std::vector<LeakageState> leakage_from_json(const json& node, const std::string& where) {
  std::vector<LeakageState> states;
  try {
    for (const auto& item : node) {
      LeakageState state;
      state.state = item.at("state").get<std::map<std::string, int>>();
      state.when = item.at("when").get<std::string>();
      state.power = item.at("power_nw").get<double>();
      states.push_back(state);
    }
  } catch (const json::exception& error) {
    throw std::runtime_error(fmt::format("{}: malformed leakage ({})", where, error.what()));
  }
  if (states.empty()) throw std::runtime_error(where + ": no leakage state");
  return states;
}

}  // namespace peel::charz
