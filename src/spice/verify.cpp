// ----------------------------------------------------------------------------
// verify.cpp : toggle, hold and three-state verdicts per arc
// ----------------------------------------------------------------------------
#include "spice/verify.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/cell_deck.h"

namespace peel::spice {

namespace fs = std::filesystem;

namespace {

// resistor from the output to the VDD/2 source, held and open
const char* const kHeldOhms = "1e-3";
const char* const kOpenOhms = "1e12";

double finite(const char* name, double value) {
  if (!std::isfinite(value))
    throw std::invalid_argument(fmt::format("{} is not a finite number", name));
  return value;
}

double magnitude(const char* name, double value) {
  if (finite(name, value) < 0.0)
    throw std::invalid_argument(fmt::format("{} is a magnitude and cannot be negative", name));
  return value;
}

bool crosses_swing(double low, double high, double vdd, double window) {
  return low < window * vdd && high > (1.0 - window) * vdd;
}

bool keeps_rail(double low, double high, double rail, double vdd, double window) {
  return std::max(std::fabs(high - rail), std::fabs(low - rail)) < window * vdd;
}

std::string microamps(double amps) { return fmt::format("{:.4g} uA", amps * 1e6); }

std::string hold_note(double low, double high, double rail) {
  return fmt::format("hold {:.3f}..{:.3f} V about {:.2f} V", low, high, rail);
}

std::string nanoseconds(double value) { return spice_number(value) + "n"; }

// ----------------------------------------------------------------------------
// Run blocks of the control section
// ----------------------------------------------------------------------------
struct Reading {
  std::string name;
  std::string command;  // meas or let line that sets `name`
};

struct Run {
  std::string title;
  std::string levels;      // alterparam lines of the other inputs
  int         from = 0;    // related pin before t1
  int         to = 1;      // related pin from t1 to t2
  bool        held = false;
  bool        pulled = false;
  int         pull_level = 0;
  double      stop = 0.0;  // ns
  std::vector<Reading> readings;
};

Run new_run(const std::string& title, const std::string& levels, int from, int to, double stop) {
  Run run;
  run.title = title;
  run.levels = levels;
  run.from = from;
  run.to = to;
  run.stop = stop;
  return run;
}

std::string run_lines(const Run& run, double step) {
  std::string text = fmt::format("\n* {}\n{}", run.title, run.levels);
  text += fmt::format("alterparam rel_from={}\nalterparam rel_to={}\n", run.from, run.to);
  text += fmt::format("alterparam hold_ohms={}\n", run.held ? kHeldOhms : kOpenOhms);
  text += fmt::format("alterparam pull_on={}\nalterparam pull_level={}\n", run.pulled ? 1 : 0,
                      run.pull_level);
  text += fmt::format("reset\ntran {0} {1} 0 {0}\n", nanoseconds(step), nanoseconds(run.stop));
  for (const auto& reading : run.readings) text += reading.command + "\n";
  for (const auto& reading : run.readings)
    text += fmt::format("echo RESULT {0} $&{0}\n", reading.name);
  return text;
}

Reading measure(const std::string& name, const std::string& how, const std::string& what,
                double from, double to) {
  return {name, fmt::format("meas tran {} {} {} from={} to={}", name, how, what,
                            nanoseconds(from), nanoseconds(to))};
}

Reading value_at(const std::string& name, const std::string& what, double at) {
  return {name, fmt::format("meas tran {} find {} at={}", name, what, nanoseconds(at))};
}

// last time point exactly; meas find at the stop time lands out of interval
Reading value_at_end(const std::string& name, const std::string& what) {
  return {name, fmt::format("let {} = {}[length(time)-1]", name, what)};
}

struct Timing {
  double ramp = 0.0, step = 0.0;
  double t1 = 0.0, t2 = 0.0, stop = 0.0;
};

// ----------------------------------------------------------------------------
// Combinational arcs
// ----------------------------------------------------------------------------
std::vector<Run> combinational_runs(const logic::Cell& cell, const logic::Arc& arc,
                                    const Corner& corner, const Timing& timing,
                                    VerifyPlan& plan) {
  // blocking state, or the sensitising one with the input held still
  logic::Assignment blocking = arc.side;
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
  if (arc.blocking_disables) {
    if (value != 'Z')
      throw std::runtime_error(fmt::format(
          "{} {}: arc file marks the blocking state as disabling, truth table drives {}",
          cell.cell, arc.name, value));
    plan.kind = VerifyKind::disabled_block;
  } else if (value == '0' || value == '1') {
    plan.rail = value == '1' ? corner.vdd : 0.0;
  } else {
    throw std::runtime_error(fmt::format("{} {}: output is not driven in the blocking state",
                                         cell.cell, arc.name));
  }

  std::vector<Run> runs;
  const std::string pin = fmt::format("v({})", arc.pin);
  const std::string sensitise = level_alters(cell, arc.side, arc.related_pin);
  const std::string block = level_alters(cell, blocking, arc.related_pin);

  Run toggle = new_run("sensitising state", sensitise, 0, 1, timing.stop);
  toggle.readings = {measure("toggle_low_1", "min", pin, timing.t1, timing.t2),
                     measure("toggle_high_1", "max", pin, timing.t1, timing.t2),
                     measure("toggle_low_2", "min", pin, timing.t2, timing.stop),
                     measure("toggle_high_2", "max", pin, timing.t2, timing.stop)};
  runs.push_back(toggle);

  if (plan.kind == VerifyKind::disabled_block) {
    // related pin low at t1, high at t2
    Run drive = new_run("enabled drive into vdd/2, same ramp", sensitise, 0, 1, timing.stop);
    drive.held = true;
    drive.readings = {value_at("drive_low", "i(v_hold)", timing.t1),
                      value_at("drive_high", "i(v_hold)", timing.t2)};
    runs.push_back(drive);

    Run held = new_run("blocking state, output disabled and held at vdd/2, same ramp", block,
                       0, 1, timing.stop);
    held.held = true;
    held.readings = {measure("block_max", "max", "i(v_hold)", 0.0, timing.stop),
                     measure("block_min", "min", "i(v_hold)", 0.0, timing.stop),
                     value_at("block_low", "i(v_hold)", timing.t1),
                     value_at("block_high", "i(v_hold)", timing.t2),
                     value_at_end("block_end", "i(v_hold)")};
    runs.push_back(held);
  } else {
    Run hold = new_run(moving ? "blocking state, same ramp" : "input held low", block, 0,
                       moving ? 1 : 0, timing.stop);
    hold.readings = {measure("hold_low", "min", pin, 0.0, timing.stop),
                     measure("hold_high", "max", pin, 0.0, timing.stop)};
    runs.push_back(hold);
  }
  return runs;
}

// ----------------------------------------------------------------------------
// Three-state arcs
// ----------------------------------------------------------------------------
std::vector<Run> three_state_runs(const logic::Cell& cell, const logic::Arc& arc,
                                  const Corner& corner, const VerifySetup& setup,
                                  const Timing& timing, VerifyPlan& plan) {
  bool enable = arc.timing_type == "three_state_enable";
  if (arc.output_on_rise.empty() == arc.output_on_fall.empty())
    throw std::runtime_error(fmt::format("{} {}: a three-state arc needs exactly one input edge",
                                         cell.cell, arc.name));
  bool rises = !arc.output_on_rise.empty();
  const std::string& output_edge = rises ? arc.output_on_rise : arc.output_on_fall;
  int before = rises ? 0 : 1;
  int after = 1 - before;
  int enabled = enable ? after : before;

  auto state = arc.side;
  state[arc.related_pin] = enabled;
  char driven = output_value(cell, arc.pin, state);
  state[arc.related_pin] = 1 - enabled;
  char disabled = output_value(cell, arc.pin, state);
  if ((driven != '0' && driven != '1') || disabled != 'Z')
    throw std::runtime_error(fmt::format("{} {}: {} edge of {} does not switch {} between {} and Z",
                                         cell.cell, arc.name, rises ? "rising" : "falling",
                                         arc.related_pin, arc.pin, driven));
  // enable: the output edge is the driven level; disable: 1 to Z is a fall
  bool edge_high = output_edge == "rise";
  if (output_edge != "rise" && output_edge != "fall")
    throw std::runtime_error(fmt::format("{} {}: output edge '{}'", cell.cell, arc.name,
                                         output_edge));
  if ((driven == '1') != (enable ? edge_high : !edge_high))
    throw std::runtime_error(fmt::format("{} {}: output edge {} disagrees with the truth table",
                                         cell.cell, arc.name, output_edge));

  plan.kind = enable ? VerifyKind::enable : VerifyKind::disable;
  plan.rail = driven == '1' ? corner.vdd : 0.0;
  plan.start = corner.vdd - plan.rail;
  plan.driven_high = driven == '1';

  const std::string pin = fmt::format("v({})", arc.pin);
  const std::string levels = level_alters(cell, arc.side, arc.related_pin);
  std::vector<Run> runs;

  Run edge = new_run(enable ? "output pulled to the far rail, released, then enabled"
                            : "output held at vdd/2, then disabled",
                     levels, before, after, timing.t2);
  if (enable) {
    edge.pulled = true;
    edge.pull_level = driven == '1' ? 0 : 1;
    edge.readings = {value_at("start_level", pin, timing.t1),
                     measure("edge_low", "min", pin, timing.t1, timing.t2),
                     measure("edge_high", "max", pin, timing.t1, timing.t2)};
  } else {
    double tail = timing.t1 + timing.ramp + setup.settle / 2.0;
    edge.held = true;
    edge.readings = {value_at("enabled_current", "i(v_hold)", timing.t1),
                     value_at_end("final_current", "i(v_hold)"),
                     measure("tail_max", "max", "i(v_hold)", tail, timing.t2),
                     measure("tail_min", "min", "i(v_hold)", tail, timing.t2)};
  }
  runs.push_back(edge);

  Run hold = new_run("related pin held at its enabled level", levels, enabled, enabled,
                     timing.t2);
  hold.readings = {measure("hold_low", "min", pin, 0.0, timing.t2),
                   measure("hold_high", "max", pin, 0.0, timing.t2)};
  runs.push_back(hold);
  return runs;
}

}  // namespace

// ----------------------------------------------------------------------------
// Criteria
// ----------------------------------------------------------------------------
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
  verdict.toggles =
      crosses_swing(levels.toggle_low_1, levels.toggle_high_1, vdd, setup.window) &&
      crosses_swing(levels.toggle_low_2, levels.toggle_high_2, vdd, setup.window);
  verdict.holds = keeps_rail(levels.hold_low, levels.hold_high, rail, vdd, setup.window);
  verdict.note = fmt::format("toggle {:.3f}..{:.3f} V then {:.3f}..{:.3f} V, {}",
                             levels.toggle_low_1, levels.toggle_high_1, levels.toggle_low_2,
                             levels.toggle_high_2,
                             hold_note(levels.hold_low, levels.hold_high, rail));
  return verdict;
}

