// ----------------------------------------------------------------------------
// solver.h : switch-level solver over input vectors
// ----------------------------------------------------------------------------
#pragma once
#include <string>
#include <vector>

#include "logic/roles.h"

namespace peel::logic {

// net states during a solve
constexpr char kZero     = '0';
constexpr char kOne      = '1';
constexpr char kFloating = 'Z';
constexpr char kUnknown  = 'U';
constexpr char kConflict = 'X';

// holds a reference to the netlist, which must outlive the solver
class Solver {
 public:
  Solver(const netlist::Netlist& netlist, const std::vector<Port>& ports);

  const std::vector<std::string>& inputs() const { return input_names_; }
  const std::vector<std::string>& outputs() const { return output_names_; }

  // every net's state; vector bit i drives inputs()[i]
  std::vector<char> solve_nets(unsigned vector) const;

  // '0', '1' or 'Z' per output; throws on an unsettled or conflicting output
  std::string solve(unsigned vector) const;

  // outputs()[k] over every vector
  std::vector<std::string> truth_tables() const;

  int sweep_limit() const { return sweep_limit_; }
  const std::vector<int>& feedback_nets() const { return feedback_nets_; }  // by name

 private:
  // from a start state; held nets keep their start level like the rails
  std::vector<char> settle(unsigned vector, std::vector<char> value,
                           const std::vector<int>& held) const;
  bool holds_state(unsigned vector, const std::vector<char>& solved) const;

  const netlist::Netlist& netlist_;
  std::vector<std::string> input_names_;
  std::vector<int> input_nets_;
  std::vector<std::string> output_names_;
  std::vector<int> output_nets_;
  std::vector<int> power_nets_;
  std::vector<int> ground_nets_;
  int sweep_limit_ = 1;
  std::vector<int> feedback_nets_;
};

// sweep limit for k inner nets, INT_MAX from k = 30 on
int max_sweeps(int inner_nets);

}  // namespace peel::logic
