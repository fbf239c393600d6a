// ----------------------------------------------------------------------------
// arc_sim.h : arc transients over grid points
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "charz/arcs_file.h"
#include "charz/grid.h"
#include "liberty/model.h"
#include "spice/ngspice.h"

namespace peel::charz {

// ----------------------------------------------------------------------------
// Thresholds (percent of the swing), from the kit header of the corner
// ----------------------------------------------------------------------------
struct Thresholds {
  liberty::Thresholds pct;
  double              slew_derate = 1.0;

  // full ramp time over library slew
  double ramp_per_slew() const;
};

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
  CellInfo                     cell;
  ArcInfo                      arc;
  spice::Corner                corner;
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

// supply, bias and side-input source lines for a state
std::string supply_lines(const CellInfo& cell);
std::string side_lines(const CellInfo& cell, const std::map<std::string, int>& state,
                       const std::string& skip);
std::string port_list(const CellInfo& cell);

// keys every deck of a cell shares: CELL CORNER MODELS NETLIST TEMP VDD
// SUPPLIES PORTS
std::map<std::string, std::string> cell_deck_keys(const CellInfo& cell,
                                                  const spice::Corner& corner,
                                                  const std::filesystem::path& netlist);

// inputs as sources at vdd * level_PIN, every input but `skip`; STATE_PARAMS
// and STATE_SOURCES of a deck
void level_lines(const CellInfo& cell, const std::string& skip, std::string& params,
                 std::string& sources);

// alterparam lines that set a state; an input the state leaves open throws
std::string level_alters(const CellInfo& cell, const std::map<std::string, int>& state,
                         const std::string& skip);

}  // namespace peel::charz
