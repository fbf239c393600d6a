// ----------------------------------------------------------------------------
// characterise.h : one arc from first sweep to refined tables
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "charz/arc_sim.h"
#include "charz/grid.h"
#include "liberty/model.h"

namespace peel::charz {

// ----------------------------------------------------------------------------
// Starting grid and limits
// ----------------------------------------------------------------------------
struct GridPlan {
  double first_slew   = 0.005;    // ns
  double last_slew    = 1.5;      // ns
  int    slew_points  = 7;
  double first_load   = 0.0005;   // pF
  double target_slew  = 1.5;      // ns, output slew at the last load
  int    load_points  = 7;
  double sweep_loads[2] = {0.0005, 0.08}; // pF, first sweep
  bool   screen      = false;     // grid only: no refinement, no unseen points
};

// 3x3 over the starting grid's ends, no refinement
GridPlan screen_plan();

struct UnseenLimits {
  double relative = 0.05;     // arc_error_pct
  double absolute = 0.002;    // ns, arc_error_ps
};

// arc_error_pct and arc_error_ps of the locked limits file; refinement works
// to half of each
UnseenLimits unseen_limits_from(const std::filesystem::path& limits_file);
RefineLimits refine_limits_from(const UnseenLimits& limits);

struct UnseenPoint {
  Point   point;
  Figures simulated{};
  Figures table{};
  double  worst_error = 0.0;    // share of the simulated value, or ns where absolute rules
  bool    pass = false;
};

struct ArcResult {
  FigureMask               present = all_figures;
  std::string              cell;
  std::string              arc;
  std::string              corner;
  std::string              status;       // ok, refine_failed, unseen_failed, sim_failed
  std::string              error;
  SlewModel                slew_model;
  double                   last_load = 0.0;
  RefineResult             refine;
  std::vector<double>      slews;
  std::vector<double>      loads;
  liberty::Table           tables[FIGURE_COUNT];   // values [slew][load], ns
  std::vector<UnseenPoint> unseen;
  int                      stages = 0;    // runner calls: sweep, grid, refinement rounds, unseen
  int                      points = 0;
};

// slew model a + b * load from the two sweep points; the weaker edge (the
// smaller last load) sets the last load, the larger slope and intercept the
// model. Only the edges of `present` count.
SlewModel fit_sweep(const std::vector<Figures>& figures, const GridPlan& plan,
                    const std::string& name, double& last_load,
                    const FigureMask& present = all_figures);

// the plan of an arc whose index is the total net capacitance: every load of
// the plan moved up by C_Z (pF), so that the first index is 0.5 fF over it
GridPlan shifted_plan(const GridPlan& plan, double output_cap);

// first sweep: output slew against load at the first slew, fitted a + b * load
SlewModel first_sweep(const ArcContext& context, const GridPlan& plan, double& last_load,
                      int& points);

// unseen points: centres of an inner interval in both axes and of the last
// interval in each axis
std::vector<Point> unseen_points(const std::vector<double>& slews,
                                 const std::vector<double>& loads);

// bilinear value of one figure from a finished table
double table_value(const ArcResult& result, int figure, const Point& point);

// judged against the simulated value; absolute bound where it is larger
bool unseen_pass(double simulated, double table, const UnseenLimits& limits, double& error);

// A disable arc takes `fixed_loads` as its load axis (those of the enable arc
// of its state), since no load reaches its held output; other arcs leave it
// empty and find their axis from the first sweep.
ArcResult characterise_arc(const ArcContext& context, const GridPlan& plan,
                           const RefineLimits& refine_limits, const UnseenLimits& unseen_limits,
                           const std::vector<double>& fixed_loads = {});

// one table of the cache; a table whose rows or columns do not fit its
// indices throws naming `where`
nlohmann::json table_json(const liberty::Table& table);
liberty::Table table_from(const nlohmann::json& node, const std::string& where);

nlohmann::json to_json(const ArcResult& result);
ArcResult      arc_result_from_json(const nlohmann::json& node, const std::string& where);

}  // namespace peel::charz
