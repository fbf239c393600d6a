// ----------------------------------------------------------------------------
// energy.cpp : internal energy of arcs and input pins
// ----------------------------------------------------------------------------
#include "charz/energy.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "liberty/interpolate.h"
#include "spice/cell_deck.h"
#include "spice/ngspice.h"

namespace peel::charz {

using nlohmann::json;

// ----------------------------------------------------------------------------
// Definition
// ----------------------------------------------------------------------------
double internal_energy(double vdd, double charge, double settled_current, double window_ns,
                       double rising_load_pf, double switched_load_pf) {
  if (!std::isfinite(charge) || !std::isfinite(settled_current) || !(window_ns > 0.0) ||
      !(rising_load_pf >= 0.0) || !(switched_load_pf >= 0.0) || !(vdd > 0.0))
    throw spice::SimError(fmt::format("energy from charge {} C, current {} A over {} ns and a "
                                      "rising load of {} pF",
                                      charge, settled_current, window_ns, rising_load_pf));
  // A window that ends while an output still moves would take switching
  // current for leakage. The supply's net charge can come near zero on a
  // falling output (nor2_1 B at ss_100C_1v60: 0.03 aC), so the larger of it
  // and the charge the output moves sets the scale.
  const double leakage_charge = settled_current * window_ns * 1e-9;
  const double scale = std::max(std::fabs(charge), switched_load_pf * 1e-12 * vdd);
  if (std::fabs(leakage_charge) > 0.25 * scale)
    throw spice::SimError(fmt::format("the supply current at the window's end ({} A) is not "
                                      "settled against a charge of {} C over {} ns",
                                      settled_current, charge, window_ns));
  double supplied = vdd * (charge - leakage_charge) * 1e12;
  return supplied - rising_load_pf * vdd * vdd;
}

int switching_outputs(const logic::Cell& cell, const logic::Arc& arc, bool related_rise) {
  int count = 0;
  for (const auto& other : cell.arcs) {
    if (other.related_pin != arc.related_pin || other.side != arc.side) continue;
    if (other.timing_type == "three_state_disable") continue;
    const std::string& edge = related_rise ? other.output_on_rise : other.output_on_fall;
    if (!edge.empty()) ++count;
  }
  return count;
}

bool split_closes(const std::vector<double>& groups, double measured, double bound,
                  double& error) {
  if (groups.empty() || !std::isfinite(measured) || measured == 0.0)
    throw std::invalid_argument("energy split check without groups or a measured energy");
  double sum = 0.0;
  for (double group : groups) {
    if (!std::isfinite(group)) throw std::invalid_argument("energy split check: group not finite");
    sum += group;
  }
  error = std::fabs(sum - measured) / std::fabs(measured);
  return error <= bound;
}

double energy_scale(const std::array<double, 2>& simulated, const std::array<bool, 2>& present,
                    int edge) {
  double own = std::fabs(simulated[edge]);
  if (!present[0] || !present[1]) return own;
  return std::max(own, 0.5 * (std::fabs(simulated[0]) + std::fabs(simulated[1])));
}

bool energy_pass(double simulated, double table, double scale, double bound, double& error) {
  if (!std::isfinite(simulated) || !std::isfinite(table) || !(scale > 0.0)) {
    error = std::nan("");
    return false;
  }
  error = std::fabs(table - simulated) / scale;
  return error <= bound;
}

// ----------------------------------------------------------------------------
// Arc energy
// ----------------------------------------------------------------------------
namespace {

struct EdgeSetup {
  std::array<bool, 2>        present{};
  std::array<std::string, 2> output_edge;
  std::array<int, 2>         groups{1, 1};
};

EdgeSetup edges_of(const ArcContext& context) {
  const auto& arc = context.arc;
  EdgeSetup setup;
  if (arc.timing_type == "three_state_disable")
    throw std::runtime_error(arc.name + ": a disable edge is an input pin's energy");
  for (int edge = 0; edge < 2; ++edge) {
    const std::string& output = edge == 0 ? arc.output_on_rise : arc.output_on_fall;
    if (output.empty()) continue;
    if (output != "rise" && output != "fall")
      throw std::runtime_error(fmt::format("{}: output edge '{}'", arc.name, output));
    setup.present[edge] = true;
    setup.output_edge[edge] = output;
    setup.groups[edge] = switching_outputs(context.cell, arc, edge == 0);
    if (setup.groups[edge] < 1)
      throw std::runtime_error(arc.name + ": no output switches on an edge it times");
  }
  if (!setup.present[0] && !setup.present[1]) throw std::runtime_error(arc.name + ": no edge");
  return setup;
}

// external load that each output rising on the edge charges
double rising_load(const ArcContext& context, const Point& point, const std::string& output_edge,
                   int edge) {
  // the external load: a three-state output's own C_Z is the cell's, as the
  // specification's energy takes off the load's C·V² alone
  double load = output_edge == "rise" ? external_load(context, point.load) : 0.0;
  for (const auto& [name, other_load] : context.other_loads) {
    for (const auto& other : context.cell.arcs) {
      if (other.pin != name || other.related_pin != context.arc.related_pin ||
          other.side != context.arc.side || other.timing_type == "three_state_disable")
        continue;
      const std::string& edge_there = edge == 0 ? other.output_on_rise : other.output_on_fall;
      if (edge_there == "rise") load += other_load;
    }
  }
  return load;
}

liberty::Table empty_table(const std::vector<double>& slews, const std::vector<double>& loads) {
  liberty::Table table;
  table.index_1 = slews;
  table.index_2 = loads;
  table.values.assign(slews.size(), std::vector<double>(loads.size(), 0.0));
  return table;
}

}  // namespace

std::vector<std::array<double, 2>> simulate_energy(const ArcContext& context,
                                                   const std::vector<Point>& points,
                                                   const std::string& batch) {
  if (!context.runner) throw std::logic_error("energy simulation without a point runner");
  const EdgeSetup setup = edges_of(context);
  const bool enable = context.arc.timing_type == "three_state_enable";
  std::vector<spice::PointText> texts;
  for (const auto& point : points) texts.push_back(energy_point(context, point));
  auto results = context.runner->run(texts, batch);

  std::vector<std::array<double, 2>> energies(points.size());
  const double vdd = context.corner.vdd;
  for (std::size_t k = 0; k < points.size(); ++k) {
    const auto& values = results[k].values;
    Window window = window_for(points[k], context.slew_model, context.thresholds);
    for (int edge = 0; edge < 2; ++edge) {
      energies[k][edge] = std::nan("");
      if (!setup.present[edge]) continue;
      // each edge is its own transient from t1 to the stop; a one-edge arc
      // measures its edge in the first
      const bool first = enable || edge == 0;
      const double span = window.stop - window.t1;
      energies[k][edge] = internal_energy(
          vdd, values.at(first ? "charge_1" : "charge_2"),
          values.at(first ? "current_1" : "current_2"), span,
          rising_load(context, points[k], setup.output_edge[edge], edge), points[k].load);
    }
  }
  return energies;
}

std::vector<std::vector<double>> split_rows(const std::vector<std::vector<double>>& cell_energy,
                                            int groups) {
  if (groups < 1) throw std::invalid_argument("energy split among no group");
  std::vector<std::vector<double>> shares = cell_energy;
  const double shared = 1.0 - 1.0 / groups;
  for (auto& row : shares) {
    if (row.empty()) throw std::invalid_argument("energy split of an empty row");
    const double first = row.front();
    for (double& value : row) value -= shared * first;
  }
  return shares;
}

double energy_value(const ArcEnergy& energy, int edge, const Point& point) {
  return liberty::interpolate(energy.tables[edge], point.slew, point.load);
}

SplitCheck check_split(const std::vector<ArcContext>& contexts,
                       const std::vector<ArcEnergy>& energies, int edge, double bound) {
  if (contexts.size() < 2 || contexts.size() != energies.size())
    throw std::invalid_argument("a split check needs two or more arcs and their energies");
  SplitCheck check;
  check.related_pin = contexts[0].arc.related_pin;
  check.when = contexts[0].arc.when;
  check.edge = edge;

  // each output at a load of its own, away from the first index where the
  // shared part was measured
  ArcContext direct = contexts[0];
  direct.other_loads.clear();
  Point point;
  for (std::size_t k = 0; k < contexts.size(); ++k) {
    const auto& energy = energies[k];
    if (!energy.present[edge] || energy.slews.empty() || energy.loads.size() < 3)
      throw std::runtime_error(contexts[k].arc.name + ": no energy table for the split check");
    if (energy.groups[edge] != static_cast<int>(contexts.size()))
      throw std::runtime_error(fmt::format("{}: {} groups, {} arcs in the split check",
                                           contexts[k].arc.name, energy.groups[edge],
                                           contexts.size()));
    Point own{energy.slews.at(energy.slews.size() / 2),
              energy.loads.at(std::min(energy.loads.size() - 1, 2 + k))};
    check.arcs.push_back(contexts[k].arc.name);
    check.groups.push_back(energy_value(energy, edge, own));
    if (k == 0) point = own;
    else direct.other_loads[contexts[k].arc.pin] = own.load;
  }

  // the longest window of the arcs, so that every output settles in it
  for (const auto& context : contexts)
    if (window_for(point, context.slew_model, context.thresholds).stop >
        window_for(point, direct.slew_model, direct.thresholds).stop)
      direct.slew_model = context.slew_model;

  auto measured = simulate_energy(direct, {point}, contexts[0].arc.name + "/energy_split");
  check.measured = measured[0][edge];
  check.pass = split_closes(check.groups, check.measured, bound, check.error);
  return check;
}

json to_json(const SplitCheck& check) {
  return json{{"related_pin", check.related_pin}, {"when", check.when},
              {"edge", check.edge == 0 ? "rise" : "fall"}, {"arcs", check.arcs},
              {"groups", check.groups}, {"measured", check.measured},
              {"error", check.error}, {"pass", check.pass}};
}

ArcEnergy characterise_energy(const ArcContext& context, const ArcResult& timing,
                              const GridPlan& given_plan, const EnergyLimits& limits) {
  ArcEnergy result;
  result.cell   = context.cell.cell;
  result.arc    = context.arc.name;
  result.corner = context.corner.name;
  result.status = "sim_failed";
  try {
    if (timing.status != "ok") throw std::runtime_error("the arc's timing is not ok");
    const EdgeSetup setup = edges_of(context);
    result.present     = setup.present;
    result.output_edge = setup.output_edge;
    result.groups      = setup.groups;

    // the timing tables' axes, refinement included, since energy bends where
    // the delays do (einvn_8 A->Z over its last slew interval); the first
    // load is the plan's, where the split keeps the shared part
    const GridPlan plan = shifted_plan(given_plan, context.output_cap);
    result.slews = timing.slews;
    result.loads = timing.loads;
    if (result.slews.size() < 3 || result.loads.size() < 3 ||
        std::fabs(result.loads.front() - plan.first_load) > 1e-12)
      throw std::runtime_error("the timing tables' axes do not start at the plan's first load");
    ArcContext energy_context = context;
    energy_context.slew_model = timing.slew_model;

    // other outputs that switch with this one sit at the first index, so the
    // first column holds the part they share
    for (const auto& other : context.cell.arcs)
      if (other.related_pin == context.arc.related_pin && other.side == context.arc.side &&
          other.pin != context.arc.pin && other.timing_type != "three_state_disable")
        energy_context.other_loads[other.pin] = given_plan.first_load;

    std::vector<Point> grid;
    for (double slew : result.slews)
      for (double load : result.loads) grid.push_back({slew, load});
    auto measured = simulate_energy(energy_context, grid, context.arc.name + "/energy");
    result.points += static_cast<int>(grid.size());
    for (int edge = 0; edge < 2; ++edge) {
      if (!result.present[edge]) continue;
      result.cell_energy[edge] = empty_table(result.slews, result.loads);
      for (std::size_t i = 0; i < result.slews.size(); ++i)
        for (std::size_t j = 0; j < result.loads.size(); ++j)
          result.cell_energy[edge].values[i][j] = measured[i * result.loads.size() + j][edge];
      result.tables[edge] = result.cell_energy[edge];
      result.tables[edge].values = split_rows(result.cell_energy[edge].values, result.groups[edge]);
    }

    // unseen points of the cell energy, simulated directly
    auto unseen = unseen_points(result.slews, result.loads);
    auto simulated = simulate_energy(energy_context, unseen, context.arc.name + "/energy_unseen");
    result.points += static_cast<int>(unseen.size());
    bool all_pass = true;
    for (std::size_t k = 0; k < unseen.size(); ++k) {
      EnergyUnseen check;
      check.point = unseen[k];
      check.pass = true;
      for (int edge = 0; edge < 2; ++edge) {
        check.simulated[edge] = simulated[k][edge];
        check.table[edge] = result.present[edge]
            ? liberty::interpolate(result.cell_energy[edge], unseen[k].slew, unseen[k].load)
            : std::nan("");
      }
      for (int edge = 0; edge < 2; ++edge) {
        if (!result.present[edge]) continue;
        double error = 0.0;
        bool pass = energy_pass(check.simulated[edge], check.table[edge],
                                energy_scale(check.simulated, result.present, edge),
                                limits.relative, error);
        check.worst_error = std::max(check.worst_error, std::isfinite(error) ? error : 1e9);
        check.pass = check.pass && pass;
      }
      all_pass = all_pass && check.pass;
      result.unseen.push_back(check);
    }
    result.status = all_pass ? "ok" : "bound_failed";
    if (!all_pass)
      result.error = fmt::format("an unseen point misses the energy table by more than {:.0f}%",
                                 limits.relative * 100.0);
  } catch (const std::exception& error) {
    result.status = "sim_failed";
    result.error = error.what();
  }
  return result;
}

// ----------------------------------------------------------------------------
// Input pins
// ----------------------------------------------------------------------------
bool edge_switches(const logic::Cell& cell, const std::string& pin,
                   const std::map<std::string, int>& state, bool rise) {
  for (const auto& arc : cell.arcs) {
    if (arc.related_pin != pin || arc.side != state) continue;
    if (arc.timing_type == "three_state_disable") continue;
    if (!(rise ? arc.output_on_rise : arc.output_on_fall).empty()) return true;
  }
  return false;
}

PinEnergy measure_pin_energy(const PinJob& job, const PinCap& cap,
                             const std::string& energy_template) {
  const auto& cell = job.cell;
  if (!job.runner) throw std::logic_error("pin energy without a point runner");
  PinEnergy energy;
  energy.pin = job.pin;

  std::vector<StateEnergy> wanted;
  for (const auto& state : cap.states) {
    StateEnergy entry;
    entry.state = state.state;
    bool rise_free = !edge_switches(cell, job.pin, state.state, true);
    bool fall_free = !edge_switches(cell, job.pin, state.state, false);
    if (!rise_free && !fall_free) continue;
    entry.rise = rise_free ? 0.0 : std::nan("");
    entry.fall = fall_free ? 0.0 : std::nan("");
    wanted.push_back(entry);
  }
  if (wanted.empty()) return energy;

  // the pin capacitance's stimulus
  const PinWindow window = pin_window(job);
  const double t1 = window.t1, t2 = window.t2, stop = window.stop, step = window.step;
  std::map<std::string, double> loads;
  for (const auto& output : cell.outputs) loads[output.name] = job.setup.load;

  std::vector<spice::PointText> points;
  for (std::size_t k = 0; k < wanted.size(); ++k) {
    std::map<std::string, std::string> fields = {
        {"PIN", job.pin},
        {"LEVELS_1", spice::input_alters(cell, wanted[k].state, job.pin, false)},
        {"LEVELS_2", spice::input_alters(cell, wanted[k].state, job.pin, true)},
        {"LOADS", spice::load_alters(cell, loads)},
        {"SUPPLY_CURRENTS", spice::supply_currents(cell)}};
    std::map<std::string, double> numbers = {
        {"SLEW", job.setup.slew}, {"T1", t1}, {"T2", t2}, {"STEP", step}, {"STOP", stop}};
    points.push_back(spice::fill_point(
        fmt::format("{} pin {} energy state {}", cell.cell, job.pin, k), energy_template, fields,
        numbers, {"charge_1", "charge_2", "current_1", "current_2"}));
  }
  auto results = job.runner->run(points, "pin_energy_" + job.pin);

  // no output moves, so no load energy is taken off
  const double vdd = job.corner.vdd;
  for (std::size_t k = 0; k < wanted.size(); ++k) {
    const auto& values = results[k].values;
    auto& entry = wanted[k];
    if (!std::isnan(entry.rise))
      entry.rise = internal_energy(vdd, values.at("charge_1"), values.at("current_1"), stop - t1, 0.0);
    if (!std::isnan(entry.fall))
      entry.fall = internal_energy(vdd, values.at("charge_2"), values.at("current_2"), stop - t1, 0.0);
    energy.states.push_back(entry);
  }
  return energy;
}

// ----------------------------------------------------------------------------
// Liberty groups
// ----------------------------------------------------------------------------
liberty::InternalPower arc_power(const logic::Arc& arc, const ArcEnergy& energy) {
  if (energy.status != "ok" && energy.status != "bound_failed")
    throw std::runtime_error(fmt::format("{}: no energy tables ({})", arc.name, energy.error));
  liberty::InternalPower power;
  power.related_pin = arc.related_pin;
  power.when = arc.when;
  for (int edge = 0; edge < 2; ++edge) {
    if (!energy.present[edge]) continue;
    auto& slot = energy.output_edge[edge] == "rise" ? power.rise_power : power.fall_power;
    if (slot) throw std::runtime_error(arc.name + ": both edges fill one energy table");
    slot = energy.tables[edge];
  }
  return power;
}

std::vector<liberty::InternalPower> pin_power(const PinEnergy& energy) {
  std::vector<liberty::InternalPower> groups;
  for (const auto& state : energy.states) {
    liberty::InternalPower power;
    power.when = logic::when_text(state.state);
    liberty::Table scalar;
    if (!std::isnan(state.rise)) {
      scalar.values = {{state.rise}};
      power.rise_power = scalar;
    }
    if (!std::isnan(state.fall)) {
      scalar.values = {{state.fall}};
      power.fall_power = scalar;
    }
    groups.push_back(power);
  }
  return groups;
}

// ----------------------------------------------------------------------------
// Cache
// ----------------------------------------------------------------------------
namespace {

// NaN marks an edge a pin group lacks; JSON has no NaN, so it is null
json number_or_null(double value) { return std::isnan(value) ? json(nullptr) : json(value); }
double number_from(const json& node) {
  return node.is_null() ? std::nan("") : node.get<double>();
}

}  // namespace

json to_json(const ArcEnergy& energy) {
  json edges = json::array();
  for (int edge = 0; edge < 2; ++edge) {
    if (!energy.present[edge]) {
      edges.push_back(nullptr);
      continue;
    }
    edges.push_back({{"output_edge", energy.output_edge[edge]},
                     {"groups", energy.groups[edge]},
                     {"cell_energy", table_json(energy.cell_energy[edge])},
                     {"table", table_json(energy.tables[edge])}});
  }
  json unseen = json::array();
  for (const auto& check : energy.unseen)
    unseen.push_back({{"slew", check.point.slew},
                      {"load", check.point.load},
                      {"simulated", {number_or_null(check.simulated[0]),
                                     number_or_null(check.simulated[1])}},
                      {"table", {number_or_null(check.table[0]), number_or_null(check.table[1])}},
                      {"worst_error", number_or_null(check.worst_error)},
                      {"pass", check.pass}});
  return json{{"cell", energy.cell},   {"arc", energy.arc},       {"corner", energy.corner},
              {"status", energy.status}, {"error", energy.error}, {"points", energy.points},
              {"slews", energy.slews}, {"loads", energy.loads},   {"edges", edges},
              {"unseen", unseen}};
}

ArcEnergy arc_energy_from_json(const json& node, const std::string& where) {
  ArcEnergy energy;
  try {
    energy.cell   = node.at("cell").get<std::string>();
    energy.arc    = node.at("arc").get<std::string>();
    energy.corner = node.at("corner").get<std::string>();
    energy.status = node.at("status").get<std::string>();
    energy.error  = node.at("error").get<std::string>();
    energy.points = node.at("points").get<int>();
    energy.slews  = node.at("slews").get<std::vector<double>>();
    energy.loads  = node.at("loads").get<std::vector<double>>();
    const auto& edges = node.at("edges");
    if (edges.size() != 2) throw std::runtime_error("two edges expected");
    for (int edge = 0; edge < 2; ++edge) {
      if (edges[edge].is_null()) continue;
      energy.present[edge]     = true;
      energy.output_edge[edge] = edges[edge].at("output_edge").get<std::string>();
      energy.groups[edge]      = edges[edge].at("groups").get<int>();
      energy.cell_energy[edge] = table_from(edges[edge].at("cell_energy"), where);
      energy.tables[edge]      = table_from(edges[edge].at("table"), where);
    }
    for (const auto& item : node.at("unseen")) {
      EnergyUnseen check;
      check.point = {item.at("slew").get<double>(), item.at("load").get<double>()};
      for (int edge = 0; edge < 2; ++edge) {
        check.simulated[edge] = number_from(item.at("simulated").at(edge));
        check.table[edge] = number_from(item.at("table").at(edge));
      }
      check.worst_error = number_from(item.at("worst_error"));
      check.pass = item.at("pass").get<bool>();
      energy.unseen.push_back(check);
    }
  } catch (const std::exception& error) {
    throw std::runtime_error(fmt::format("{}: malformed arc energy ({})", where, error.what()));
  }
  return energy;
}

json to_json(const PinEnergy& energy) {
  json states = json::array();
  for (const auto& state : energy.states)
    states.push_back({{"state", state.state},
                      {"rise", number_or_null(state.rise)},
                      {"fall", number_or_null(state.fall)}});
  return json{{"pin", energy.pin}, {"states", states}};
}

PinEnergy pin_energy_from_json(const json& node, const std::string& where) {
  PinEnergy energy;
  try {
    energy.pin = node.at("pin").get<std::string>();
    for (const auto& item : node.at("states")) {
      StateEnergy state;
      state.state = item.at("state").get<std::map<std::string, int>>();
      state.rise = number_from(item.at("rise"));
      state.fall = number_from(item.at("fall"));
      if (std::isnan(state.rise) && std::isnan(state.fall))
        throw std::runtime_error("a state with no edge");
      energy.states.push_back(state);
    }
  } catch (const std::exception& error) {
    throw std::runtime_error(fmt::format("{}: malformed pin energy ({})", where, error.what()));
  }
  return energy;
}

}  // namespace peel::charz
