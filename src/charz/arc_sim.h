// ----------------------------------------------------------------------------
// arc_sim.h : arc transients over grid points
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "base/corner.h"
#include "base/thresholds.h"
#include "charz/grid.h"
#include "logic/arcs.h"
#include "spice/session.h"

namespace peel::charz {

// ----------------------------------------------------------------------------
// Timing window of one point
// ----------------------------------------------------------------------------
// output slew and delay estimates a + b * load (ns, pF), from the first sweep
struct SlewModel {
  double intercept       = 0.0;
  double slope           = 0.0;
  double delay_intercept = 0.0;
  double delay_slope     = 0.0;
  bool   known           = false;
};

struct Window {
  double t1     = 0.0;    // ns, first edge starts
  double t2     = 0.0;    // ns, second edge starts
  double stop   = 0.0;    // ns
  double step   = 0.0;    // ns, maximum step
};

Window window_for(const Point& point, const SlewModel& model, const Thresholds& thresholds);

// ----------------------------------------------------------------------------
// Arc points
// ----------------------------------------------------------------------------
struct ArcContext {
  logic::Cell          cell;
  logic::Arc           arc;
  Corner               corner;
  Thresholds           thresholds;
  SlewModel            slew_model;
  spice::PointRunner*  runner = nullptr;
  std::string          point_template;      // decks/point_arc.sp without its banner
  double               max_step_cap = 0.0;  // ns, 0 for none (tests)
};

// commands of one grid point; its keys are the four figure names
spice::PointText arc_point(const ArcContext& context, const Point& point);

// figures per point in ns, slews over the derate; any failed point throws
std::vector<Figures> simulate_arc(const ArcContext& context, const std::vector<Point>& points,
                                  const std::string& batch);

}  // namespace peel::charz
