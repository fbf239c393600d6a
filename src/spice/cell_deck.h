// ----------------------------------------------------------------------------
// cell_deck.h : deck lines shared by every cell deck
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "base/corner.h"
#include "base/thresholds.h"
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

// ----------------------------------------------------------------------------
// Session circuit
// ----------------------------------------------------------------------------
// parameter of a pin in the session circuit, lower case: lo_a0, load_y
std::string pin_param(const std::string& prefix, const std::string& pin);

// decks/session.sp filled for one cell: every input a ramp between lo_PIN
// and hi_PIN, every output a load_PIN capacitor, only port nodes and source
// currents saved
std::string session_circuit(const logic::Cell& cell, const Corner& corner,
                            const Thresholds& thresholds,
                            const std::filesystem::path& netlist,
                            const std::string& circuit_template);

// alterparam lines for every input: `moving` goes 0 to 1 at t1 and back at
// t2 (1 to 0 and back when `moving_falls`), every other input holds its level
// in `state`; an input left open throws. A cell with a three-state output
// also gets every fixture switched off, so that no point inherits one.
std::string input_alters(const logic::Cell& cell, const logic::Assignment& state,
                         const std::string& moving, bool moving_falls = false);

// ----------------------------------------------------------------------------
// Three-state fixtures
// ----------------------------------------------------------------------------
// Each three-state output has a source behind a switch (held at vdd/2 for
// disable runs, ramped for its own capacitance), a switch to a rail that
// opens at `release` (enable runs) and a resistor to a level (the disable
// cross-check, and the small-signal source of the C_Z check, since an
// ideal switch stays off in an AC analysis). All are off unless a point
// sets them.
struct Fixture {
  bool   source       = false;
  double source_lo    = 0.0;     // share of vdd before t1 and after t2
  double source_hi    = 0.0;     // share of vdd between t1 and t2
  bool   pull         = false;
  int    pull_level   = 0;       // rail the switch holds until release
  double release      = 0.0;     // ns
  double swing_ohms   = 1e12;
  double swing_level  = 0.0;     // share of vdd
};

// alterparam lines for every three-state output, `fixtures` by output name;
// an output without three-state or a bad level throws
std::string fixture_alters(const logic::Cell& cell,
                           const std::map<std::string, Fixture>& fixtures);

// the fixture source of an output, whose current is the driver current,
// and the source behind its resistor
std::string fixture_source(const std::string& output);
std::string swing_source(const std::string& output);

// alterparam lines for every output load in pF, 0 where `loads` has none
std::string load_alters(const logic::Cell& cell, const std::map<std::string, double>& loads);

// sum of the currents of the sources at vdd: i(v_VPWR) + i(v_VPB)
std::string supply_currents(const logic::Cell& cell);

// a point template without its ruled banner
std::string point_template(const std::filesystem::path& path);

}  // namespace peel::spice
