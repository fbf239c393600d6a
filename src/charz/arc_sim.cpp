// ----------------------------------------------------------------------------
// arc_sim.cpp : arc transients over grid points
// ----------------------------------------------------------------------------
#include "charz/arc_sim.h"
#include "spice/cell_deck.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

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
// Deck text
// ----------------------------------------------------------------------------
namespace {

std::string edge_word(const std::string& edge) { return edge == "rise" ? "rise" : "fall"; }

}  // namespace

std::string arc_deck(const ArcContext& context, const std::vector<Point>& points) {
  const auto& arc = context.arc;
  const auto& th  = context.thresholds;
  double vdd = context.corner.vdd;

  std::ostringstream control;
  for (std::size_t k = 0; k < points.size(); ++k) {
    const Point& point = points[k];
    Window window = window_for(point, context.slew_model, th);
    double step = window.step;
    if (context.max_step_cap > 0.0) step = std::min(step, context.max_step_cap);

    control << fmt::format("* point {} slew {} ns load {} pF\n", k, spice_number(point.slew),
                           spice_number(point.load));
    control << fmt::format("alterparam slew={}n\nalterparam load={}p\n", spice_number(point.slew),
                           spice_number(point.load));
    control << fmt::format("alterparam t1={}n\nalterparam t2={}n\nreset\n",
                           spice_number(window.t1), spice_number(window.t2));
    control << fmt::format("tran {}n {}n 0 {}n\n", spice_number(step), spice_number(window.stop),
                           spice_number(step));

    // edge one: related pin rises; edge two: it falls
    struct Edge {
      const char* input;
      std::string output;
      double      from;
      double      input_pct;
      int         index;
    };
    Edge edges[2] = {{"rise", arc.output_on_rise, 0.0, th.pct.input_rise, 1},
                     {"fall", arc.output_on_fall, window.t2, th.pct.input_fall, 2}};
    for (const auto& edge : edges) {
      bool out_rise = edge.output == "rise";
      double out_pct = out_rise ? th.pct.output_rise : th.pct.output_fall;
      double lower = (out_rise ? th.pct.slew_lower_rise : th.pct.slew_lower_fall) / 100.0 * vdd;
      double upper = (out_rise ? th.pct.slew_upper_rise : th.pct.slew_upper_fall) / 100.0 * vdd;
      std::string delay_key = fmt::format("p{}_{}", k, out_rise ? "cell_rise" : "cell_fall");
      std::string slew_key =
          fmt::format("p{}_{}", k, out_rise ? "rise_transition" : "fall_transition");
      std::string from = spice_number(edge.from * 1e-9);
      control << fmt::format(
          "meas tran d{0} trig v({1}) val={2} td={3} {4}=1 targ v({5}) val={6} td={3} {7}=1\n",
          edge.index, arc.related_pin, spice_number(edge.input_pct / 100.0 * vdd), from,
          edge.input, arc.pin, spice_number(out_pct / 100.0 * vdd), edge_word(edge.output));
      control << fmt::format(
          "meas tran s{0} trig v({1}) val={2} td={3} {4}=1 targ v({1}) val={5} td={3} {4}=1\n",
          edge.index, arc.pin, spice_number(out_rise ? lower : upper), from,
          edge_word(edge.output), spice_number(out_rise ? upper : lower));
      control << fmt::format("echo RESULT {} $&d{}\n", delay_key, edge.index);
      control << fmt::format("echo RESULT {} $&s{}\n", slew_key, edge.index);
    }
  }

  auto values = spice::cell_deck_keys(context.cell, context.corner, context.netlist);
  values["ARC"]           = arc.name;
  values["RAMP_PER_SLEW"] = spice_number(th.ramp_per_slew());
  values["SIDES"]         = spice::side_lines(context.cell, arc.side, arc.related_pin);
  values["RELATED"]       = arc.related_pin;
  values["PIN"]           = arc.pin;
  values["CONTROL"]       = control.str();
  return spice::fill_template(spice::read_text(context.deck_template), values);
}

std::vector<Figures> simulate_arc(const ArcContext& context, const std::vector<Point>& points,
                                  const fs::path& folder) {
  std::string deck = arc_deck(context, points);
  spice::RunResult run = spice::run_deck(folder, deck, spice::init_lines(context.corner));

  std::vector<std::string> keys;
  for (std::size_t k = 0; k < points.size(); ++k)
    for (int figure = 0; figure < FIGURE_COUNT; ++figure)
      keys.push_back(fmt::format("p{}_{}", k, figure_name(figure)));
  auto values = spice::parse_results(run, keys);

  std::vector<Figures> figures(points.size());
  // library slew = measured threshold time / derate
  double derate = context.thresholds.slew_derate;
  for (std::size_t k = 0; k < points.size(); ++k) {
    for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
      double seconds = values.at(fmt::format("p{}_{}", k, figure_name(figure)));
      double ns = seconds * 1e9;
      if (figure == RISE_TRANSITION || figure == FALL_TRANSITION) {
        if (!(ns > 0.0))
          throw spice::SimError(fmt::format("{} {}: non-positive slew at point {} in {}",
                                            context.cell.cell, context.arc.name, k,
                                            folder.string()));
        ns /= derate;
      }
      figures[k][figure] = ns;
    }
  }
  return figures;
}

}  // namespace peel::charz
