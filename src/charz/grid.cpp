// ----------------------------------------------------------------------------
// grid.cpp : table grids and refinement
// ----------------------------------------------------------------------------
#include "charz/grid.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace peel::charz {

const char* figure_name(int figure) {
  static const char* names[] = {"cell_rise", "cell_fall", "rise_transition",
                                "fall_transition"};
  if (figure < 0 || figure >= FIGURE_COUNT) throw std::out_of_range("figure index");
  return names[figure];
}

std::vector<double> geometric(double first, double last, int count) {
  if (count < 2 || !(first > 0.0) || !(last > first))
    throw std::invalid_argument("geometric grid needs 0 < first < last and two points");
  std::vector<double> values(count);
  double ratio = std::pow(last / first, 1.0 / (count - 1));
  for (int i = 0; i < count; ++i) values[i] = first * std::pow(ratio, i);
  values.front() = first;
  values.back()  = last;
  return values;
}

bool misses(double simulated, double interpolated, const RefineLimits& limits) {
  double bound = std::max(limits.relative * std::fabs(simulated), limits.absolute);
  return std::fabs(simulated - interpolated) > bound;
}

namespace {

// one axis interval to test: its ends and the other-axis values
struct Interval {
  int    axis;
  double low;
  double high;
};

Point make_point(int axis, double along, double other) {
  return axis == 1 ? Point{along, other} : Point{other, along};
}

void simulate_missing(const std::vector<Point>& wanted, PointMap& points,
                      const Simulator& simulate) {
  std::vector<Point> missing;
  for (const auto& point : wanted)
    if (!points.count(point)) missing.push_back(point);
  std::sort(missing.begin(), missing.end());
  missing.erase(std::unique(missing.begin(), missing.end(),
                            [](const Point& a, const Point& b) {
                              return !(a < b) && !(b < a);
                            }),
                missing.end());
  if (missing.empty()) return;
  simulate(missing, points);
  for (const auto& point : missing)
    if (!points.count(point))
      throw std::runtime_error("simulator returned without a requested point");
}

}  // namespace

RefineResult refine(std::vector<double> slews, std::vector<double> loads,
                    PointMap& points, const Simulator& simulate,
                    const RefineLimits& limits, const FigureMask& present) {
  RefineResult result;

  // grid points
  std::vector<Point> grid;
  for (double slew : slews)
    for (double load : loads) grid.push_back({slew, load});
  simulate_missing(grid, points, simulate);

  // every interval is tested in the first round
  std::vector<Interval> pending;
  for (std::size_t i = 0; i + 1 < slews.size(); ++i)
    pending.push_back({1, slews[i], slews[i + 1]});
  for (std::size_t j = 0; j + 1 < loads.size(); ++j)
    pending.push_back({2, loads[j], loads[j + 1]});

  // rounds of insertion, then one closing test of the newest intervals
  for (int round = 1; round <= limits.rounds + 1 && !pending.empty(); ++round) {
    bool closing = round > limits.rounds;
    if (!closing) result.rounds_used = round;

    std::vector<Point> wanted;
    for (const auto& interval : pending) {
      double middle = 0.5 * (interval.low + interval.high);
      const auto& others = interval.axis == 1 ? loads : slews;
      for (double other : others) wanted.push_back(make_point(interval.axis, middle, other));
    }
    simulate_missing(wanted, points, simulate);
    result.midpoints += static_cast<int>(wanted.size());

    std::vector<OpenInterval> open;
    std::vector<Interval> split;
    for (const auto& interval : pending) {
      double middle = 0.5 * (interval.low + interval.high);
      const auto& others = interval.axis == 1 ? loads : slews;
      bool missed = false;
      for (double other : others) {
        const Figures& low  = points.at(make_point(interval.axis, interval.low, other));
        const Figures& high = points.at(make_point(interval.axis, interval.high, other));
        const Figures& mid  = points.at(make_point(interval.axis, middle, other));
        for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
          if (!present[figure]) continue;
          double linear = 0.5 * (low[figure] + high[figure]);
          if (misses(mid[figure], linear, limits)) {
            missed = true;
            open.push_back({interval.axis, interval.low, interval.high, other, figure,
                            mid[figure] - linear});
          }
        }
      }
      if (missed) split.push_back(interval);
    }

    if (split.empty()) {
      pending.clear();
      break;
    }
    if (closing) {
      std::sort(open.begin(), open.end(), [](const OpenInterval& a, const OpenInterval& b) {
        return std::fabs(a.error) > std::fabs(b.error);
      });
      result.open = open;
      result.slews = slews;
      result.loads = loads;
      result.converged = false;
      return result;
    }

    // insert midpoints as grid lines
    pending.clear();
    for (const auto& interval : split) {
      double middle = 0.5 * (interval.low + interval.high);
      auto& axis = interval.axis == 1 ? slews : loads;
      axis.push_back(middle);
      pending.push_back({interval.axis, interval.low, middle});
      pending.push_back({interval.axis, middle, interval.high});
    }
    std::sort(slews.begin(), slews.end());
    std::sort(loads.begin(), loads.end());

    // crossings of new lines on both axes
    grid.clear();
    for (double slew : slews)
      for (double load : loads) grid.push_back({slew, load});
    simulate_missing(grid, points, simulate);
  }

  result.slews = slews;
  result.loads = loads;
  result.converged = true;
  return result;
}

}  // namespace peel::charz
