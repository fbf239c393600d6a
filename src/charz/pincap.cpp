// ----------------------------------------------------------------------------
// pincap.cpp : input pin capacitance from charge
// ----------------------------------------------------------------------------
#include "charz/pincap.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/cell_deck.h"
#include "spice/ngspice.h"

namespace peel::charz {

namespace fs = std::filesystem;
using nlohmann::json;

PinWindow pin_window(const PinJob& job) {
  PinWindow window;
  double ramp = job.setup.slew * job.thresholds.ramp_per_slew();
  window.t1   = 0.05;
  window.stop = window.t1 + ramp + job.setup.settle;
  window.t2   = window.stop + ramp + 1.0;
  window.step = std::max(1e-4, std::min(ramp / 20.0, window.stop / 4000.0));
  return window;
}

std::vector<StateCharge> measure_states(const PinJob& job,
                                        const std::vector<std::map<std::string, int>>& states) {
  const auto& cell = job.cell;
  if (states.empty()) throw std::runtime_error(cell.cell + " " + job.pin + ": no state to measure");
  if (!job.runner) throw std::logic_error("pin capacitance without a point runner");
  const PinWindow window = pin_window(job);
  const double t1 = window.t1, t2 = window.t2, stop = window.stop, step = window.step;

  // a three-state output is measured bare, since a load would add to C_Z
  std::map<std::string, double> loads;
  if (!job.output)
    for (const auto& output : cell.outputs) loads[output.name] = job.setup.load;
  // each edge from the operating point of its initial level
  spice::Fixture ramp_up, ramp_down;
  ramp_up.source      = true;
  ramp_up.source_hi   = 1.0;
  ramp_down.source    = true;
  ramp_down.source_lo = 1.0;
  auto levels = [&](std::size_t k, bool falls) {
    const spice::Fixture& ramp = falls ? ramp_down : ramp_up;
    return job.output ? spice::input_alters(cell, states[k], "") +
                            spice::fixture_alters(cell, {{job.pin, ramp}})
                      : spice::input_alters(cell, states[k], job.pin, falls);
  };

  std::vector<spice::PointText> points;
  for (std::size_t k = 0; k < states.size(); ++k) {
    std::map<std::string, std::string> fields = {
        {"PIN", job.pin},
        {"SOURCE", job.output ? spice::fixture_source(job.pin) : "v_" + job.pin},
        {"LEVELS_1", levels(k, false)},
        {"LEVELS_2", levels(k, true)},
        {"LOADS", spice::load_alters(cell, loads)}};
    std::map<std::string, double> numbers = {
        {"SLEW", job.setup.slew}, {"T1", t1}, {"T2", t2}, {"STEP", step}, {"STOP", stop}};
    points.push_back(spice::fill_point(fmt::format("{} pin {} state {}", cell.cell, job.pin, k),
                                       job.point_template, fields, numbers,
                                       {"rise_charge", "fall_charge"}));
  }
  auto results = job.runner->run(points, (job.output ? "output_" : "pin_") + job.pin);

  std::vector<StateCharge> charges;
  for (std::size_t k = 0; k < states.size(); ++k) {
    StateCharge charge;
    charge.state = states[k];
    charge.rise = -results[k].values.at("rise_charge") / job.corner.vdd * 1e12;
    charge.fall = results[k].values.at("fall_charge") / job.corner.vdd * 1e12;
    if (!(charge.rise > 0.0) || !(charge.fall > 0.0))
      throw spice::SimError(fmt::format("{}: non-positive pin charge", points[k].label));
    charges.push_back(charge);
  }
  return charges;
}

namespace {

std::map<std::string, int> state_of(const logic::Cell& cell, unsigned vector,
                                    const std::string& skip) {
  std::map<std::string, int> state;
  for (std::size_t i = 0; i < cell.inputs.size(); ++i)
    if (cell.inputs[i] != skip) state[cell.inputs[i]] = (vector >> i) & 1u;
  return state;
}

// no output changes when the pin toggles in this state
bool switches_nothing(const logic::Cell& cell, unsigned vector, std::size_t pin_bit) {
  unsigned low = vector & ~(1u << pin_bit);
  unsigned high = vector | (1u << pin_bit);
  for (const auto& output : cell.outputs)
    if (output.truth.at(low) != output.truth.at(high)) return false;
  return true;
}

}  // namespace

void summarise(PinCap& cap) {
  int count = 0;
  cap.rise = cap.fall = 0.0;
  bool first = true;
  for (const auto& state : cap.states) {
    if (first) {
      cap.rise_low = cap.rise_high = state.rise;
      cap.fall_low = cap.fall_high = state.fall;
      first = false;
    }
    cap.rise_low  = std::min(cap.rise_low, state.rise);
    cap.rise_high = std::max(cap.rise_high, state.rise);
    cap.fall_low  = std::min(cap.fall_low, state.fall);
    cap.fall_high = std::max(cap.fall_high, state.fall);
    if (!state.sensitising) continue;
    cap.rise += state.rise;
    cap.fall += state.fall;
    ++count;
  }
  if (count == 0) throw std::runtime_error("pin " + cap.pin + " has no sensitising state");
  cap.rise /= count;
  cap.fall /= count;
  cap.capacitance = 0.5 * (cap.rise + cap.fall);
}

PinCap measure_pin(const PinJob& job) {
  const auto& cell = job.cell;
  const auto& pin = job.pin;
  auto position = std::find(cell.inputs.begin(), cell.inputs.end(), pin);
  if (position == cell.inputs.end())
    throw std::runtime_error(fmt::format("{}: {} is not an input", cell.cell, pin));
  std::size_t bit = position - cell.inputs.begin();

  // sensitising states of the pin's arcs, then states that switch nothing
  std::vector<std::pair<std::map<std::string, int>, bool>> states;
  std::set<std::map<std::string, int>> seen;
  // a pin with only three-state arcs (an enable) is sensitised by their states
  bool combinational = false;
  for (const auto& arc : cell.arcs)
    combinational = combinational || (arc.related_pin == pin && arc.timing_type == "combinational");
  for (const auto& arc : cell.arcs)
    if (arc.related_pin == pin && (arc.timing_type == "combinational" || !combinational) &&
        seen.insert(arc.side).second)
      states.push_back({arc.side, true});
  for (unsigned vector = 0; vector < (1u << cell.inputs.size()); ++vector) {
    if (vector & (1u << bit)) continue;
    if (!switches_nothing(cell, vector, bit)) continue;
    auto state = state_of(cell, vector, pin);
    if (seen.insert(state).second) states.push_back({state, false});
  }

  PinCap cap;
  cap.pin = pin;
  std::vector<std::map<std::string, int>> levels;
  for (const auto& state : states) levels.push_back(state.first);
  auto charges = measure_states(job, levels);
  for (std::size_t k = 0; k < states.size(); ++k) {
    charges[k].sensitising = states[k].second;
    cap.states.push_back(charges[k]);
  }
  summarise(cap);
  return cap;
}

PinCap measure_output(const PinJob& job) {
  const auto& cell = job.cell;
  const auto& output = cell.output(job.pin);
  if (output.three_state.empty() || !job.output)
    throw std::runtime_error(fmt::format("{}: {} is not a three-state output job", cell.cell,
                                         job.pin));
  std::vector<std::map<std::string, int>> states;
  for (unsigned vector = 0; vector < output.truth.size(); ++vector)
    if (output.truth[vector] == 'Z') states.push_back(state_of(cell, vector, ""));
  auto charges = measure_states(job, states);
  PinCap cap;
  cap.pin = job.pin;
  for (auto& charge : charges) {
    charge.sensitising = true;
    cap.states.push_back(charge);
  }
  summarise(cap);
  return cap;
}

// ----------------------------------------------------------------------------
// Second run at another slew
// ----------------------------------------------------------------------------
void judge_pin_cap(PinCapCheck& check, double bound) {
  check.pass = false;
  check.worst_error = 0.0;
  if (check.states.empty() || !std::isfinite(check.rise_written) ||
      !std::isfinite(check.fall_written))
    throw std::runtime_error(fmt::format("pin {}: capacitance check without values", check.pin));
  for (const auto& state : check.states) {
    if (!(state.rise > 0.0) || !(state.fall > 0.0))
      throw std::runtime_error(fmt::format("pin {}: capacitance check with a non-positive state",
                                           check.pin));
    check.worst_error = std::max({check.worst_error,
                                  std::fabs(check.rise_written - state.rise) / state.rise,
                                  std::fabs(check.fall_written - state.fall) / state.fall});
  }
  check.pass = check.worst_error <= bound;
}

PinCapCheck check_pin_cap(const PinJob& job, const PinCap& cap, double slew, double bound) {
  std::vector<std::map<std::string, int>> states;
  for (const auto& state : cap.states)
    if (state.sensitising) states.push_back(state.state);
  if (states.empty()) throw std::runtime_error("pin " + cap.pin + " has no sensitising state");
  PinJob second = job;
  second.setup.slew = slew;

  PinCapCheck check;
  check.pin = cap.pin;
  check.slew = slew;
  check.states = measure_states(second, states);
  check.rise_written = cap.rise;
  check.fall_written = cap.fall;
  judge_pin_cap(check, bound);
  return check;
}

json to_json(const PinCapCheck& check) {
  json states = json::array();
  for (const auto& state : check.states)
    states.push_back({{"state", state.state}, {"rise", state.rise}, {"fall", state.fall}});
  return json{{"pin", check.pin},
              {"slew", check.slew},
              {"states", states},
              {"rise_written", check.rise_written},
              {"fall_written", check.fall_written},
              {"worst_error", check.worst_error},
              {"pass", check.pass}};
}

PinCapCheck pin_cap_check_from_json(const json& node, const std::string& where) {
  PinCapCheck check;
  try {
    check.pin          = node.at("pin").get<std::string>();
    check.slew         = node.at("slew").get<double>();
    for (const auto& item : node.at("states")) {
      StateCharge state;
      state.state = item.at("state").get<std::map<std::string, int>>();
      state.rise  = item.at("rise").get<double>();
      state.fall  = item.at("fall").get<double>();
      state.sensitising = true;
      check.states.push_back(state);
    }
    check.rise_written = node.at("rise_written").get<double>();
    check.fall_written = node.at("fall_written").get<double>();
    check.worst_error  = node.at("worst_error").get<double>();
    check.pass         = node.at("pass").get<bool>();
  } catch (const json::exception& error) {
    throw std::runtime_error(fmt::format("{}: malformed capacitance check ({})", where,
                                         error.what()));
  }
  return check;
}

liberty::CapacitanceRange capacitance_range(const PinCap& cap, const std::string& edge) {
  if (edge != "rise" && edge != "fall")
    throw std::runtime_error(fmt::format("pin {}: edge '{}' is neither rise nor fall", cap.pin,
                                         edge));
  bool rise = edge == "rise";
  double mean = rise ? cap.rise : cap.fall;
  double low  = rise ? cap.rise_low : cap.fall_low;
  double high = rise ? cap.rise_high : cap.fall_high;
  double slack = 1e-9 * std::fabs(mean);
  if (!(low <= high) || mean < low - slack || mean > high + slack)
    throw std::runtime_error(fmt::format("pin {}: {} capacitance {} pF lies outside its states' "
                                         "{} to {} pF", cap.pin, edge, mean, low, high));
  return {std::min(low, mean), std::max(high, mean)};
}

json to_json(const PinCap& cap) {
  json states = json::array();
  for (const auto& state : cap.states)
    states.push_back({{"state", state.state},
                      {"sensitising", state.sensitising},
                      {"rise", state.rise},
                      {"fall", state.fall}});
  return json{{"pin", cap.pin},         {"rise", cap.rise},
              {"fall", cap.fall},       {"capacitance", cap.capacitance},
              {"rise_low", cap.rise_low}, {"rise_high", cap.rise_high},
              {"fall_low", cap.fall_low}, {"fall_high", cap.fall_high},
              {"states", states}};
}

PinCap pin_cap_from_json(const json& node, const std::string& where) {
  PinCap cap;
  try {
    cap.pin = node.at("pin").get<std::string>();
    for (const auto& state : node.at("states")) {
      StateCharge charge;
      charge.state = state.at("state").get<std::map<std::string, int>>();
      charge.sensitising = state.at("sensitising").get<bool>();
      charge.rise = state.at("rise").get<double>();
      charge.fall = state.at("fall").get<double>();
      cap.states.push_back(charge);
    }
  } catch (const json::exception& error) {
    throw std::runtime_error(fmt::format("{}: malformed pin capacitance ({})", where,
                                         error.what()));
  }
  summarise(cap);
  return cap;
}

}  // namespace peel::charz
