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
  if (!model.known) {
    double settle = 10.0;
    window.t2   = window.t1 + ramp + settle;
    window.stop = window.t2 + ramp + settle;
    window.step = 0.002;
    return window;
  }

  // inner stages add delay that the output slew does not show
  double output_slew = std::max(0.0, model.intercept + model.slope * point.load);
  double delay = std::max(0.0, model.delay_intercept + model.delay_slope * point.load);
  double settle = 0.1 + 2.0 * delay + 4.0 * output_slew;
  window.t2   = window.t1 + ramp + settle;
  window.stop = window.t2 + ramp + settle;

  // ramp corners are breakpoints, so the ceiling follows the output edge;
  // a ceiling tied to the input ramp over the whole window costs several times the run time
  window.step = std::max(1e-4, output_slew / 40.0);
  return window;
}

// ----------------------------------------------------------------------------
// Arc points
// ----------------------------------------------------------------------------
spice::PointText arc_point(const ArcContext& context, const Point& point) {
  const auto& arc = context.arc;
  const auto& pct = context.thresholds.pct;
  const double vdd = context.corner.vdd;
  if (arc.output_on_rise.empty() || arc.output_on_fall.empty())
    throw std::runtime_error(fmt::format("{} {}: {} arcs are not characterised yet",
                                         context.cell.cell, arc.name, arc.timing_type));

  // a zero slew or a window shorter than its ramps runs with only a warning
  if (!(point.slew > 0.0) || !(point.load >= 0.0))
    throw std::runtime_error(fmt::format("{} {}: point at slew {} ns and load {} pF",
                                         context.cell.cell, arc.name, point.slew, point.load));
  Window window = window_for(point, context.slew_model, context.thresholds);
  double step = window.step;
  if (context.max_step_cap > 0.0) step = std::min(step, context.max_step_cap);
  const double ramp = point.slew * context.thresholds.ramp_per_slew();
  if (!(step > 0.0) || !(window.t2 > window.t1 + ramp) || !(window.stop > window.t2 + ramp))
    throw std::runtime_error(fmt::format("{} {}: window {}..{}..{} ns is shorter than its ramps",
                                         context.cell.cell, arc.name, window.t1, window.t2,
                                         window.stop));

  std::map<std::string, std::string> fields = {
      {"ARC", arc.name},
      {"RELATED", arc.related_pin},
      {"PIN", arc.pin},
      {"LEVELS", spice::input_alters(context.cell, arc.side, arc.related_pin)},
      {"LOADS", spice::load_alters(context.cell, {{arc.pin, point.load}})}};
  std::map<std::string, double> numbers = {
      {"SLEW", point.slew},       {"LOAD", point.load},
      {"T1", window.t1},          {"T2", window.t2},
      {"STEP", step},             {"STOP", window.stop},
      {"T2_SECONDS", window.t2 * 1e-9},
      {"INPUT_RISE", pct.input_rise / 100.0 * vdd},
      {"INPUT_FALL", pct.input_fall / 100.0 * vdd}};

  // edge one follows the related pin's rise, edge two its fall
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

  std::vector<std::string> keys;
  for (int figure = 0; figure < FIGURE_COUNT; ++figure) keys.push_back(figure_name(figure));
  std::string label = fmt::format("{} {} slew {} load {}", context.cell.cell, arc.name,
                                  spice::spice_number(point.slew),
                                  spice::spice_number(point.load));
  return spice::fill_point(label, context.point_template, fields, numbers, keys);
}

std::vector<Figures> simulate_arc(const ArcContext& context, const std::vector<Point>& points,
                                  const std::string& batch) {
  if (!context.runner) throw std::logic_error("arc simulation without a point runner");
  std::vector<spice::PointText> texts;
  for (const auto& point : points) texts.push_back(arc_point(context, point));
  auto results = context.runner->run(texts, batch);

  // library slew = measured threshold time / derate
  std::vector<Figures> figures(points.size());
  const double derate = context.thresholds.slew_derate;
  for (std::size_t k = 0; k < points.size(); ++k) {
    for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
      double ns = results[k].values.at(figure_name(figure)) * 1e9;
      if (figure == RISE_TRANSITION || figure == FALL_TRANSITION) {
        if (!(ns > 0.0))
          throw spice::SimError(fmt::format("{}: non-positive slew", texts[k].label));
        ns /= derate;
      }
      figures[k][figure] = ns;
    }
  }
  return figures;
}

}  // namespace peel::charz
