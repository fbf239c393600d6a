// ----------------------------------------------------------------------------
// leakage.cpp : static supply power at every input state
// ----------------------------------------------------------------------------
#include "charz/leakage.h"
#include "spice/cell_deck.h"

#include <stdexcept>

#include <fmt/format.h>

namespace peel::charz {

namespace fs = std::filesystem;
using nlohmann::json;
using spice::spice_number;

std::string state_when(const logic::Cell& cell, unsigned vector) {
  std::string text;
  for (std::size_t i = 0; i < cell.inputs.size(); ++i) {
    if (!text.empty()) text += "&";
    text += ((vector >> i) & 1u ? "" : "!") + cell.inputs[i];
  }
  return text;
}

std::vector<LeakageState> measure_leakage(const logic::Cell& cell, const Corner& corner,
                                          const fs::path& netlist, const fs::path& deck_template,
                                          const fs::path& folder) {
  std::string params, sources, control;
  spice::level_lines(cell, "", params, sources);

  // supply sources at vdd, as supply_lines names them
  std::vector<std::string> supplies;
  for (const auto& port : cell.ports)
    if (port.role == logic::Role::power || port.role == logic::Role::nwell_bias) supplies.push_back("v_" + port.name);
  if (supplies.empty()) throw std::runtime_error(cell.cell + ": no supply port");

  unsigned count = 1u << cell.inputs.size();
  for (unsigned vector = 0; vector < count; ++vector) {
    control += fmt::format("* state {}\n", state_when(cell, vector));
    for (std::size_t i = 0; i < cell.inputs.size(); ++i)
      control += fmt::format("alterparam level_{}={}\n", cell.inputs[i], (vector >> i) & 1u);
    control += "reset\nop\n";
    std::string sum;
    for (const auto& supply : supplies) sum += (sum.empty() ? "" : " + ") + fmt::format("i({})", supply);
    control += fmt::format("let supply{} = -({}) * {}\n", vector, sum, spice_number(corner.vdd));
    control += fmt::format("echo RESULT state{0}_power $&supply{0}\n", vector);
  }

  auto values = spice::cell_deck_keys(cell, corner, netlist);
  values["STATE_PARAMS"]  = params;
  values["STATE_SOURCES"] = sources;
  values["CONTROL"]       = control;
  std::string deck = spice::fill_template(spice::read_text(deck_template), values);
  auto run = spice::run_deck(folder, deck, spice::init_lines(corner));

  std::vector<std::string> keys;
  for (unsigned vector = 0; vector < count; ++vector)
    keys.push_back(fmt::format("state{}_power", vector));
  auto results = spice::parse_results(run, keys);

  std::vector<LeakageState> states;
  for (unsigned vector = 0; vector < count; ++vector) {
    LeakageState state;
    for (std::size_t i = 0; i < cell.inputs.size(); ++i)
      state.state[cell.inputs[i]] = (vector >> i) & 1u;
    state.when = state_when(cell, vector);
    state.power = results.at(fmt::format("state{}_power", vector)) * 1e9;
    if (!(state.power > 0.0))
      throw spice::SimError(fmt::format("{}: non-positive leakage in state {} in {}", cell.cell,
                                        state.when, folder.string()));
    states.push_back(state);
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
