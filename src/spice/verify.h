// ----------------------------------------------------------------------------
// verify.h : toggle and hold verdicts per arc
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "base/corner.h"
#include "base/thresholds.h"
#include "logic/arcs.h"

namespace peel::spice {

struct VerifySetup {
  double slew = 0.1;       // ns, 20-80
  double load = 0.005;     // pF
  double settle = 3.0;     // ns after each ramp
  double window = 0.10;    // share of the swing
};

struct VerifyLevels {
  double toggle_low_1 = 0, toggle_high_1 = 0;
  double toggle_low_2 = 0, toggle_high_2 = 0;
  double hold_low = 0, hold_high = 0;
};

struct VerifyVerdict {
  std::string arc;
  bool        toggles = false;
  bool        holds = false;
  double      rail = 0.0;        // V, level the blocking run must keep
  std::string note;
  bool pass() const { return toggles && holds; }
};

// output value under a full input state, from the truth table
char output_value(const logic::Cell& cell, const std::string& output,
                  const logic::Assignment& state);

// judges the measured levels; a toggle must pass 10% and 90% of the swing
// on both edges, a hold must stay within 10% of the rail
VerifyVerdict judge(const std::string& arc, const VerifyLevels& levels, double vdd,
                    double rail, const VerifySetup& setup);

std::string verify_deck(const logic::Cell& cell, const logic::Arc& arc,
                        const Corner& corner, const Thresholds& thresholds,
                        const VerifySetup& setup, const std::filesystem::path& netlist,
                        const std::filesystem::path& deck_template, double& rail);

VerifyVerdict verify_arc(const logic::Cell& cell, const logic::Arc& arc,
                         const Corner& corner, const Thresholds& thresholds,
                         const VerifySetup& setup, const std::filesystem::path& netlist,
                         const std::filesystem::path& deck_template,
                         const std::filesystem::path& folder);

}  // namespace peel::spice
