// ----------------------------------------------------------------------------
// test_charz_grid.cpp : grid spacing and refinement on synthetic tables
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "charz/grid.h"

using namespace peel;
using namespace peel::charz;

namespace {

using Surface = std::function<double(double slew, double load)>;

// every figure follows one surface, each with its own offset
struct Synthetic {
  Surface surface;
  int     points = 0;
  int     calls  = 0;

  Simulator simulator() {
    return [this](const std::vector<Point>& wanted, PointMap& into) {
      ++calls;
      points += static_cast<int>(wanted.size());
      for (const auto& point : wanted) {
        Figures figures;
        for (int figure = 0; figure < FIGURE_COUNT; ++figure)
          figures[figure] = surface(point.slew, point.load) + (figure == 0 ? 0.0 : 0.3 * figure);
        into[point] = figures;
      }
    };
  }
};

// 50 ps - 90 ps/ns slew + 2 ns/pF load crosses zero near 0.56 ns slew; the
// 0.3 ps ripple stands in for the simulator's own noise
double crossing_surface(double slew, double load) {
  return 0.05 - 0.09 * slew + 2.0 * load + 0.0003 * std::sin(12345.678 * slew + 98765.4 * load);
}

std::vector<double> start_slews() { return geometric(0.005, 1.5, 7); }
std::vector<double> start_loads() { return geometric(0.0005, 0.1, 7); }

// largest miss of the bilinear table at every interval midpoint of the final grid
double worst_midpoint_miss(const RefineResult& result, const Surface& surface,
                           const RefineLimits& limits, bool& any_miss) {
  any_miss = false;
  double worst = 0.0;
  auto check = [&](double simulated, double linear) {
    worst = std::max(worst, std::fabs(simulated - linear));
    any_miss = any_miss || misses(simulated, linear, limits);
  };
  for (std::size_t i = 0; i + 1 < result.slews.size(); ++i)
    for (double load : result.loads) {
      double middle = 0.5 * (result.slews[i] + result.slews[i + 1]);
      check(surface(middle, load),
            0.5 * (surface(result.slews[i], load) + surface(result.slews[i + 1], load)));
    }
  for (std::size_t j = 0; j + 1 < result.loads.size(); ++j)
    for (double slew : result.slews) {
      double middle = 0.5 * (result.loads[j] + result.loads[j + 1]);
      check(surface(slew, middle),
            0.5 * (surface(slew, result.loads[j]) + surface(slew, result.loads[j + 1])));
    }
  return worst;
}

}  // namespace

// ----------------------------------------------------------------------------
// Geometric axis
// ----------------------------------------------------------------------------
TEST(CharzGrid, GeometricEndsAndRatio) {
  auto values = geometric(0.005, 1.5, 7);
  ASSERT_EQ(values.size(), 7u);
  EXPECT_EQ(values.front(), 0.005);
  EXPECT_EQ(values.back(), 1.5);
  double ratio = values[1] / values[0];
  for (std::size_t i = 1; i < values.size(); ++i)
    EXPECT_NEAR(values[i] / values[i - 1], ratio, 1e-12);
  EXPECT_NEAR(ratio, std::pow(300.0, 1.0 / 6.0), 1e-12);

  auto pair = geometric(0.0005, 0.08, 2);
  ASSERT_EQ(pair.size(), 2u);
  EXPECT_EQ(pair[0], 0.0005);
  EXPECT_EQ(pair[1], 0.08);
}

