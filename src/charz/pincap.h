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

// charge per state: rise = -Q(t1..t2) / vdd, fall = Q(t2..stop) / vdd
StateCharge measure_state(const logic::Cell& cell, const std::string& pin,
                          const std::map<std::string, int>& state,
                          const Corner& corner, const Thresholds& thresholds,
                          const PinCapSetup& setup, const std::filesystem::path& netlist,
                          const std::filesystem::path& deck_template,
                          const std::filesystem::path& folder);

// every state in one deck and one model load
std::vector<StateCharge> measure_states(const logic::Cell& cell, const std::string& pin,
                                        const std::vector<std::map<std::string, int>>& states,
                                        const Corner& corner,
                                        const Thresholds& thresholds, const PinCapSetup& setup,
                                        const std::filesystem::path& netlist,
                                        const std::filesystem::path& deck_template,
                                        const std::filesystem::path& folder);

// sensitising states of every arc from the pin, and every state that
// switches no output, as a low end
PinCap measure_pin(const logic::Cell& cell, const std::string& pin, const Corner& corner,
                   const Thresholds& thresholds, const PinCapSetup& setup,
                   const std::filesystem::path& netlist,
                   const std::filesystem::path& deck_template,
                   const std::filesystem::path& folder);

// mean of the sensitising states per edge; throws when there is none
void summarise(PinCap& cap);

nlohmann::json to_json(const PinCap& cap);
PinCap         pin_cap_from_json(const nlohmann::json& node, const std::string& where);

}  // namespace peel::charz