double blocking_bound(double drive_a, double drive_b, double share) {
  double weaker = std::min(std::fabs(finite("drive current", drive_a)),
                           std::fabs(finite("drive current", drive_b)));
  return magnitude("share", share) * weaker;
}

bool judge_blocking_current(double largest, double drive_a, double drive_b, double share) {
  return magnitude("blocking current", largest) < blocking_bound(drive_a, drive_b, share);
}

bool judge_disable_current(double enabled, double final, double tail_peak, bool driven_high,
                           double share) {
  finite("enabled current", enabled);
  finite("final current", final);
  magnitude("tail current", tail_peak);
  magnitude("share", share);
  bool sign = driven_high ? enabled > 0.0 : enabled < 0.0;
  double bound = share * std::fabs(enabled);
  return sign && std::fabs(final) < bound && tail_peak < bound;
}

bool starts_at_rail(double level, double rail, double vdd, double window) {
  return std::fabs(finite("start level", level) - finite("rail", rail)) <
         magnitude("window", window) * vdd;
}

// ----------------------------------------------------------------------------
// Decks and runs
// ----------------------------------------------------------------------------
VerifyPlan verify_plan(const logic::Cell& cell, const logic::Arc& arc, const Corner& corner,
                       const Thresholds& thresholds, const VerifySetup& setup,
                       const fs::path& netlist, const fs::path& deck_template) {
  VerifyPlan plan;
  plan.arc = arc.name;
  plan.related = arc.related_pin;
  plan.vdd = corner.vdd;

  // a three-state run starts later, so that the pull can be released first
  bool three_state = arc.timing_type == "three_state_enable" ||
                     arc.timing_type == "three_state_disable";
  if (!three_state && arc.timing_type != "combinational")
    throw std::runtime_error(fmt::format("{} {}: {} arcs are not verified yet", cell.cell,
                                         arc.name, arc.timing_type));
  Timing timing;
  timing.ramp = setup.slew * thresholds.ramp_per_slew();
  timing.step = std::max(1e-4, timing.ramp / 10.0);
  timing.t1 = three_state ? setup.lead : 0.05;
  timing.t2 = timing.t1 + timing.ramp + setup.settle;
  timing.stop = timing.t2 + timing.ramp + setup.settle;
  double release = timing.t1 / 2.0;

  auto runs = three_state ? three_state_runs(cell, arc, corner, setup, timing, plan)
                          : combinational_runs(cell, arc, corner, timing, plan);
  std::string lines;
  for (const auto& run : runs) lines += run_lines(run, timing.step);

  std::string params, sources;
  level_lines(cell, arc.related_pin, params, sources);
  auto values = cell_deck_keys(cell, corner, netlist);
  values["ARC"]           = arc.name;
  values["RAMP"]          = spice_number(timing.ramp);
  values["T1"]            = spice_number(timing.t1);
  values["T2"]            = spice_number(timing.t2);
  values["RELEASE"]       = spice_number(release);
  values["RELEASED"]      = spice_number(release + 0.01);
  values["LOAD"]          = spice_number(setup.load);
  values["STATE_PARAMS"]  = params;
  values["STATE_SOURCES"] = sources;
  values["RELATED"]       = arc.related_pin;
  values["PIN"]           = arc.pin;
  values["RUNS"]          = lines;
  plan.deck = fill_template(read_text(deck_template), values);
  return plan;
}