TEST(CharzGrid, GeometricBadArgumentsThrow) {
  double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(geometric(0.005, 1.5, 1), std::invalid_argument);
  EXPECT_THROW(geometric(0.005, 1.5, 0), std::invalid_argument);
  EXPECT_THROW(geometric(0.0, 1.5, 7), std::invalid_argument);
  EXPECT_THROW(geometric(-0.005, 1.5, 7), std::invalid_argument);
  EXPECT_THROW(geometric(1.5, 1.5, 7), std::invalid_argument);
  EXPECT_THROW(geometric(1.5, 0.005, 7), std::invalid_argument);
  EXPECT_THROW(geometric(nan, 1.5, 7), std::invalid_argument);
  EXPECT_THROW(geometric(0.005, nan, 7), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Miss test: larger of 2.5% and 1 ps
// ----------------------------------------------------------------------------
TEST(CharzGrid, MissesJustPastRelativeLimit) {
  RefineLimits limits;
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(misses(sign * 1.0, sign * 1.0 + 0.0251, limits));
    EXPECT_TRUE(misses(sign * 1.0, sign * 1.0 - 0.0251, limits));
    EXPECT_FALSE(misses(sign * 1.0, sign * 1.0 + 0.0249, limits));
    EXPECT_FALSE(misses(sign * 1.0, sign * 1.0 - 0.0249, limits));
  }
}

TEST(CharzGrid, MissesJustPastPicosecondFloor) {
  RefineLimits limits;
  // 2.5% of 10 ps is 0.25 ps, so the 1 ps floor rules
  for (double simulated : {0.010, -0.010, 0.0}) {
    EXPECT_TRUE(misses(simulated, simulated + 0.00101, limits)) << simulated;
    EXPECT_TRUE(misses(simulated, simulated - 0.00101, limits)) << simulated;
    EXPECT_FALSE(misses(simulated, simulated + 0.00099, limits)) << simulated;
    EXPECT_FALSE(misses(simulated, simulated - 0.00099, limits)) << simulated;
  }
}

TEST(CharzGrid, MissesUsesSimulatedValueAsBase) {
  RefineLimits limits;
  // 2.5% of 0.1 ns is 2.5 ps; of 0.0974 ns would be 2.435 ps
  EXPECT_FALSE(misses(0.1, 0.0976, limits));
  EXPECT_TRUE(misses(0.0974, 0.1, limits));
}

// ----------------------------------------------------------------------------
// Refinement
// ----------------------------------------------------------------------------
TEST(CharzRefine, BilinearNeedsNoRefinement) {
  Synthetic synthetic;
  synthetic.surface = [](double slew, double load) {
    return 0.02 + 0.3 * slew + 4.0 * load + 5.0 * slew * load;
  };
  PointMap points;
  auto result = refine(start_slews(), start_loads(), points, synthetic.simulator(), {});
  EXPECT_TRUE(result.converged);
  EXPECT_EQ(result.rounds_used, 1);
  EXPECT_EQ(result.slews, start_slews());
  EXPECT_EQ(result.loads, start_loads());
  EXPECT_TRUE(result.open.empty());
  EXPECT_EQ(result.midpoints, 6 * 7 + 6 * 7);
  EXPECT_EQ(synthetic.points, 7 * 7 + 6 * 7 + 6 * 7);
  EXPECT_EQ(static_cast<int>(points.size()), synthetic.points);
}

TEST(CharzRefine, KnownGridPointsAreNotSimulatedAgain) {
  Synthetic synthetic;
  synthetic.surface = [](double slew, double load) { return 0.02 + 0.3 * slew + 4.0 * load; };
  PointMap points;
  synthetic.simulator()({{0.005, 0.0005}}, points);
  synthetic.points = 0;
  refine(start_slews(), start_loads(), points, synthetic.simulator(), {});
  EXPECT_EQ(synthetic.points, 7 * 7 - 1 + 6 * 7 + 6 * 7);
}

TEST(CharzRefine, ZeroCrossingStopsWithFloor) {
  Surface surface = crossing_surface;
  Synthetic synthetic;
  synthetic.surface = surface;
  PointMap points;
  auto result = refine(start_slews(), start_loads(), points, synthetic.simulator(), {});
  EXPECT_TRUE(result.converged);
  EXPECT_LE(result.rounds_used, 4);
  EXPECT_TRUE(result.open.empty());
  bool any_miss = true;
  worst_midpoint_miss(result, surface, {}, any_miss);
  EXPECT_FALSE(any_miss);
}

TEST(CharzRefine, ZeroCrossingWithoutFloorStopsAtRoundLimit) {
  Surface surface = crossing_surface;
  Synthetic synthetic;
  synthetic.surface = surface;
  RefineLimits relative_only;
  relative_only.absolute = 0.0;
  PointMap points;
  auto result =
      refine(start_slews(), start_loads(), points, synthetic.simulator(), relative_only);
  EXPECT_FALSE(result.converged);
  EXPECT_EQ(result.rounds_used, 4);
  ASSERT_FALSE(result.open.empty());
  EXPECT_LT(std::fabs(result.open.front().error), 0.001);
  EXPECT_LE(result.slews.size(), 7u + 6u * 15u);
  EXPECT_LE(result.loads.size(), 7u + 6u * 15u);
}

TEST(CharzRefine, SharpBendRefinesAndConverges) {
  // slope 0.05 below 0.6 ns slew and 2.05 above, through a knee about 0.2 ns wide
  Surface surface = [](double slew, double load) {
    double knee = 0.1 * std::log1p(std::exp((slew - 0.6) / 0.1));
    return 0.03 + 0.05 * slew + 3.0 * load + 2.0 * knee;
  };
  Synthetic synthetic;
  synthetic.surface = surface;
  PointMap points;
  auto result = refine(start_slews(), start_loads(), points, synthetic.simulator(), {});
  EXPECT_TRUE(result.converged);
  EXPECT_GE(result.rounds_used, 2);
  EXPECT_LE(result.rounds_used, 4);
  EXPECT_GT(result.slews.size(), 7u);
  EXPECT_EQ(result.loads, start_loads());
  EXPECT_TRUE(std::is_sorted(result.slews.begin(), result.slews.end()));
  EXPECT_EQ(result.slews.front(), 0.005);
  EXPECT_EQ(result.slews.back(), 1.5);

  // new lines sit at the knee
  auto start = start_slews();
  for (double slew : result.slews) {
    if (std::find(start.begin(), start.end(), slew) == start.end()) {
      EXPECT_GT(slew, start[4]) << slew;
    }
  }
  bool any_miss = true;
  worst_midpoint_miss(result, surface, {}, any_miss);
  EXPECT_FALSE(any_miss);
  for (double slew : result.slews)
    for (double load : result.loads) EXPECT_TRUE(points.count({slew, load}));
}

TEST(CharzRefine, StepFailsAfterFourRoundsWithWorstInterval) {
  // a step at 0.3 ns slew, taller at larger loads
  Surface surface = [](double slew, double load) {
    return 0.1 + 0.2 * load + (slew > 0.3 ? 0.05 + 2.0 * load : 0.0);
  };
  Synthetic synthetic;
  synthetic.surface = surface;
  auto slews = start_slews();
  auto loads = start_loads();
  PointMap points;
  auto result = refine(slews, loads, points, synthetic.simulator(), {});
  EXPECT_FALSE(result.converged);
  EXPECT_EQ(result.rounds_used, 4);
  ASSERT_FALSE(result.open.empty());

  // worst first
  for (std::size_t k = 1; k < result.open.size(); ++k)
    EXPECT_GE(std::fabs(result.open[k - 1].error), std::fabs(result.open[k].error));
  const auto& worst = result.open.front();
  EXPECT_EQ(worst.axis, 1);
  EXPECT_LT(worst.low, 0.3);
  EXPECT_GT(worst.high, 0.3);
  EXPECT_NEAR(worst.high - worst.low, (slews[5] - slews[4]) / 16.0, 1e-12);
  EXPECT_EQ(worst.other, loads.back());
  EXPECT_GT(std::fabs(worst.error), 0.025);

  // four rounds insert four lines, each in the interval holding the step
  EXPECT_EQ(result.slews.size(), 7u + 4u);
  EXPECT_EQ(result.loads, loads);
}

TEST(CharzRefine, SimulatorThatSkipsAPointThrows) {
  Simulator lazy = [](const std::vector<Point>& wanted, PointMap& into) {
    for (std::size_t k = 1; k < wanted.size(); ++k) into[wanted[k]] = Figures{};
  };
  PointMap points;
  EXPECT_THROW(refine(start_slews(), start_loads(), points, lazy, {}), std::runtime_error);
}

TEST(CharzGrid, FigureNames) {
  EXPECT_STREQ(figure_name(CELL_RISE), "cell_rise");
  EXPECT_STREQ(figure_name(FALL_TRANSITION), "fall_transition");
  EXPECT_THROW(figure_name(FIGURE_COUNT), std::out_of_range);
  EXPECT_THROW(figure_name(-1), std::out_of_range);
}
