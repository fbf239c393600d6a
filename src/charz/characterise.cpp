// ----------------------------------------------------------------------------
// characterise.cpp : one arc from first sweep to refined tables
// ----------------------------------------------------------------------------
#include "charz/characterise.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "base/limits.h"
#include "liberty/interpolate.h"
#include "spice/ngspice.h"

namespace peel::charz {

namespace fs = std::filesystem;
using nlohmann::json;

// ----------------------------------------------------------------------------
// First sweep
// ----------------------------------------------------------------------------
SlewModel fit_sweep(const std::vector<Figures>& figures, const GridPlan& plan,
                    const std::string& name, double& last_load, const FigureMask& present) {
  double span = plan.sweep_loads[1] - plan.sweep_loads[0];
  SlewModel model;
  model.known = true;
  last_load = 0.0;
  bool first = true;
  for (int figure : {RISE_TRANSITION, FALL_TRANSITION}) {
    if (!present[figure]) continue;
    double slope = (figures[1][figure] - figures[0][figure]) / span;
    double intercept = figures[0][figure] - slope * plan.sweep_loads[0];
    if (!(slope > 0.0))
      throw std::runtime_error(fmt::format("{}: output slew does not grow with load", name));
    double load = (plan.target_slew - intercept) / slope;
    // the weaker edge sets the last load
    last_load = first ? load : std::min(last_load, load);
    first = false;
    model.slope = std::max(model.slope, slope);
    model.intercept = std::max(model.intercept, intercept);
  }
  if (first) throw std::runtime_error(fmt::format("{}: no transition to sweep", name));
  for (int figure : {CELL_RISE, CELL_FALL}) {
    if (!present[figure]) continue;
    double slope = (figures[1][figure] - figures[0][figure]) / span;
    model.delay_slope = std::max(model.delay_slope, slope);
    model.delay_intercept =
        std::max(model.delay_intercept, figures[0][figure] - slope * plan.sweep_loads[0]);
  }
  if (!(last_load > plan.first_load * 4.0))
    throw std::runtime_error(fmt::format("{}: last load {} pF is too small", name, last_load));
  return model;
}

SlewModel first_sweep(const ArcContext& context, const GridPlan& plan, double& last_load,
                      int& simulated) {
  std::vector<Point> points = {{plan.first_slew, plan.sweep_loads[0]},
                               {plan.first_slew, plan.sweep_loads[1]}};
  ArcContext sweep = context;
  sweep.slew_model = SlewModel{};
  std::vector<Figures> figures;
  try {
    figures = simulate_arc(sweep, points, context.arc.name + "/sweep");
  } catch (const spice::SimError& error) {
    // A weak drive at low supply (nor2_1 at 1.28 V into 80 fF) has not
    // crossed by the end of the usual window; the sweep then runs once more
    // with four times the settle, and cells that settle keep their points.
    if (std::string(error.what()).find("out of interval") == std::string::npos) throw;
    sweep.slew_model.unknown_settle *= 4.0;
    simulated += static_cast<int>(points.size());
    figures = simulate_arc(sweep, points, context.arc.name + "/sweep_long");
  }
  simulated += static_cast<int>(points.size());
  return fit_sweep(figures, plan, context.cell.cell + " " + context.arc.name, last_load,
                   arc_figures(context.arc));
}

GridPlan shifted_plan(const GridPlan& plan, double output_cap) {
  if (!std::isfinite(output_cap) || output_cap < 0.0)
    throw std::invalid_argument("output capacitance out of range");
  GridPlan shifted = plan;
  shifted.first_load += output_cap;
  shifted.sweep_loads[0] += output_cap;
  shifted.sweep_loads[1] += output_cap;
  return shifted;
}

GridPlan screen_plan() {
  GridPlan plan;
  plan.slew_points = 3;
  plan.load_points = 3;
  plan.screen      = true;
  return plan;
}

// ----------------------------------------------------------------------------
// Unseen points
// ----------------------------------------------------------------------------
std::vector<Point> unseen_points(const std::vector<double>& slews,
                                 const std::vector<double>& loads) {
  if (slews.size() < 3 || loads.size() < 3)
    throw std::invalid_argument("unseen points need three grid lines per axis");
  auto centre = [](const std::vector<double>& axis, std::size_t i) {
    return 0.5 * (axis[i] + axis[i + 1]);
  };
  std::size_t inner_slew = (slews.size() - 1) / 2;
  std::size_t inner_load = (loads.size() - 1) / 2;
  std::size_t last_slew  = slews.size() - 2;
  std::size_t last_load  = loads.size() - 2;
  return {{centre(slews, inner_slew), centre(loads, inner_load)},
          {centre(slews, last_slew), centre(loads, inner_load)},
          {centre(slews, inner_slew), centre(loads, last_load)}};
}

double table_value(const ArcResult& result, int figure, const Point& point) {
  return liberty::interpolate(result.tables[figure], point.slew, point.load);
}

UnseenLimits unseen_limits_from(const fs::path& limits_file) {
  UnseenLimits limits;
  limits.relative = read_limit(limits_file.string(), "arc_error_pct") / 100.0;
  limits.absolute = read_limit(limits_file.string(), "arc_error_ps") / 1000.0;
  return limits;
}

RefineLimits refine_limits_from(const UnseenLimits& limits) {
  RefineLimits refine;
  refine.relative = 0.5 * limits.relative;
  refine.absolute = 0.5 * limits.absolute;
  return refine;
}

bool unseen_pass(double simulated, double table, const UnseenLimits& limits, double& error) {
  double difference = std::fabs(table - simulated);
  double relative_bound = limits.relative * std::fabs(simulated);
  if (limits.absolute >= relative_bound) {
    error = difference;
    return difference <= limits.absolute;
  }
  error = difference / std::fabs(simulated);
  return difference <= relative_bound;
}

// ----------------------------------------------------------------------------
// One arc
// ----------------------------------------------------------------------------
ArcResult characterise_arc(const ArcContext& context, const GridPlan& given_plan,
                           const RefineLimits& refine_limits, const UnseenLimits& unseen_limits,
                           const std::vector<double>& fixed_loads) {
  ArcResult result;
  result.cell   = context.cell.cell;
  result.arc    = context.arc.name;
  result.corner = context.corner.name;
  result.status = "sim_failed";

  try {
    result.present = arc_figures(context.arc);
    const GridPlan plan = shifted_plan(given_plan, context.output_cap);
    const bool disable = context.arc.timing_type == "three_state_disable";
    if (disable == fixed_loads.empty())
      throw std::runtime_error(disable ? "a disable arc needs the load axis of its enable arc"
                                       : "only a disable arc takes a fixed load axis");

    // sweep and starting grid
    ArcContext arc_context = context;
    auto slews = geometric(plan.first_slew, plan.last_slew, plan.slew_points);
    std::vector<double> loads;
    if (disable) {
      loads = fixed_loads;
      result.last_load = loads.back();
    } else {
      arc_context.slew_model = first_sweep(context, plan, result.last_load, result.points);
      result.slew_model = arc_context.slew_model;
      result.stages++;
      loads = geometric(plan.first_load, result.last_load, plan.load_points);
    }

    // refinement, or the grid alone for a screen
    PointMap points;
    int stage = 0;
    Simulator simulate = [&](const std::vector<Point>& wanted, PointMap& into) {
      auto figures =
          simulate_arc(arc_context, wanted, fmt::format("{}/stage{}", context.arc.name, stage++));
      result.stages++;
      result.points += static_cast<int>(wanted.size());
      for (std::size_t k = 0; k < wanted.size(); ++k) into[wanted[k]] = figures[k];
    };
    if (plan.screen) {
      std::vector<Point> grid;
      for (double slew : slews)
        for (double load : loads) grid.push_back({slew, load});
      simulate(grid, points);
      result.refine.slews = slews;
      result.refine.loads = loads;
      result.refine.converged = true;
    } else {
      result.refine = refine(slews, loads, points, simulate, refine_limits, result.present);
    }
    result.slews = result.refine.slews;
    result.loads = result.refine.loads;

    for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
      if (!result.present[figure]) continue;
      auto& table = result.tables[figure];
      table.index_1 = result.slews;
      table.index_2 = result.loads;
      table.values.assign(result.slews.size(), std::vector<double>(result.loads.size()));
      for (std::size_t i = 0; i < result.slews.size(); ++i)
        for (std::size_t j = 0; j < result.loads.size(); ++j)
          table.values[i][j] = points.at({result.slews[i], result.loads[j]})[figure];
    }

    if (!result.refine.converged) {
      const auto& worst = result.refine.open.front();
      result.status = "refine_failed";
      result.error = fmt::format(
          "interval {} {}..{} at {} still misses by {:.2f} ps on {} after {} rounds",
          worst.axis == 1 ? "slew" : "load", worst.low, worst.high, worst.other,
          worst.error * 1e3, figure_name(worst.figure), result.refine.rounds_used);
      return result;
    }

    if (plan.screen) {
      result.status = "ok";
      return result;
    }

    // unseen points, simulated directly
    auto unseen = unseen_points(result.slews, result.loads);
    auto figures = simulate_arc(arc_context, unseen, context.arc.name + "/unseen");
    result.stages++;
    result.points += static_cast<int>(unseen.size());
    bool all_pass = true;
    for (std::size_t k = 0; k < unseen.size(); ++k) {
      UnseenPoint check;
      check.point = unseen[k];
      check.simulated = figures[k];
      check.pass = true;
      for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
        check.table[figure] = std::nan("");
        if (!result.present[figure]) continue;
        check.table[figure] = table_value(result, figure, unseen[k]);
        double error = 0.0;
        bool pass = unseen_pass(check.simulated[figure], check.table[figure], unseen_limits, error);
        check.worst_error = std::max(check.worst_error, error);
        check.pass = check.pass && pass;
      }
      all_pass = all_pass && check.pass;
      result.unseen.push_back(check);
    }
    result.status = all_pass ? "ok" : "unseen_failed";
    if (!all_pass) result.error = "an unseen point misses the table by more than 5% or 2 ps";
  } catch (const std::exception& error) {
    result.status = "sim_failed";
    result.error = error.what();
  }
  return result;
}

