// ----------------------------------------------------------------------------
// cell_deck.h : deck lines shared by every cell deck
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "base/corner.h"
#include "logic/arcs.h"

namespace peel::spice {

// supply, bias and side-input source lines for a state
std::string supply_lines(const logic::Cell& cell);
std::string side_lines(const logic::Cell& cell, const logic::Assignment& state,
                       const std::string& skip);
std::string port_list(const logic::Cell& cell);

// keys every deck of a cell shares: CELL CORNER MODELS NETLIST TEMP VDD
// SUPPLIES PORTS
std::map<std::string, std::string> cell_deck_keys(const logic::Cell& cell,
                                                  const Corner& corner,
                                                  const std::filesystem::path& netlist);

// inputs as sources at vdd * level_PIN, every input but `skip`; STATE_PARAMS
// and STATE_SOURCES of a deck
void level_lines(const logic::Cell& cell, const std::string& skip, std::string& params,
                 std::string& sources);

// alterparam lines that set a state; an input the state leaves open throws
std::string level_alters(const logic::Cell& cell, const logic::Assignment& state,
                         const std::string& skip);

}  // namespace peel::spice
