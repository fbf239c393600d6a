// ----------------------------------------------------------------------------
// sop.cpp : two-level minimisation and Liberty expressions
// ----------------------------------------------------------------------------
#include "logic/sop.h"

#include <algorithm>
#include <bitset>
#include <functional>
#include <stdexcept>

namespace peel::logic {

namespace {

int literal_count(int variables, const Cube& cube) {
  return variables - static_cast<int>(std::bitset<32>(cube.mask).count());
}

bool inside(const std::string& table, const Cube& cube, bool& touches_on) {
  touches_on = false;

  // walk every minterm of the cube through its free bits
  unsigned free = cube.mask;
  unsigned sub = 0;
  while (true) {
    const char state = table[cube.value | sub];
    if (state == '1') touches_on = true;
    else if (state != '-') return false;
    if (sub == free) break;
    sub = (sub - free) & free;
  }
  return true;
}

bool covers(const Cube& cube, unsigned minterm) {
  return (minterm & ~cube.mask) == cube.value;
}

}  // namespace

std::vector<Cube> prime_implicants(int variables, const std::string& table) {
  if (variables < 0 || variables > 16 || table.size() != (1u << variables))
    throw std::invalid_argument("truth table size does not match the variable count");

  const unsigned full = (1u << variables) - 1;
  std::vector<Cube> primes;
  for (unsigned mask = 0; mask <= full; ++mask) {
    for (unsigned value = 0; value <= full; ++value) {
      if (value & mask) continue;
      bool touches_on = false;
      if (!inside(table, {value, mask}, touches_on) || !touches_on) continue;

      // prime when no single free bit can be added
      bool prime = true;
      for (int bit = 0; bit < variables && prime; ++bit) {
        const unsigned b = 1u << bit;
        if (mask & b) continue;
        bool unused = false;
        if (inside(table, {value & ~b, mask | b}, unused)) prime = false;
      }
      if (prime) primes.push_back({value, mask});
    }
  }
  return primes;
}

std::vector<Cube> minimum_cover(int variables, const std::string& table) {
  const std::vector<Cube> primes = prime_implicants(variables, table);
  std::vector<unsigned> minterms;
  for (unsigned v = 0; v < table.size(); ++v)
    if (table[v] == '1') minterms.push_back(v);

  // essential primes first
  std::vector<bool> taken(primes.size(), false);
  std::vector<bool> covered(minterms.size(), false);
  for (size_t m = 0; m < minterms.size(); ++m) {
    int only = -1;
    int count = 0;
    for (size_t p = 0; p < primes.size(); ++p)
      if (covers(primes[p], minterms[m])) {
        only = static_cast<int>(p);
        ++count;
      }
    if (count == 1) taken[only] = true;
  }
  std::vector<Cube> chosen;
  int chosen_literals = 0;
  for (size_t p = 0; p < primes.size(); ++p) {
    if (!taken[p]) continue;
    chosen.push_back(primes[p]);
    chosen_literals += literal_count(variables, primes[p]);
    for (size_t m = 0; m < minterms.size(); ++m)
      if (covers(primes[p], minterms[m])) covered[m] = true;
  }

  // branch and bound on the rest: fewest products, then fewest literals
  std::vector<Cube> best;
  int best_literals = 0;
  bool found = false;
  long budget = 200000;
  std::vector<Cube> current;
  std::function<void(std::vector<bool>&, int)> search = [&](std::vector<bool>& done,
                                                            int literals) {
    if (--budget < 0 && found) return;
    if (found && (current.size() > best.size() ||
                  (current.size() == best.size() && literals >= best_literals)))
      return;

    // branch on the open minterm with fewest candidates
    int pick = -1;
    std::vector<int> options;
    for (size_t m = 0; m < minterms.size(); ++m) {
      if (done[m]) continue;
      std::vector<int> here;
      for (size_t p = 0; p < primes.size(); ++p)
        if (!taken[p] && covers(primes[p], minterms[m])) here.push_back(static_cast<int>(p));
      if (pick < 0 || here.size() < options.size()) {
        pick = static_cast<int>(m);
        options = here;
      }
    }
    if (pick < 0) {
      best = current;
      best_literals = literals;
      found = true;
      return;
    }
    if (found && current.size() + 1 > best.size()) return;

    for (int p : options) {
      std::vector<bool> next = done;
      for (size_t m = 0; m < minterms.size(); ++m)
        if (covers(primes[p], minterms[m])) next[m] = true;
      current.push_back(primes[p]);
      search(next, literals + literal_count(variables, primes[p]));
      current.pop_back();
    }
  };
  search(covered, chosen_literals);
  chosen.insert(chosen.end(), best.begin(), best.end());
  return chosen;
}

std::string product_text(const std::vector<std::string>& names, const Cube& cube,
                         const char* conjunction) {
  std::string text;
  for (size_t i = 0; i < names.size(); ++i) {
    const unsigned bit = 1u << i;
    if (cube.mask & bit) continue;
    if (!text.empty()) text += conjunction;
    if (!(cube.value & bit)) text += '!';
    text += names[i];
  }
  return text;
}

bool product_before(const std::string& a, const std::string& b) {
  const auto literals = [](const std::string& text) {
    return std::count(text.begin(), text.end(), '&');
  };
  if (literals(a) != literals(b)) return literals(a) < literals(b);
  return a < b;
}

std::string sop_text(const std::vector<std::string>& names, const std::string& table) {
  const int variables = static_cast<int>(names.size());
  const std::vector<Cube> cover = minimum_cover(variables, table);
  if (cover.empty()) return "0";

  std::vector<std::string> products;
  for (const Cube& cube : cover) {
    std::string text = product_text(names, cube);
    if (text.empty()) return "1";
    products.push_back(text);
  }
  std::sort(products.begin(), products.end(), product_before);

  std::string result;
  for (const std::string& product : products) {
    if (!result.empty()) result += " | ";
    const bool compound = product.find('&') != std::string::npos;
    result += compound ? "(" + product + ")" : product;
  }
  return result;
}

}  // namespace peel::logic
