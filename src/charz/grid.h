// ----------------------------------------------------------------------------
// grid.h : table grids and refinement
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace peel::charz {

// ----------------------------------------------------------------------------
// Figures of one grid point (ns)
// ----------------------------------------------------------------------------
enum Figure { CELL_RISE = 0, CELL_FALL, RISE_TRANSITION, FALL_TRANSITION, FIGURE_COUNT };
const char* figure_name(int figure);

using Figures    = std::array<double, FIGURE_COUNT>;
using FigureMask = std::array<bool, FIGURE_COUNT>;
constexpr FigureMask all_figures = {true, true, true, true};

struct Point {
  double slew = 0.0;   // ns
  double load = 0.0;   // pF
  bool operator<(const Point& other) const {
    return slew < other.slew || (slew == other.slew && load < other.load);
  }
};

// geometric spacing, both ends included
std::vector<double> geometric(double first, double last, int count);

// ----------------------------------------------------------------------------
// Refinement limits
// ----------------------------------------------------------------------------
struct RefineLimits {
  double relative  = 0.025;    // of the simulated midpoint value
  double absolute  = 0.001;    // ns
  int    rounds    = 4;
};

// simulated points are kept in one map; a simulator fills the points asked
using PointMap  = std::map<Point, Figures>;
using Simulator = std::function<void(const std::vector<Point>&, PointMap&)>;

struct OpenInterval {
  int    axis   = 0;           // 1 slew, 2 load
  double low    = 0.0;
  double high   = 0.0;
  double other  = 0.0;         // value on the other axis
  int    figure = 0;
  double error  = 0.0;         // ns, simulated less interpolated
};

struct RefineResult {
  std::vector<double>       slews;
  std::vector<double>       loads;
  int                       rounds_used = 0;
  int                       midpoints   = 0;
  bool                      converged   = false;
  std::vector<OpenInterval> open;          // worst first, when not converged
};

// true when |simulated - interpolated| exceeds the larger of both limits
bool misses(double simulated, double interpolated, const RefineLimits& limits);

// midpoints of axis intervals are simulated and compared with the linear
// value of their two neighbours; a missed interval gets its midpoint as a
// new grid line. The grid points themselves must already be in `points`,
// or are simulated first.
// Only the figures of `present` are judged.
RefineResult refine(std::vector<double> slews, std::vector<double> loads,
                    PointMap& points, const Simulator& simulate,
                    const RefineLimits& limits, const FigureMask& present = all_figures);

}  // namespace peel::charz
