// ----------------------------------------------------------------------------
// energy.h : internal energy of arcs and input pins
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "charz/arc_sim.h"
#include "charz/characterise.h"
#include "charz/pincap.h"
#include "liberty/model.h"

namespace peel::charz {

// ----------------------------------------------------------------------------
// Definition
// ----------------------------------------------------------------------------
// Internal energy of one edge (pJ): the charge from every source at vdd over
// the edge's window, less the settled current at the window's end over the
// whole window (leakage), times vdd, less C·vdd² of each output that rises.
// The current at the window's end must be settled: its charge over the window
// at most a quarter of the larger of the supply's charge and the charge of
// `switched_load_pf` (the arc's own load, rising or falling) over vdd.
double internal_energy(double vdd, double charge, double settled_current, double window_ns,
                       double rising_load_pf, double switched_load_pf = 0.0);

// outputs that switch when the arc's related pin makes the given edge in the
// arc's side state: the arcs of that pin and state with an output edge there,
// disable arcs aside
int switching_outputs(const logic::Cell& cell, const logic::Arc& arc, bool related_rise);

// Groups of one edge from the cell energy table of each output's runs, in
// which the other switching outputs sit at the first load index: the first
// column is the part they share, split equally, and each group keeps the rest
// of its row. Each group then carries its own load's part, and the groups of
// the outputs at their own loads sum to the cell's energy once.
std::vector<std::vector<double>> split_rows(const std::vector<std::vector<double>>& cell_energy,
                                            int groups);

// the groups of one edge sum to the energy measured for the cell once;
// `error` is the share of the measured value
bool split_closes(const std::vector<double>& groups, double measured, double bound,
                  double& error);

// An edge's energy is judged against the larger of its own magnitude and the
// mean magnitude of both edges of the point, because a falling output's
// energy can cross zero. A one-edge arc has its own magnitude only.
double energy_scale(const std::array<double, 2>& simulated, const std::array<bool, 2>& present,
                    int edge);

// |table - simulated| / scale within the bound; anything not finite fails
bool energy_pass(double simulated, double table, double scale, double bound, double& error);

// ----------------------------------------------------------------------------
// Arc energy
// ----------------------------------------------------------------------------
struct EnergyLimits {
  double relative = 0.05;    // energy_error_pct
};

struct EnergyUnseen {
  Point                 point;
  std::array<double, 2> simulated{};    // pJ, cell energy, per related-pin edge
  std::array<double, 2> table{};
  double                worst_error = 0.0;
  bool                  pass = false;
};

// edge 0 follows the related pin's rise, edge 1 its fall; a one-edge arc
// (three-state enable) has only the edge its arc names
struct ArcEnergy {
  std::string                   cell;
  std::string                   arc;
  std::string                   corner;
  std::string                   status;       // ok, sim_failed, bound_failed
  std::string                   error;
  std::array<bool, 2>           present{};
  std::array<std::string, 2>    output_edge;  // rise or fall: rise_power or fall_power
  std::array<int, 2>            groups{1, 1};
  std::vector<double>           slews;
  std::vector<double>           loads;
  std::array<liberty::Table, 2> cell_energy;  // pJ, before the split
  std::array<liberty::Table, 2> tables;       // pJ, the group's share
  std::vector<EnergyUnseen>     unseen;
  int                           points = 0;
};

// energy over the axes of the arc's timing tables, then at their unseen
// points against the tables
ArcEnergy characterise_energy(const ArcContext& context, const ArcResult& timing,
                              const GridPlan& plan, const EnergyLimits& limits);

// cell energy of each edge at each point (pJ), `other_loads` on the other
// outputs; NaN for an edge the arc lacks
std::vector<std::array<double, 2>> simulate_energy(const ArcContext& context,
                                                   const std::vector<Point>& points,
                                                   const std::string& batch);

double energy_value(const ArcEnergy& energy, int edge, const Point& point);

// ----------------------------------------------------------------------------
// Split check
// ----------------------------------------------------------------------------
// Where one edge switches several outputs, one run loads each of them at a
// load of its own and measures the cell energy; the groups read from their
// tables there must sum to it within the bound.
struct SplitCheck {
  std::string              related_pin;
  std::string              when;
  int                      edge = 0;
  std::vector<std::string> arcs;
  std::vector<double>      groups;       // pJ
  double                   measured = 0.0;
  double                   error = 0.0;
  bool                     pass = false;
};

// `contexts` and `energies` are the arcs of one related pin and state, in
// the same order
SplitCheck check_split(const std::vector<ArcContext>& contexts,
                       const std::vector<ArcEnergy>& energies, int edge, double bound);

nlohmann::json to_json(const SplitCheck& check);

nlohmann::json to_json(const ArcEnergy& energy);
ArcEnergy      arc_energy_from_json(const nlohmann::json& node, const std::string& where);

// ----------------------------------------------------------------------------
// Input pins
// ----------------------------------------------------------------------------
// energy of each edge of the pin that switches no output, per measured state;
// the other edges are NaN
struct StateEnergy {
  std::map<std::string, int> state;
  double rise = 0.0;     // pJ
  double fall = 0.0;
};

struct PinEnergy {
  std::string              pin;
  std::vector<StateEnergy> states;
};

// true when the pin's edge in the state drives an output edge (a disable
// edge does not)
bool edge_switches(const logic::Cell& cell, const std::string& pin,
                   const std::map<std::string, int>& state, bool rise);

// the states of the pin's capacitance, one point each where an edge switches
// nothing, at the capacitance's slew and loads
PinEnergy measure_pin_energy(const PinJob& job, const PinCap& cap,
                             const std::string& energy_template);

nlohmann::json to_json(const PinEnergy& energy);
PinEnergy      pin_energy_from_json(const nlohmann::json& node, const std::string& where);

// ----------------------------------------------------------------------------
// Liberty groups
// ----------------------------------------------------------------------------
// rise_power and fall_power of an arc's group, by output edge
liberty::InternalPower arc_power(const logic::Arc& arc, const ArcEnergy& energy);

// one group per state with an edge that switches nothing, when the state
std::vector<liberty::InternalPower> pin_power(const PinEnergy& energy);

}  // namespace peel::charz
