// ----------------------------------------------------------------------------
// threestate.cpp : second simulations of three-state figures
// ----------------------------------------------------------------------------
#include "charz/threestate.h"

#include <cmath>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/cell_deck.h"
#include "spice/ngspice.h"

namespace peel::charz {

using nlohmann::json;

namespace {

void require_positive(double value, const std::string& what) {
  if (!std::isfinite(value) || !(value > 0.0))
    throw std::runtime_error(fmt::format("{} is {}, not a positive figure", what, value));
}

std::string state_text(const std::map<std::string, int>& state) {
  std::string text;
  for (const auto& [pin, level] : state) text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, level);
  return text;
}

}  // namespace

// ----------------------------------------------------------------------------
// C_Z against small-signal capacitance
// ----------------------------------------------------------------------------
double mean_capacitance(const std::vector<std::pair<double, double>>& curve) {
  if (curve.size() < 2) throw std::runtime_error("capacitance curve needs two biases");
  double area = 0.0;
  for (std::size_t k = 0; k + 1 < curve.size(); ++k) {
    double width = curve[k + 1].first - curve[k].first;
    if (!(width > 0.0)) throw std::runtime_error("capacitance curve biases do not rise");
    require_positive(curve[k].second, "small-signal capacitance");
    require_positive(curve[k + 1].second, "small-signal capacitance");
    area += 0.5 * width * (curve[k].second + curve[k + 1].second);
  }
  return area / (curve.back().first - curve.front().first);
}

OutputCapCheck judge_output_cap(OutputCapCheck check) {
  require_positive(check.charge, "C_Z by charge");
  check.ac = mean_capacitance(check.curve);
  check.bound = output_cap_bound;
  check.error = (check.charge - check.ac) / check.ac;
  check.pass = std::fabs(check.error) <= check.bound;
  return check;
}

OutputCapCheck check_output_cap(const PinJob& job, const PinCap& cap,
                                const std::string& ac_template) {
  if (!job.runner) throw std::logic_error("output capacitance check without a point runner");
  if (cap.states.empty()) throw std::runtime_error(job.pin + ": no measured state to check");
  const auto& state = cap.states.front();

  std::vector<spice::PointText> points;
  std::vector<double> biases;
  for (int k = 0; k < output_cap_biases; ++k) {
    double share = static_cast<double>(k) / (output_cap_biases - 1);
    spice::Fixture bias;
    bias.swing_ohms  = 1.0;
    bias.swing_level = share;
    std::map<std::string, std::string> fields = {
        {"PIN", job.pin},
        {"SOURCE", spice::swing_source(job.pin)},
        {"STATE", state_text(state.state)},
        {"LEVELS", spice::input_alters(job.cell, state.state, "")},
        {"FIXTURES", spice::fixture_alters(job.cell, {{job.pin, bias}})},
        {"LOADS", spice::load_alters(job.cell, {})}};
    std::map<std::string, double> numbers = {{"LEVEL", share},
                                             {"FREQUENCY", output_cap_frequency}};
    points.push_back(spice::fill_point(
        fmt::format("{} output {} ac bias {}", job.cell.cell, job.pin, k), ac_template, fields,
        numbers, {"capacitance"}));
    biases.push_back(share * job.corner.vdd);
  }
  auto results = job.runner->run(points, "output_ac_" + job.pin);

  OutputCapCheck check;
  check.pin = job.pin;
  check.state = state.state;
  check.charge = 0.5 * (state.rise + state.fall);
  for (std::size_t k = 0; k < results.size(); ++k)
    check.curve.push_back({biases[k], results[k].values.at("capacitance") * 1e12});
  return judge_output_cap(check);
}

// ----------------------------------------------------------------------------
// Disable delay against a resistive pull
// ----------------------------------------------------------------------------
DisableCheck judge_disable(DisableCheck check) {
  require_positive(check.ohms, "pull resistance");
  require_positive(check.output_cap, "C_Z");
  if (!std::isfinite(check.current_delay) || !std::isfinite(check.swing_delay))
    throw std::runtime_error(check.arc + ": disable delays are not finite");
  double tau = check.ohms * check.output_cap * 1e-12 * 1e9;   // ns
  check.rc_delay = tau * std::log(1.0 / 0.9);
  check.difference = check.swing_delay - check.current_delay;
  check.bound = 2.0 * check.rc_delay;
  check.pass = check.difference >= 0.0 && check.difference <= check.bound;
  return check;
}

