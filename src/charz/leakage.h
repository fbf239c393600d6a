// ----------------------------------------------------------------------------
// leakage.h : static supply power at every input state
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "charz/arc_sim.h"

namespace peel::charz {

struct LeakageState {
  std::map<std::string, int> state;
  std::string when;
  double power = 0.0;     // nW
};

// Liberty `when` of a full input state, literals in input order
std::string state_when(const logic::Cell& cell, unsigned vector);

// one operating point per input state; the template is decks/point_leakage.sp
// without its banner
std::vector<LeakageState> measure_leakage(const logic::Cell& cell, const Corner& corner,
                                          spice::PointRunner& runner,
                                          const std::string& point_template);

nlohmann::json            to_json(const std::vector<LeakageState>& states);
std::vector<LeakageState> leakage_from_json(const nlohmann::json& node, const std::string& where);

}  // namespace peel::charz
