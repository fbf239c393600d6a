// ----------------------------------------------------------------------------
// writer.h : deterministic Liberty text
// ----------------------------------------------------------------------------
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"

namespace peel::liberty {

// Units are fixed (1ns, 1V, 1mA, 1nW, 1kohm, 1pf). The same input always
// gives the same bytes. Throws on a table whose values do not fit its index
// or on a header that lacks a VPWR, VGND, VPB or VNB voltage.
std::string write_library(const Header& header, const std::vector<Cell>& cells);

// numbers as the writer prints them
std::string format_number(double value);

// the full 0-to-100% ramp time for a 20-80% (or other) slew
double ramp_time(const Header& header, double slew);

}  // namespace peel::liberty
