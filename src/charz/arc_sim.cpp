// ----------------------------------------------------------------------------
// arc_sim.cpp : arc transients over grid points
// ----------------------------------------------------------------------------
#include "charz/arc_sim.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/cell_deck.h"
#include "spice/ngspice.h"
#include "spice/verify.h"

namespace peel::charz {

namespace fs = std::filesystem;
using spice::spice_number;

// ----------------------------------------------------------------------------
// Window
// ----------------------------------------------------------------------------
Window window_for(const Point& point, const SlewModel& model, const Thresholds& thresholds) {
  double ramp = point.slew * thresholds.ramp_per_slew();
  Window window;
  window.t1 = 0.02;

  // unknown drive: a long settle at a fine step, first sweep only
  double settle = model.unknown_settle;
  window.step = 0.002;
  if (model.known) {
    // inner stages add delay that the output slew does not show
    double output_slew = std::max(0.0, model.intercept + model.slope * point.load);
    double delay = std::max(0.0, model.delay_intercept + model.delay_slope * point.load);
    settle = 0.1 + 2.0 * delay + 4.0 * output_slew;
    // ramp corners are breakpoints, so the ceiling follows the output edge;
    // a ceiling tied to the input ramp over the whole window costs several times the run time
    window.step = std::max(1e-4, output_slew / 40.0);
  }
  window.stop = window.t1 + ramp + settle;
  window.t2   = window.stop + ramp + 1.0;
  return window;
}

// ----------------------------------------------------------------------------
// Templates and figures
// ----------------------------------------------------------------------------
void load_templates(ArcContext& context, const fs::path& root) {
  context.point_template   = spice::point_template(root / "decks/point_arc.sp");
  context.enable_template  = spice::point_template(root / "decks/point_enable.sp");
  context.disable_template = spice::point_template(root / "decks/point_disable.sp");
  context.energy_template  = spice::point_template(root / "decks/point_energy.sp");
  context.energy_enable_template = spice::point_template(root / "decks/point_energy_enable.sp");
}

namespace {

bool is_enable(const logic::Arc& arc) { return arc.timing_type == "three_state_enable"; }
bool is_disable(const logic::Arc& arc) { return arc.timing_type == "three_state_disable"; }

// related-pin edge and output edge of a one-edge arc
void single_edge(const logic::Arc& arc, std::string& input_edge, std::string& output_edge) {
  if (!arc.output_on_rise.empty() == !arc.output_on_fall.empty())
    throw std::runtime_error(fmt::format("{}: a {} arc needs exactly one input edge", arc.name,
                                         arc.timing_type));
  input_edge  = arc.output_on_rise.empty() ? "fall" : "rise";
  output_edge = arc.output_on_rise.empty() ? arc.output_on_fall : arc.output_on_rise;
  if (output_edge != "rise" && output_edge != "fall")
    throw std::runtime_error(fmt::format("{}: output edge '{}'", arc.name, output_edge));
}

}  // namespace

FigureMask arc_figures(const logic::Arc& arc) {
  if (arc.timing_type == "combinational") return all_figures;
  std::string input_edge, output_edge;
  single_edge(arc, input_edge, output_edge);
  const bool rise = output_edge == "rise";
  FigureMask mask = {false, false, false, false};
  mask[rise ? CELL_RISE : CELL_FALL] = true;
  if (is_enable(arc)) mask[rise ? RISE_TRANSITION : FALL_TRANSITION] = true;
  else if (!is_disable(arc))
    throw std::runtime_error(fmt::format("{}: {} arcs are not characterised", arc.name,
                                         arc.timing_type));
  return mask;
}

double external_load(const ArcContext& context, double index) {
  double load = index - context.output_cap;
  // the first index is 0.5 fF over C_Z, so only rounding can reach below zero
  if (load < -1e-9 || !std::isfinite(load))
    throw std::runtime_error(fmt::format("{} {}: index {} pF is below C_Z {} pF",
                                         context.cell.cell, context.arc.name, index,
                                         context.output_cap));
  return std::max(0.0, load);
}

// the criteria are verify's, with the characterisation's shares; a figure
// that is not finite fails the point before they see it
void check_enable_start(const std::string& label, double level, double vdd,
                        const std::string& output_edge) {
  double rail = output_edge == "rise" ? 0.0 : vdd;
  if (!std::isfinite(level) || !spice::starts_at_rail(level, rail, vdd, enable_start_share))
    throw spice::SimError(fmt::format("{}: output starts at {:.3f} V, not within {:.0f}% of {} V",
                                      label, level, enable_start_share * 100.0, rail));
}

void check_disable_current(const std::string& label, double enabled, double final_current,
                           const std::string& output_edge) {
  if (!std::isfinite(enabled) || !std::isfinite(final_current) ||
      !spice::judge_disable_current(enabled, final_current, std::fabs(final_current),
                                    output_edge == "fall", disable_current_share))
    throw spice::SimError(fmt::format("{}: driver current {:.4g} A before the edge and {:.4g} A "
                                      "at the end, not the driven sign falling below {:.0f}%",
                                      label, enabled, final_current,
                                      disable_current_share * 100.0));
}

// ----------------------------------------------------------------------------
// Arc points
// ----------------------------------------------------------------------------
namespace {

// energy points share the stimulus, so the template and keys are given
spice::PointText combinational_point(const ArcContext& context, const Point& point,
                                     const std::string& point_template,
                                     const std::vector<std::string>& energy_keys) {
  const auto& arc = context.arc;
  const auto& pct = context.thresholds.pct;
  const double vdd = context.corner.vdd;
  if (arc.output_on_rise.empty() || arc.output_on_fall.empty())
    throw std::runtime_error(fmt::format("{} {}: combinational arc with one edge",
                                         context.cell.cell, arc.name));

  Window window = window_for(point, context.slew_model, context.thresholds);
  double step = window.step;
  if (context.max_step_cap > 0.0) step = std::min(step, context.max_step_cap);
  const double ramp = point.slew * context.thresholds.ramp_per_slew();
  if (!(step > 0.0) || !(window.stop > window.t1 + ramp) || !(window.t2 > window.stop))
    throw std::runtime_error(fmt::format("{} {}: window {}..{} ns is shorter than its ramp",
                                         context.cell.cell, arc.name, window.t1, window.stop));

  std::map<std::string, double> point_loads = context.other_loads;
  point_loads[arc.pin] = external_load(context, point.load);
  std::map<std::string, std::string> fields = {
      {"ARC", arc.name},
      {"RELATED", arc.related_pin},
      {"PIN", arc.pin},
      {"LEVELS_1", spice::input_alters(context.cell, arc.side, arc.related_pin, false)},
      {"LEVELS_2", spice::input_alters(context.cell, arc.side, arc.related_pin, true)},
      {"LOADS", spice::load_alters(context.cell, point_loads)}};
  std::map<std::string, double> numbers = {
      {"SLEW", point.slew},       {"LOAD", point.load},
      {"T1", window.t1},          {"T2", window.t2},
      {"STEP", step},             {"STOP", window.stop},
      {"INPUT_RISE", pct.input_rise / 100.0 * vdd},
      {"INPUT_FALL", pct.input_fall / 100.0 * vdd}};

  // edge one follows the related pin's rise, edge two its fall, each from
  // the operating point of its own initial vector
  int index = 1;
  for (const std::string& edge : {arc.output_on_rise, arc.output_on_fall}) {
    const bool rise = edge == "rise";
    const double lower = (rise ? pct.slew_lower_rise : pct.slew_lower_fall) / 100.0 * vdd;
    const double upper = (rise ? pct.slew_upper_rise : pct.slew_upper_fall) / 100.0 * vdd;
    const std::string suffix = fmt::format("_{}", index++);
    fields["EDGE" + suffix]       = edge;
    fields["DELAY" + suffix]      = rise ? "cell_rise" : "cell_fall";
    fields["TRANSITION" + suffix] = rise ? "rise_transition" : "fall_transition";
    numbers["OUTPUT" + suffix]    = (rise ? pct.output_rise : pct.output_fall) / 100.0 * vdd;
    numbers["SLEW_FROM" + suffix] = rise ? lower : upper;
    numbers["SLEW_TO" + suffix]   = rise ? upper : lower;
  }

  std::vector<std::string> keys = energy_keys;
  if (keys.empty())
    for (int figure = 0; figure < FIGURE_COUNT; ++figure) keys.push_back(figure_name(figure));
  else
    fields["SUPPLY_CURRENTS"] = spice::supply_currents(context.cell);
  std::string label = fmt::format("{} {} slew {} load {}{}", context.cell.cell, arc.name,
                                  spice::spice_number(point.slew),
                                  spice::spice_number(point.load),
                                  energy_keys.empty() ? "" : " energy");
  return spice::fill_point(label, point_template, fields, numbers, keys);
}

// enable: the output is held at the rail it leaves until just before the
// related pin moves, then timed as any arc edge
spice::PointText enable_point(const ArcContext& context, const Point& point,
                              const std::string& point_template,
                              const std::vector<std::string>& energy_keys) {
  const auto& arc = context.arc;
  const auto& pct = context.thresholds.pct;
  const double vdd = context.corner.vdd;
  std::string input_edge, output_edge;
  single_edge(arc, input_edge, output_edge);
  const bool input_rise = input_edge == "rise";
  const bool rise = output_edge == "rise";

  // one edge: the source's return lies beyond the stop
  Window window = window_for(point, context.slew_model, context.thresholds);
  double step = window.step;
  if (context.max_step_cap > 0.0) step = std::min(step, context.max_step_cap);
  const double ramp = point.slew * context.thresholds.ramp_per_slew();
  const double stop = window.stop;
  const double t2 = window.t2;
  const double release = window.t1 - 0.005;
  if (!(step > 0.0) || !(stop > window.t1 + ramp) || !(release > 0.0))
    throw std::runtime_error(fmt::format("{} {}: window {}..{} ns is shorter than its ramp",
                                         context.cell.cell, arc.name, window.t1, stop));

  spice::Fixture fixture;
  fixture.pull       = true;
  fixture.pull_level = rise ? 0 : 1;
  fixture.release    = release;
  const double lower = (rise ? pct.slew_lower_rise : pct.slew_lower_fall) / 100.0 * vdd;
  const double upper = (rise ? pct.slew_upper_rise : pct.slew_upper_fall) / 100.0 * vdd;

  std::map<std::string, std::string> fields = {
      {"ARC", arc.name},
      {"RELATED", arc.related_pin},
      {"PIN", arc.pin},
      {"LEVELS", spice::input_alters(context.cell, arc.side, arc.related_pin, !input_rise)},
      {"FIXTURES", spice::fixture_alters(context.cell, {{arc.pin, fixture}})},
      {"LOADS", spice::load_alters(context.cell,
                                   {{arc.pin, external_load(context, point.load)}})},
      {"INPUT_EDGE", input_edge},
      {"EDGE", output_edge},
      {"DELAY", rise ? "cell_rise" : "cell_fall"},
      {"TRANSITION", rise ? "rise_transition" : "fall_transition"}};
  std::map<std::string, double> numbers = {
      {"SLEW", point.slew},   {"LOAD", point.load},  {"RELEASE", release},
      {"T1", window.t1},      {"T2", t2},            {"STEP", step},
      {"STOP", stop},
      {"INPUT_LEVEL", (input_rise ? pct.input_rise : pct.input_fall) / 100.0 * vdd},
      {"OUTPUT_LEVEL", (rise ? pct.output_rise : pct.output_fall) / 100.0 * vdd},
      {"SLEW_FROM", rise ? lower : upper},
      {"SLEW_TO", rise ? upper : lower}};
  std::vector<std::string> keys = {"start_level", rise ? "cell_rise" : "cell_fall",
                                   rise ? "rise_transition" : "fall_transition"};
  if (!energy_keys.empty()) {
    keys = energy_keys;
    fields["SUPPLY_CURRENTS"] = spice::supply_currents(context.cell);
  }
  std::string label = fmt::format("{} {} slew {} load {}{}", context.cell.cell, arc.name,
                                  spice::spice_number(point.slew),
                                  spice::spice_number(point.load),
                                  energy_keys.empty() ? "" : " energy");
  return spice::fill_point(label, point_template, fields, numbers, keys);
}

// disable window: the current may lag the ramp's middle by most of a ramp
Window disable_window(double slew, const Thresholds& thresholds) {
  const double ramp = slew * thresholds.ramp_per_slew();
  Window window;
  window.t1   = 0.02;
  window.stop = window.t1 + 2.0 * ramp + 1.0;
  window.t2   = window.stop + ramp + 1.0;
  window.step = std::max(1e-4, std::min(0.002, ramp / 40.0));
  return window;
}

// disable: the output is held at vdd/2 by the fixture source, whose current
// is the driver's; no load is placed, the source carries it all
spice::PointText disable_point(const ArcContext& context, double slew) {
  const auto& arc = context.arc;
  const auto& pct = context.thresholds.pct;
  const double vdd = context.corner.vdd;
  std::string input_edge, output_edge;
  single_edge(arc, input_edge, output_edge);
  const bool input_rise = input_edge == "rise";
  if (!(slew > 0.0))
    throw std::runtime_error(fmt::format("{} {}: slew {} ns", context.cell.cell, arc.name, slew));
  Window window = disable_window(slew, context.thresholds);
  double step = window.step;
  if (context.max_step_cap > 0.0) step = std::min(step, context.max_step_cap);

  spice::Fixture fixture;
  fixture.source    = true;
  fixture.source_lo = 0.5;
  fixture.source_hi = 0.5;
  std::map<std::string, std::string> fields = {
      {"ARC", arc.name},
      {"RELATED", arc.related_pin},
      {"SOURCE", spice::fixture_source(arc.pin)},
      {"LEVELS", spice::input_alters(context.cell, arc.side, arc.related_pin, !input_rise)},
      {"FIXTURES", spice::fixture_alters(context.cell, {{arc.pin, fixture}})},
      {"LOADS", spice::load_alters(context.cell, {})},
      {"INPUT_EDGE", input_edge},
      {"CURRENT_EDGE", output_edge == "fall" ? "fall" : "rise"},
      {"DELAY", output_edge == "rise" ? "cell_rise" : "cell_fall"}};
  std::map<std::string, double> numbers = {
      {"SLEW", slew},        {"T1", window.t1},  {"T2", window.t2},
      {"STEP", step},        {"STOP", window.stop},
      {"SHARE", disable_current_share},
      {"INPUT_LEVEL", (input_rise ? pct.input_rise : pct.input_fall) / 100.0 * vdd}};
  std::vector<std::string> keys = {"enabled_current", "final_current",
                                   output_edge == "rise" ? "cell_rise" : "cell_fall"};
  std::string label = fmt::format("{} {} slew {}", context.cell.cell, arc.name,
                                  spice::spice_number(slew));
  return spice::fill_point(label, context.disable_template, fields, numbers, keys);
}

}  // namespace

spice::PointText arc_point(const ArcContext& context, const Point& point) {
  const auto& arc = context.arc;
  // a zero slew or a window shorter than its ramps runs with only a warning
  if (!(point.slew > 0.0) || !(point.load >= 0.0))
    throw std::runtime_error(fmt::format("{} {}: point at slew {} ns and load {} pF",
                                         context.cell.cell, arc.name, point.slew, point.load));
  if (arc.timing_type == "combinational")
    return combinational_point(context, point, context.point_template, {});
  if (is_enable(arc)) return enable_point(context, point, context.enable_template, {});
  if (is_disable(arc)) return disable_point(context, point.slew);
  throw std::runtime_error(fmt::format("{} {}: {} arcs are not characterised",
                                       context.cell.cell, arc.name, arc.timing_type));
}

spice::PointText energy_point(const ArcContext& context, const Point& point) {
  const auto& arc = context.arc;
  if (!(point.slew > 0.0) || !(point.load >= 0.0))
    throw std::runtime_error(fmt::format("{} {}: energy point at slew {} ns and load {} pF",
                                         context.cell.cell, arc.name, point.slew, point.load));
  if (arc.timing_type == "combinational")
    return combinational_point(context, point, context.energy_template,
                               {"charge_1", "charge_2", "current_1", "current_2"});
  if (is_enable(arc))
    return enable_point(context, point, context.energy_enable_template,
                        {"charge_1", "current_1"});
  throw std::runtime_error(fmt::format("{} {}: a {} arc has no energy points of its own",
                                       context.cell.cell, arc.name, arc.timing_type));
}

std::vector<Figures> simulate_arc(const ArcContext& context, const std::vector<Point>& points,
                                  const std::string& batch) {
  if (!context.runner) throw std::logic_error("arc simulation without a point runner");
  const auto& arc = context.arc;
  const FigureMask present = arc_figures(arc);

  // a disable arc's points differ by slew only
  std::vector<Point> runs;
  std::vector<std::size_t> run_of(points.size());
  for (std::size_t k = 0; k < points.size(); ++k) {
    std::size_t found = runs.size();
    if (is_disable(arc))
      for (std::size_t r = 0; r < runs.size(); ++r)
        if (runs[r].slew == points[k].slew) found = r;
    if (found == runs.size()) runs.push_back(points[k]);
    run_of[k] = found;
  }
  std::vector<spice::PointText> texts;
  for (const auto& point : runs) texts.push_back(arc_point(context, point));
  auto results = context.runner->run(texts, batch);

  // library slew = measured threshold time / derate
  std::vector<Figures> by_run(runs.size());
  const double derate = context.thresholds.slew_derate;
  for (std::size_t r = 0; r < runs.size(); ++r) {
    const auto& values = results[r].values;
    if (is_enable(arc)) {
      std::string input_edge, output_edge;
      single_edge(arc, input_edge, output_edge);
      check_enable_start(texts[r].label, values.at("start_level"), context.corner.vdd,
                         output_edge);
    } else if (is_disable(arc)) {
      std::string input_edge, output_edge;
      single_edge(arc, input_edge, output_edge);
      check_disable_current(texts[r].label, values.at("enabled_current"),
                            values.at("final_current"), output_edge);
    }
    for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
      if (!present[figure]) {
        by_run[r][figure] = std::nan("");
        continue;
      }
      double ns = values.at(figure_name(figure)) * 1e9;
      if (figure == RISE_TRANSITION || figure == FALL_TRANSITION) {
        if (!(ns > 0.0))
          throw spice::SimError(fmt::format("{}: non-positive slew", texts[r].label));
        ns /= derate;
      }
      by_run[r][figure] = ns;
    }
  }
  std::vector<Figures> figures(points.size());
  for (std::size_t k = 0; k < points.size(); ++k) figures[k] = by_run[run_of[k]];
  return figures;
}

}  // namespace peel::charz
