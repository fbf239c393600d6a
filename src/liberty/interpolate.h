// ----------------------------------------------------------------------------
// interpolate.h : bilinear table lookup with extrapolation
// ----------------------------------------------------------------------------
#pragma once
#include "liberty/model.h"

namespace peel::liberty {

// Bilinear over (index_1, index_2), linear beyond either end of an axis as
// OpenSTA does. An axis with one point (or none) holds the value constant.
double interpolate(const Table& table, double index_1, double index_2);

// the interval used along one axis and the weight within it (outside [0, 1]
// when extrapolating)
struct AxisPosition {
  size_t lower = 0;
  size_t upper = 0;
  double weight = 0;
};
AxisPosition locate(const std::vector<double>& axis, double value);

// within [first, last] of the axis, with a relative slack for rounding
bool inside_axis(const std::vector<double>& axis, double value);

}  // namespace peel::liberty