// ----------------------------------------------------------------------------
// Cache
// ----------------------------------------------------------------------------
json table_json(const liberty::Table& table) {
  return json{{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

liberty::Table table_from(const json& node, const std::string& where) {
  liberty::Table table;
  try {
    table.index_1 = node.at("index_1").get<std::vector<double>>();
    table.index_2 = node.at("index_2").get<std::vector<double>>();
    table.values  = node.at("values").get<std::vector<std::vector<double>>>();
  } catch (const json::exception&) {
    throw std::runtime_error(where + ": malformed table");
  }
  if (table.values.size() != table.index_1.size())
    throw std::runtime_error(where + ": table rows do not fit index_1");
  for (const auto& row : table.values)
    if (row.size() != table.index_2.size())
      throw std::runtime_error(where + ": table columns do not fit index_2");
  return table;
}

namespace {

json figures_json(const Figures& figures, const FigureMask& present) {
  json node;
  for (int figure = 0; figure < FIGURE_COUNT; ++figure)
    if (present[figure]) node[figure_name(figure)] = figures[figure];
  return node;
}

}  // namespace

json to_json(const ArcResult& result) {
  json node;
  node["cell"]       = result.cell;
  node["arc"]        = result.arc;
  node["corner"]     = result.corner;
  node["status"]     = result.status;
  node["error"]      = result.error;
  node["stages"]     = result.stages;
  node["points"]     = result.points;
  node["last_load"]  = result.last_load;
  node["slew_model"] = {{"intercept", result.slew_model.intercept},
                        {"slope", result.slew_model.slope},
                        {"delay_intercept", result.slew_model.delay_intercept},
                        {"delay_slope", result.slew_model.delay_slope}};
  node["refine"] = {{"rounds", result.refine.rounds_used},
                    {"midpoints", result.refine.midpoints},
                    {"converged", result.refine.converged}};
  json open = json::array();
  for (const auto& interval : result.refine.open)
    open.push_back({{"axis", interval.axis == 1 ? "slew" : "load"},
                    {"low", interval.low},
                    {"high", interval.high},
                    {"other", interval.other},
                    {"figure", figure_name(interval.figure)},
                    {"error_ns", interval.error}});
  node["refine"]["open"] = open;
  json figures = json::array();
  for (int figure = 0; figure < FIGURE_COUNT; ++figure)
    if (result.present[figure]) figures.push_back(figure_name(figure));
  node["figures"] = figures;
  if (!result.slews.empty())
    for (int figure = 0; figure < FIGURE_COUNT; ++figure)
      if (result.present[figure])
        node["tables"][figure_name(figure)] = table_json(result.tables[figure]);
  json unseen = json::array();
  for (const auto& check : result.unseen)
    unseen.push_back({{"slew", check.point.slew},
                      {"load", check.point.load},
                      {"simulated", figures_json(check.simulated, result.present)},
                      {"table", figures_json(check.table, result.present)},
                      {"worst_error", check.worst_error},
                      {"pass", check.pass}});
  node["unseen"] = unseen;
  return node;
}

ArcResult arc_result_from_json(const json& node, const std::string& where) {
  ArcResult result;
  try {
    result.cell   = node.at("cell").get<std::string>();
    result.arc    = node.at("arc").get<std::string>();
    result.corner = node.at("corner").get<std::string>();
    result.status = node.at("status").get<std::string>();
    result.error  = node.at("error").get<std::string>();
    result.last_load = node.at("last_load").get<double>();
    // results written before one-edge arcs carry all four figures
    if (node.contains("figures")) {
      result.present = {false, false, false, false};
      for (const auto& name : node.at("figures")) {
        int figure = 0;
        while (figure < FIGURE_COUNT && name.get<std::string>() != figure_name(figure)) ++figure;
        if (figure == FIGURE_COUNT)
          throw std::runtime_error(where + ": unknown figure " + name.get<std::string>());
        result.present[figure] = true;
      }
    }
    int first_present = -1;
    for (int figure = FIGURE_COUNT - 1; figure >= 0; --figure)
      if (result.present[figure]) first_present = figure;
    if (first_present < 0) throw std::runtime_error(where + ": arc result without a figure");
    if (result.status == "ok") {
      for (int figure = 0; figure < FIGURE_COUNT; ++figure)
        if (result.present[figure])
          result.tables[figure] =
              table_from(node.at("tables").at(figure_name(figure)), where);
      result.slews = result.tables[first_present].index_1;
      result.loads = result.tables[first_present].index_2;
    }
    for (const auto& check : node.at("unseen")) {
      UnseenPoint point;
      point.point = {check.at("slew").get<double>(), check.at("load").get<double>()};
      point.worst_error = check.at("worst_error").get<double>();
      point.pass = check.at("pass").get<bool>();
      for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
        point.simulated[figure] = point.table[figure] = std::nan("");
        if (!result.present[figure]) continue;
        point.simulated[figure] = check.at("simulated").at(figure_name(figure)).get<double>();
        point.table[figure] = check.at("table").at(figure_name(figure)).get<double>();
      }
      result.unseen.push_back(point);
    }
  } catch (const json::exception& error) {
    throw std::runtime_error(fmt::format("{}: malformed arc result ({})", where, error.what()));
  }
  return result;
}

}  // namespace peel::charz
