// ----------------------------------------------------------------------------
// arc_sim.h : arc transients over grid points
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "logic/cell_file.h"
#include "charz/grid.h"
#include "liberty/model.h"
#include "spice/ngspice.h"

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
// Arc deck
// ----------------------------------------------------------------------------
struct ArcContext {
  logic::Cell                     cell;
  logic::Arc                      arc;
  Corner                corner;
  Thresholds                   thresholds;
  SlewModel                    slew_model;
  std::filesystem::path        netlist;       // absolute
  std::filesystem::path        deck_template; // decks/arc.sp
  double                       max_step_cap = 0.0;  // ns, 0 for none (tests)
};

// deck text for a list of points; result keys p<k>_<figure>
std::string arc_deck(const ArcContext& context, const std::vector<Point>& points);

// runs the deck in folder and returns the figures per point, in ns;
// any failed measurement throws
std::vector<Figures> simulate_arc(const ArcContext& context,
                                  const std::vector<Point>& points,
                                  const std::filesystem::path& folder);

}  // namespace peel::charz
