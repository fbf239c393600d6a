// ----------------------------------------------------------------------------
// sop.h : two-level minimisation and Liberty expressions
// ----------------------------------------------------------------------------
#pragma once
#include <string>
#include <vector>

namespace peel::logic {

// a cube: bits under mask are free, the rest equal value
struct Cube {
  unsigned value = 0;
  unsigned mask = 0;
  bool operator==(const Cube& other) const {
    return value == other.value && mask == other.mask;
  }
};

// table[v] is '1' (on), '-' (don't care) or anything else (off); v bit i = variable i
std::vector<Cube> prime_implicants(int variables, const std::string& table);
std::vector<Cube> minimum_cover(int variables, const std::string& table);

// literals in variable order, e.g. "A1&!S"
std::string product_text(const std::vector<std::string>& names, const Cube& cube,
                         const char* conjunction = "&");

// "(A1&!S) | (B&C)", "0" when the on-set is empty, "1" for a tautology
std::string sop_text(const std::vector<std::string>& names, const std::string& table);

// fewer literals first, then by text
bool product_before(const std::string& a, const std::string& b);

}  // namespace peel::logic
