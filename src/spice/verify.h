// ----------------------------------------------------------------------------
// verify.h : toggle, hold and three-state verdicts per arc
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "base/corner.h"
#include "base/thresholds.h"
#include "logic/arcs.h"
#include "spice/ngspice.h"

namespace peel::spice {

struct VerifySetup {
  double slew = 0.1;             // ns, 20-80
  double load = 0.005;           // pF
  double settle = 3.0;           // ns after each ramp
  double window = 0.10;          // share of the swing
  double lead = 0.5;             // ns before the edge of a three-state run
  double blocking_share = 0.01;  // of the weaker enabled drive current
  double disable_share = 0.10;   // of the enabled current
};

struct VerifyLevels {
  double toggle_low_1 = 0, toggle_high_1 = 0;
  double toggle_low_2 = 0, toggle_high_2 = 0;
  double hold_low = 0, hold_high = 0;
};

struct VerifyVerdict {
  std::string arc;
  bool        toggles = false;   // sensitising run
  bool        holds = false;     // blocking run
  double      rail = 0.0;        // V, level the blocking run must keep
  std::string note;
  bool pass() const { return toggles && holds; }
};

// ----------------------------------------------------------------------------
// Criteria
// ----------------------------------------------------------------------------
// output value under a full input state, from the truth table
char output_value(const logic::Cell& cell, const std::string& output,
                  const logic::Assignment& state);

// judges the measured levels; a toggle must pass 10% and 90% of the swing
// on both edges, a hold must stay within 10% of the rail
VerifyVerdict judge(const std::string& arc, const VerifyLevels& levels, double vdd,
                    double rail, const VerifySetup& setup);

// share of the weaker of the two enabled drive currents, in A
double blocking_bound(double drive_a, double drive_b, double share);

// largest current magnitude into the VDD/2 source while the output is disabled
bool judge_blocking_current(double largest, double drive_a, double drive_b, double share);

// driver current into the VDD/2 source: `enabled` just before the edge must
// carry the sign of the driven level (positive out of the cell when high),
// and both `final` and the tail's largest magnitude must fall under the share
bool judge_disable_current(double enabled, double final, double tail_peak, bool driven_high,
                           double share);

// level just before the enable edge against the rail the pull set
bool starts_at_rail(double level, double rail, double vdd, double window);

// ----------------------------------------------------------------------------
// Decks and runs
// ----------------------------------------------------------------------------
enum class VerifyKind {
  toggle,          // combinational arc, blocking state keeps the output driven
  disabled_block,  // combinational arc whose blocking state disables the output
  enable,          // three_state_enable
  disable,         // three_state_disable
};

struct VerifyPlan {
  std::string arc;
  std::string related;
  VerifyKind  kind = VerifyKind::toggle;
  double      vdd = 0.0;
  double      rail = 0.0;          // V, output of the blocking run
  double      start = 0.0;         // V, rail an enable run is pulled to
  bool        driven_high = false; // output level before a disable edge
  std::string deck;
};

VerifyPlan verify_plan(const logic::Cell& cell, const logic::Arc& arc, const Corner& corner,
                       const Thresholds& thresholds, const VerifySetup& setup,
                       const std::filesystem::path& netlist,
                       const std::filesystem::path& deck_template);

// a missing or unparsed result throws SimError
VerifyVerdict judge_run(const VerifyPlan& plan, const RunResult& run, const VerifySetup& setup);

VerifyVerdict verify_arc(const logic::Cell& cell, const logic::Arc& arc,
                         const Corner& corner, const Thresholds& thresholds,
                         const VerifySetup& setup, const std::filesystem::path& netlist,
                         const std::filesystem::path& deck_template,
                         const std::filesystem::path& folder);

}  // namespace peel::spice