VerifyVerdict judge_run(const VerifyPlan& plan, const RunResult& run, const VerifySetup& setup) {
  const double vdd = plan.vdd;
  const double window = setup.window;
  VerifyVerdict verdict;
  verdict.arc = plan.arc;
  verdict.rail = plan.rail;

  switch (plan.kind) {
    case VerifyKind::toggle: {
      auto values = parse_results(run, {"toggle_low_1", "toggle_high_1", "toggle_low_2",
                                        "toggle_high_2", "hold_low", "hold_high"});
      VerifyLevels levels;
      levels.toggle_low_1  = values.at("toggle_low_1");
      levels.toggle_high_1 = values.at("toggle_high_1");
      levels.toggle_low_2  = values.at("toggle_low_2");
      levels.toggle_high_2 = values.at("toggle_high_2");
      levels.hold_low      = values.at("hold_low");
      levels.hold_high     = values.at("hold_high");
      return judge(plan.arc, levels, vdd, plan.rail, setup);
    }

    case VerifyKind::disabled_block: {
      auto values = parse_results(run, {"toggle_low_1", "toggle_high_1", "toggle_low_2",
                                        "toggle_high_2", "drive_low", "drive_high",
                                        "block_max", "block_min", "block_low", "block_high",
                                        "block_end"});
      double drive_low = values.at("drive_low"), drive_high = values.at("drive_high");
      // The ramp on the data pin couples through the gate overlap of the
      // devices on the output into the held source, so the peak is reported
      // and the settled current before, between and after the ramps is judged.
      double peak = std::max(std::fabs(values.at("block_max")), std::fabs(values.at("block_min")));
      double largest = std::max({std::fabs(values.at("block_low")),
                                 std::fabs(values.at("block_high")),
                                 std::fabs(values.at("block_end"))});
      double bound = blocking_bound(drive_low, drive_high, setup.blocking_share);
      double weaker = std::min(std::fabs(drive_low), std::fabs(drive_high));
      verdict.toggles =
          crosses_swing(values.at("toggle_low_1"), values.at("toggle_high_1"), vdd, window) &&
          crosses_swing(values.at("toggle_low_2"), values.at("toggle_high_2"), vdd, window);
      verdict.holds =
          judge_blocking_current(largest, drive_low, drive_high, setup.blocking_share);
      verdict.note = fmt::format(
          "toggle {:.3f}..{:.3f} V then {:.3f}..{:.3f} V, drive {} ({} low) and {} ({} high), "
          "disabled settled {} against {} ({:.3g}% of the weaker drive), settled {}, {} and {}, "
          "peak {} in the ramps",
          values.at("toggle_low_1"), values.at("toggle_high_1"), values.at("toggle_low_2"),
          values.at("toggle_high_2"), microamps(drive_low), plan.related,
          microamps(drive_high), plan.related,
          microamps(largest), microamps(bound), weaker > 0.0 ? 100.0 * largest / weaker : INFINITY,
          microamps(values.at("block_low")), microamps(values.at("block_high")),
          microamps(values.at("block_end")), microamps(peak));
      return verdict;
    }

    case VerifyKind::enable: {
      auto values =
          parse_results(run, {"start_level", "edge_low", "edge_high", "hold_low", "hold_high"});
      verdict.toggles = starts_at_rail(values.at("start_level"), plan.start, vdd, window) &&
                        crosses_swing(values.at("edge_low"), values.at("edge_high"), vdd, window);
      verdict.holds =
          keeps_rail(values.at("hold_low"), values.at("hold_high"), plan.rail, vdd, window);
      verdict.note = fmt::format("start {:.3f} V from the {:.2f} V rail, edge {:.3f}..{:.3f} V, {}",
                                 values.at("start_level"), plan.start, values.at("edge_low"),
                                 values.at("edge_high"),
                                 hold_note(values.at("hold_low"), values.at("hold_high"),
                                           plan.rail));
      return verdict;
    }

    case VerifyKind::disable: {
      auto values = parse_results(run, {"enabled_current", "final_current", "tail_max",
                                        "tail_min", "hold_low", "hold_high"});
      double enabled = values.at("enabled_current"), final = values.at("final_current");
      double tail = std::max(std::fabs(values.at("tail_max")), std::fabs(values.at("tail_min")));
      verdict.toggles =
          judge_disable_current(enabled, final, tail, plan.driven_high, setup.disable_share);
      verdict.holds =
          keeps_rail(values.at("hold_low"), values.at("hold_high"), plan.rail, vdd, window);
      verdict.note = fmt::format(
          "enabled {} driving {}, final {}, tail peak {} against {} ({:.3g}% of enabled), {}",
          microamps(enabled), plan.driven_high ? "high" : "low", microamps(final),
          microamps(tail), microamps(setup.disable_share * std::fabs(enabled)),
          enabled != 0.0 ? 100.0 * tail / std::fabs(enabled) : INFINITY,
          hold_note(values.at("hold_low"), values.at("hold_high"), plan.rail));
      return verdict;
    }
  }
  throw std::logic_error("unknown verify kind");
}

VerifyVerdict verify_arc(const logic::Cell& cell, const logic::Arc& arc,
                         const Corner& corner, const Thresholds& thresholds,
                         const VerifySetup& setup, const fs::path& netlist,
                         const fs::path& deck_template, const fs::path& folder) {
  auto plan = verify_plan(cell, arc, corner, thresholds, setup, netlist, deck_template);
  return judge_run(plan, run_deck(folder, plan.deck), setup);
}

}  // namespace peel::spice
