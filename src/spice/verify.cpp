// ----------------------------------------------------------------------------
// verify.cpp : toggle and hold verdicts per arc
// ----------------------------------------------------------------------------
#include "spice/verify.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/cell_deck.h"
#include "spice/ngspice.h"

namespace peel::spice {

namespace fs = std::filesystem;

char output_value(const logic::Cell& cell, const std::string& output,
                  const logic::Assignment& state) {
  unsigned vector = 0;
  for (std::size_t i = 0; i < cell.inputs.size(); ++i) {
    auto found = state.find(cell.inputs[i]);
    if (found == state.end())
      throw std::runtime_error(fmt::format("{}: state leaves {} open", cell.cell, cell.inputs[i]));
    if (found->second) vector |= 1u << i;
  }
  const auto& truth = cell.output(output).truth;
  if (vector >= truth.size())
    throw std::runtime_error(fmt::format("{}: truth table of {} is short", cell.cell, output));
  return truth[vector];
}

VerifyVerdict judge(const std::string& arc, const VerifyLevels& levels, double vdd,
                    double rail, const VerifySetup& setup) {
  VerifyVerdict verdict;
  verdict.arc = arc;
  verdict.rail = rail;
  double low = setup.window * vdd;
  double high = (1.0 - setup.window) * vdd;
  bool first = levels.toggle_low_1 < low && levels.toggle_high_1 > high;
  bool second = levels.toggle_low_2 < low && levels.toggle_high_2 > high;
  verdict.toggles = first && second;
  double excursion = std::max(std::fabs(levels.hold_high - rail), std::fabs(levels.hold_low - rail));
  verdict.holds = excursion < setup.window * vdd;
  verdict.note = fmt::format(
      "toggle {:.3f}..{:.3f} V then {:.3f}..{:.3f} V, hold {:.3f}..{:.3f} V about {:.2f} V",
      levels.toggle_low_1, levels.toggle_high_1, levels.toggle_low_2, levels.toggle_high_2,
      levels.hold_low, levels.hold_high, rail);
  return verdict;
}

std::string verify_deck(const logic::Cell& cell, const logic::Arc& arc,
                        const Corner& corner, const Thresholds& thresholds,
                        const VerifySetup& setup, const fs::path& netlist,
                        const fs::path& deck_template, double& rail) {
  if (arc.blocking_disables)
    throw std::runtime_error(fmt::format(
        "{} {}: blocking run on a disabled output is not built", cell.cell, arc.name));
  if (arc.timing_type != "combinational")
    throw std::runtime_error(fmt::format("{} {}: {} arcs are not verified yet", cell.cell,
                                         arc.name, arc.timing_type));

  // blocking state, or the sensitising one with the input held still
  std::map<std::string, int> blocking = arc.side;
  bool moving = true;
  if (arc.blocking) {
    blocking = *arc.blocking;
  } else if (arc.hold_input) {
    moving = false;
  } else {
    throw std::runtime_error(fmt::format("{} {}: no blocking state", cell.cell, arc.name));
  }
  auto low_state = blocking;
  low_state[arc.related_pin] = 0;
  auto high_state = blocking;
  high_state[arc.related_pin] = 1;
  char value = output_value(cell, arc.pin, low_state);
  if (moving && value != output_value(cell, arc.pin, high_state))
    throw std::runtime_error(fmt::format("{} {}: blocking state does not block", cell.cell,
                                         arc.name));
  if (value != '0' && value != '1')
    throw std::runtime_error(fmt::format("{} {}: output is not driven in the blocking state",
                                         cell.cell, arc.name));
  rail = value == '1' ? corner.vdd : 0.0;

  double ramp = setup.slew * thresholds.ramp_per_slew();
  double t1 = 0.05;
  double t2 = t1 + ramp + setup.settle;
  double stop = t2 + ramp + setup.settle;
  double step = std::max(1e-4, ramp / 10.0);

  std::string params, sources;
  spice::level_lines(cell, arc.related_pin, params, sources);
  std::string sensitise = spice::level_alters(cell, arc.side, arc.related_pin) +
                          "alterparam moving=1\n";
  std::string block = spice::level_alters(cell, blocking, arc.related_pin) +
                      fmt::format("alterparam moving={}\n", moving ? 1 : 0);

  auto values = spice::cell_deck_keys(cell, corner, netlist);
  values["ARC"]           = arc.name;
  values["RAMP"]          = spice_number(ramp);
  values["T1"]            = spice_number(t1);
  values["T2"]            = spice_number(t2);
  values["STOP"]          = spice_number(stop);
  values["STEP"]          = spice_number(step);
  values["LOAD"]          = spice_number(setup.load);
  values["STATE_PARAMS"]  = params;
  values["STATE_SOURCES"] = sources;
  values["RELATED"]       = arc.related_pin;
  values["PIN"]           = arc.pin;
  values["SENSITISE"]     = sensitise;
  values["BLOCK"]         = block;
  return fill_template(read_text(deck_template), values);
}

VerifyVerdict verify_arc(const logic::Cell& cell, const logic::Arc& arc,
                         const Corner& corner, const Thresholds& thresholds,
                         const VerifySetup& setup, const fs::path& netlist,
                         const fs::path& deck_template, const fs::path& folder) {
  double rail = 0.0;
  std::string deck =
      verify_deck(cell, arc, corner, thresholds, setup, netlist, deck_template, rail);
  auto run = run_deck(folder, deck);
  auto values = parse_results(run, {"toggle_low_1", "toggle_high_1", "toggle_low_2",
                                    "toggle_high_2", "hold_low", "hold_high"});
  VerifyLevels levels;
  levels.toggle_low_1  = values.at("toggle_low_1");
  levels.toggle_high_1 = values.at("toggle_high_1");
  levels.toggle_low_2  = values.at("toggle_low_2");
  levels.toggle_high_2 = values.at("toggle_high_2");
  levels.hold_low      = values.at("hold_low");
  levels.hold_high     = values.at("hold_high");
  return judge(arc.name, levels, corner.vdd, rail, setup);
}

}  // namespace peel::spice