namespace {

// the disable point of the table at a slew, from the cache once simulated
std::map<std::string, double> current_run(const ArcContext& context, double slew) {
  if (context.arc.timing_type != "three_state_disable")
    throw std::runtime_error(context.arc.name + " is not a disable arc");
  if (!context.runner) throw std::logic_error("disable check without a point runner");
  auto result = context.runner->run({arc_point(context, {slew, context.output_cap})},
                                    context.arc.name + "/check");
  return result.front().values;
}

}  // namespace

double enabled_current(const ArcContext& context, double slew) {
  double current = current_run(context, slew).at("enabled_current");
  require_positive(std::fabs(current), "enabled driver current");
  return current;
}

DisableCheck check_disable(const ArcContext& context, double slew, double weakest_current,
                           const std::string& swing_template) {
  require_positive(context.output_cap, "C_Z");
  require_positive(std::fabs(weakest_current), "weakest enabled current");
  const auto values = current_run(context, slew);
  DisableCheck check;
  check.arc = context.arc.name;
  check.slew = slew;
  check.output_cap = context.output_cap;
  check.enabled_current = values.at("enabled_current");
  check.weakest_current = std::fabs(weakest_current);
  const bool was_high = check.enabled_current > 0.0;
  check.current_delay = values.at(was_high ? "cell_fall" : "cell_rise") * 1e9;
  check.ohms = disable_check_ohms_factor * 0.5 * context.corner.vdd / check.weakest_current;

  // the same edge on a resistor, no source and no load
  const auto& arc = context.arc;
  const auto& pct = context.thresholds.pct;
  const double vdd = context.corner.vdd;
  const bool input_rise = arc.output_on_fall.empty();
  const double ramp = slew * context.thresholds.ramp_per_slew();
  const double tau = check.ohms * check.output_cap * 1e-3;   // ns
  const double t1 = 0.02;
  const double stop = t1 + 2.0 * ramp + 1.0 + 2.0 * tau;
  const double step = std::max(1e-4, std::min(0.002, ramp / 40.0));

  spice::Fixture pull;
  pull.swing_ohms  = check.ohms;
  pull.swing_level = was_high ? 0.0 : 1.0;
  std::map<std::string, std::string> fields = {
      {"ARC", arc.name},
      {"RELATED", arc.related_pin},
      {"PIN", arc.pin},
      {"LEVELS", spice::input_alters(context.cell, arc.side, arc.related_pin, !input_rise)},
      {"FIXTURES", spice::fixture_alters(context.cell, {{arc.pin, pull}})},
      {"LOADS", spice::load_alters(context.cell, {})},
      {"INPUT_EDGE", input_rise ? "rise" : "fall"},
      {"OUTPUT_EDGE", was_high ? "fall" : "rise"},
      {"RAIL", was_high ? "0" : spice::spice_number(vdd)}};
  std::map<std::string, double> numbers = {
      {"SLEW", slew},    {"LOAD", 0.0},   {"OHMS", check.ohms},
      {"T1", t1},        {"T2", stop + ramp + 1.0},
      {"STEP", step},    {"STOP", stop},
      {"INPUT_LEVEL", (input_rise ? pct.input_rise : pct.input_fall) / 100.0 * vdd}};
  auto swing_point = spice::fill_point(
      fmt::format("{} {} swing check slew {}", context.cell.cell, arc.name,
                  spice::spice_number(slew)),
      swing_template, fields, numbers, {"enabled_level", "swing_delay"});
  auto swing = context.runner->run({swing_point}, context.arc.name + "/swing");
  check.enabled_level = swing.front().values.at("enabled_level");
  check.swing_delay = swing.front().values.at("swing_delay") * 1e9;
  return judge_disable(check);
}

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------
json to_json(const OutputCapCheck& check) {
  json curve = json::array();
  for (const auto& [bias, capacitance] : check.curve) curve.push_back({bias, capacitance});
  return json{{"pin", check.pin},     {"state", check.state},   {"curve_v_pf", curve},
              {"charge_pf", check.charge}, {"ac_pf", check.ac}, {"error", check.error},
              {"bound", check.bound}, {"pass", check.pass}};
}

json to_json(const DisableCheck& check) {
  return json{{"arc", check.arc},
              {"slew_ns", check.slew},
              {"current_delay_ns", check.current_delay},
              {"enabled_current_a", check.enabled_current},
              {"weakest_current_a", check.weakest_current},
              {"ohms", check.ohms},
              {"output_cap_pf", check.output_cap},
              {"enabled_level_v", check.enabled_level},
              {"swing_delay_ns", check.swing_delay},
              {"rc_delay_ns", check.rc_delay},
              {"difference_ns", check.difference},
              {"bound_ns", check.bound},
              {"pass", check.pass}};
}

}  // namespace peel::charz
