// ----------------------------------------------------------------------------
// thresholds.cpp : delay and slew thresholds of a corner
// ----------------------------------------------------------------------------
#include "base/thresholds.h"

#include <cmath>
#include <stdexcept>

namespace peel {

double Thresholds::ramp_per_slew() const {
  double span_rise = (pct.slew_upper_rise - pct.slew_lower_rise) / 100.0;
  double span_fall = (pct.slew_upper_fall - pct.slew_lower_fall) / 100.0;
  if (!(span_rise > 0.0) || std::fabs(span_rise - span_fall) > 1e-9)
    throw std::runtime_error("slew thresholds differ between edges or are empty");
  return slew_derate / span_rise;
}

}  // namespace peel
