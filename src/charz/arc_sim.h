// ----------------------------------------------------------------------------
// arc_sim.h : arc transients over grid points
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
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
  double unknown_settle  = 10.0;  // ns after each edge while the drive is unknown
};

// Each edge is its own transient from the operating point of its initial
// vector: the related pin moves at t1, and the run ends at stop. t2, where the
// session's source would move back, lies beyond the stop.
struct Window {
  double t1     = 0.0;    // ns, the edge starts
  double t2     = 0.0;    // ns, the source's return, never reached
  double stop   = 0.0;    // ns, end of each edge's transient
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
  std::string          enable_template;     // decks/point_enable.sp
  std::string          disable_template;    // decks/point_disable.sp
  std::string          energy_template;     // decks/point_energy.sp
  std::string          energy_enable_template;  // decks/point_energy_enable.sp
  double               output_cap = 0.0;    // pF, C_Z of a three-state output
  double               max_step_cap = 0.0;  // ns, 0 for none (tests)
  // external loads on the other outputs of a combinational point, 0 if absent
  std::map<std::string, double> other_loads;
};

// point templates of every arc kind from decks/ under root
void load_templates(ArcContext& context, const std::filesystem::path& root);

// ----------------------------------------------------------------------------
// Three-state runs
// ----------------------------------------------------------------------------
// A disable run ends when the driver current falls through this share of its
// value before the edge; an enable run must start within this share of the
// swing from the rail opposite its final level.
constexpr double disable_current_share = 0.10;
constexpr double enable_start_share    = 0.10;

// figures an arc has: all four for a combinational arc, the output edge's
// delay and transition for an enable arc, its delay alone for a disable arc
FigureMask arc_figures(const logic::Arc& arc);

// external load of a point: the index less C_Z, which the total-capacitance
// index of a three-state output holds once; a negative load throws
double external_load(const ArcContext& context, double index);

// throws SimError unless the level is within the share of the start rail
void check_enable_start(const std::string& label, double level, double vdd,
                        const std::string& output_edge);

// throws SimError unless the current before the edge has the driven sign and
// the current at the end is below the share of it
void check_disable_current(const std::string& label, double enabled, double final_current,
                           const std::string& output_edge);

// ----------------------------------------------------------------------------
// Arc points
// ----------------------------------------------------------------------------
// commands of one grid point; its keys are the names of the arc's figures
spice::PointText arc_point(const ArcContext& context, const Point& point);

// supply charge of the same stimulus: charge_1, current_1 for the related
// pin's first edge and, with two edges, charge_2, current_2; a disable arc throws
spice::PointText energy_point(const ArcContext& context, const Point& point);

// figures per point in ns, slews over the derate; figures the arc lacks are
// NaN. A disable arc runs once per slew, since its output is held by a
// source and no load reaches it. Any failed point throws.
std::vector<Figures> simulate_arc(const ArcContext& context, const std::vector<Point>& points,
                                  const std::string& batch);

}  // namespace peel::charz
