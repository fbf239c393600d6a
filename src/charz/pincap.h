// ----------------------------------------------------------------------------
// pincap.h : input pin capacitance from charge
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "charz/arc_sim.h"
#include "liberty/model.h"
#include "spice/session.h"

namespace peel::charz {

struct PinCapSetup {
  double slew   = 0.05;    // ns, input ramp 20-80
  double load   = 0.005;   // pF on every output
  double settle = 2.0;     // ns after each ramp
};

struct StateCharge {
  std::map<std::string, int> state;
  bool   sensitising = false;
  double rise = 0.0;       // pF
  double fall = 0.0;       // pF
};

struct PinCap {
  std::string              pin;
  std::vector<StateCharge> states;
  double rise = 0.0;       // pF, mean over sensitising states
  double fall = 0.0;
  double capacitance = 0.0;
  double rise_low = 0.0, rise_high = 0.0;   // over all states measured
  double fall_low = 0.0, fall_high = 0.0;
};

// the pin, its states and where they run
struct PinJob {
  logic::Cell         cell;
  std::string         pin;
  Corner              corner;
  Thresholds          thresholds;
  PinCapSetup         setup;
  spice::PointRunner* runner = nullptr;
  std::string         point_template;   // decks/point_pincap.sp without its banner
  bool                output = false;   // a three-state output ramped by its fixture
};

// window of a pin's ramp at t1, up in one transient and down in another, each
// from the operating point of its initial level; t2 lies beyond the stop
struct PinWindow {
  double t1 = 0.0, t2 = 0.0, stop = 0.0, step = 0.0;   // ns
};
PinWindow pin_window(const PinJob& job);

// charge per state, one point each: rise = -Q(t1..stop) / vdd of the rising
// transient, fall = Q(t1..stop) / vdd of the falling one
std::vector<StateCharge> measure_states(const PinJob& job,
                                        const std::vector<std::map<std::string, int>>& states);

// sensitising states of every arc from the pin, and every state that
// switches no output, as a low end
PinCap measure_pin(const PinJob& job);

// C_Z of a three-state output: the fixture source ramps it in every input
// state that disables it, with no load; the mean over those states per edge
PinCap measure_output(const PinJob& job);

// The written rise and fall capacitance against a direct run of each
// sensitising state at a second slew, within the bound of each state's value.
// Charge over the full swing hardly moves with the slew, so the check weighs
// the spread of the states about the written mean.
struct PinCapCheck {
  std::string              pin;
  double                   slew = 0.0;        // ns
  std::vector<StateCharge> states;            // direct runs
  double                   rise_written = 0.0;
  double                   fall_written = 0.0;
  double                   worst_error = 0.0; // share of a state's value
  bool                     pass = false;
};

PinCapCheck check_pin_cap(const PinJob& job, const PinCap& cap, double slew, double bound);

// the judgement alone: every state and edge within the bound
void judge_pin_cap(PinCapCheck& check, double bound);

nlohmann::json to_json(const PinCapCheck& check);
PinCapCheck    pin_cap_check_from_json(const nlohmann::json& node, const std::string& where);

// mean of the sensitising states per edge; throws when there is none
void summarise(PinCap& cap);

// Liberty range of one edge over every state measured. The mean of the
// sensitising states can land a rounding step past an end, so the ends are
// widened to take it in; a mean further out throws.
liberty::CapacitanceRange capacitance_range(const PinCap& cap, const std::string& edge);

nlohmann::json to_json(const PinCap& cap);
PinCap         pin_cap_from_json(const nlohmann::json& node, const std::string& where);

}  // namespace peel::charz
