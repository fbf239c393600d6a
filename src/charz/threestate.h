// ----------------------------------------------------------------------------
// threestate.h : second simulations of three-state figures
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "charz/arc_sim.h"
#include "charz/pincap.h"

namespace peel::charz {

// ----------------------------------------------------------------------------
// C_Z against small-signal capacitance
// ----------------------------------------------------------------------------
// The charge over the swing equals the integral of the small-signal
// capacitance over the bias, so C_Z is checked against an AC analysis at
// evenly spaced biases in the first disabled state, by the trapezoid rule.
struct OutputCapCheck {
  std::string                           pin;
  std::map<std::string, int>            state;
  std::vector<std::pair<double, double>> curve;   // bias V, capacitance pF
  double charge   = 0.0;     // pF, mean of rise and fall in that state
  double ac       = 0.0;     // pF, integral over the swing / vdd
  double error    = 0.0;     // (charge - ac) / ac
  double bound    = 0.0;
  bool   pass     = false;
};

constexpr double output_cap_bound = 0.25;   // a factor of 2 reads 50% or more
constexpr int    output_cap_biases = 9;
constexpr double output_cap_frequency = 1e9;   // Hz

// judged on its own: throws on a non-positive or non-finite figure
OutputCapCheck judge_output_cap(OutputCapCheck check);

// trapezoid integral of capacitance over bias, divided by the span
double mean_capacitance(const std::vector<std::pair<double, double>>& curve);

OutputCapCheck check_output_cap(const PinJob& job, const PinCap& cap,
                                const std::string& ac_template);

// ----------------------------------------------------------------------------
// Disable delay against a resistive pull
// ----------------------------------------------------------------------------
// The same disable edge with the output on a resistor to the opposite rail
// and no source, timed to a tenth of the way from its level before the edge
// to that rail. With the resistor well above the driver's own resistance the
// output is released as the driver current falls, then moves by RC, so the
// swing delay must lie between the current delay and that plus twice the
// RC time of the tenth.
struct DisableCheck {
  std::string arc;
  double slew            = 0.0;   // ns
  double current_delay   = 0.0;   // ns, driver current to 10%
  double enabled_current = 0.0;   // A, before the edge
  double weakest_current = 0.0;   // A, smaller of the states' enabled currents
  double ohms            = 0.0;   // pull resistor
  double output_cap      = 0.0;   // pF, C_Z: the only capacitance on the output
  double enabled_level   = 0.0;   // V, before the edge
  double swing_delay     = 0.0;   // ns, to a tenth of the way to the pull rail
  double rc_delay        = 0.0;   // ns, R C ln(1 / 0.9)
  double difference      = 0.0;   // ns, swing less current delay
  double bound           = 0.0;   // ns, upper end: twice rc_delay
  bool   pass            = false;
};

// the resistor: this many times vdd/2 over the weaker state's enabled current
constexpr double disable_check_ohms_factor = 4.0;

DisableCheck judge_disable(DisableCheck check);

// enabled driver current of a disable arc at a slew, from its cached run
double enabled_current(const ArcContext& context, double slew);

// the disable point and the swing point of one disable arc at a slew, the
// resistor set from the weaker enabled current of the output's states
DisableCheck check_disable(const ArcContext& context, double slew, double weakest_current,
                           const std::string& swing_template);

nlohmann::json to_json(const OutputCapCheck& check);
nlohmann::json to_json(const DisableCheck& check);

}  // namespace peel::charz
