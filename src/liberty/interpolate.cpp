// ----------------------------------------------------------------------------
// interpolate.cpp : bilinear table lookup with extrapolation
// ----------------------------------------------------------------------------
#include "liberty/interpolate.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace peel::liberty {

AxisPosition locate(const std::vector<double>& axis, double value) {
  AxisPosition position;
  if (axis.size() < 2) return position;

  // the end intervals carry the extrapolation
  size_t upper = std::upper_bound(axis.begin(), axis.end(), value) - axis.begin();
  upper = std::clamp<size_t>(upper, 1, axis.size() - 1);
  position.lower = upper - 1;
  position.upper = upper;
  double span = axis[upper] - axis[upper - 1];
  if (!(span > 0)) throw std::runtime_error("table index is not strictly increasing");
  position.weight = (value - axis[upper - 1]) / span;
  return position;
}

bool inside_axis(const std::vector<double>& axis, double value) {
  if (axis.empty()) return true;
  double slack = 1e-9 * std::max({std::abs(axis.front()), std::abs(axis.back()), 1e-30});
  return value >= axis.front() - slack && value <= axis.back() + slack;
}

double interpolate(const Table& table, double index_1, double index_2) {
  size_t rows = table.values.size();
  if (rows == 0 || table.values[0].empty()) throw std::runtime_error("table has no values");
  size_t columns = table.values[0].size();
  if ((!table.index_1.empty() && table.index_1.size() != rows) ||
      (!table.index_2.empty() && table.index_2.size() != columns) ||
      (table.index_1.empty() && rows != 1) || (table.index_2.empty() && columns != 1))
    throw std::runtime_error("table values do not match its index");
  for (const auto& row : table.values)
    if (row.size() != columns) throw std::runtime_error("table rows differ in length");
  for (const auto* axis : {&table.index_1, &table.index_2})
    for (size_t i = 1; i < axis->size(); ++i)
      if (!((*axis)[i] > (*axis)[i - 1])) throw std::runtime_error("table index is not strictly increasing");

  AxisPosition first = locate(table.index_1, index_1);
  AxisPosition second = locate(table.index_2, index_2);
  const auto& v = table.values;
  double low = v[first.lower][second.lower] * (1 - second.weight) + v[first.lower][second.upper] * second.weight;
  double high = v[first.upper][second.lower] * (1 - second.weight) + v[first.upper][second.upper] * second.weight;
  return low * (1 - first.weight) + high * first.weight;
}

}  // namespace peel::liberty
