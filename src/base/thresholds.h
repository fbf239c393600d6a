// ----------------------------------------------------------------------------
// thresholds.h : delay and slew thresholds of a corner
// ----------------------------------------------------------------------------
#pragma once

namespace peel {

// percent of the swing, as a Liberty header gives them
struct ThresholdPct {
  double input_rise      = 0;
  double input_fall      = 0;
  double output_rise     = 0;
  double output_fall     = 0;
  double slew_lower_rise = 0;
  double slew_lower_fall = 0;
  double slew_upper_rise = 0;
  double slew_upper_fall = 0;
};

struct Thresholds {
  ThresholdPct pct;
  double       slew_derate = 1.0;

  // full ramp time over library slew
  double ramp_per_slew() const;
};

}  // namespace peel
