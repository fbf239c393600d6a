// ----------------------------------------------------------------------------
// solver.cpp : switch-level solver over input vectors
// ----------------------------------------------------------------------------
#include "logic/solver.h"

#include <algorithm>
#include <climits>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "logic/feedback.h"

namespace peel::logic {

using netlist::Channel;

Solver::Solver(const netlist::Netlist& netlist, const std::vector<Port>& ports)
    : netlist_(netlist) {
  std::vector<const Port*> inputs;
  std::vector<const Port*> outputs;
  for (const Port& port : ports) {
    if (port.role == Role::input) inputs.push_back(&port);
    if (port.role == Role::output) outputs.push_back(&port);
    if (port.role == Role::power) power_nets_.push_back(port.net);
    if (port.role == Role::ground) ground_nets_.push_back(port.net);
  }
  auto by_name = [](const Port* a, const Port* b) { return a->name < b->name; };
  std::sort(inputs.begin(), inputs.end(), by_name);
  std::sort(outputs.begin(), outputs.end(), by_name);
  for (const Port* port : inputs) {
    input_names_.push_back(port->name);
    input_nets_.push_back(port->net);
  }
  for (const Port* port : outputs) {
    output_names_.push_back(port->name);
    output_nets_.push_back(port->net);
  }

  if (input_names_.size() > 8)
    throw LogicError(fmt::format("{}: {} inputs, at most 8 are solved", netlist.path,
                                 input_names_.size()));
  if (power_nets_.empty() || ground_nets_.empty())
    throw LogicError(fmt::format("{}: no power or no ground port", netlist.path));

  int inner = 0;
  for (const auto& net : netlist.nets)
    if (net.ports.empty()) ++inner;
  sweep_limit_ = max_sweeps(inner);

  for (const auto& loop : feedback_loops(netlist, find_cccs(netlist, ports)))
    feedback_nets_.insert(feedback_nets_.end(), loop.begin(), loop.end());
  std::sort(feedback_nets_.begin(), feedback_nets_.end(),
            [&](int a, int b) { return netlist.nets[a].name < netlist.nets[b].name; });
}

// 2^k + 1 sweeps for k inner nets, the last one confirming that nothing changed
int max_sweeps(int inner_nets) {
  if (inner_nets >= 30) return INT_MAX;
  return (1 << std::max(0, inner_nets)) + 1;
}

std::vector<char> Solver::solve_nets(unsigned vector) const {
  return settle(vector, std::vector<char>(netlist_.nets.size(), kUnknown), {});
}

std::vector<char> Solver::settle(unsigned vector, std::vector<char> value,
                                 const std::vector<int>& held) const {
  const int count = static_cast<int>(netlist_.nets.size());
  std::vector<bool> fixed(count, false);
  auto fix = [&](int net, char state) {
    value[net] = state;
    fixed[net] = true;
  };
  for (int net : held) fixed[net] = true;
  for (int net : power_nets_) fix(net, kOne);
  for (int net : ground_nets_) fix(net, kZero);
  for (size_t i = 0; i < input_nets_.size(); ++i)
    fix(input_nets_[i], (vector >> i) & 1u ? kOne : kZero);

  for (int sweep = 0;; ++sweep) {
    if (sweep >= sweep_limit_)
      throw LogicError(fmt::format("{}: vector {} does not settle in {} sweeps", netlist_.path,
                                   vector, sweep_limit_));

    // conducting groups, definite (on devices) and possible (on or undecided)
    // Fixed nets are never joined, because a rail would merge every group that
    // touches it. A device on a fixed net ties its other end to that level.
    netlist::UnionFind definite(count);
    netlist::UnionFind possible(count);
    struct Tie {
      int net;
      char level;
      bool sure;
    };
    std::vector<Tie> ties;
    for (const auto& device : netlist_.devices) {
      const char gate = value[device.nets[netlist::gate]];
      const char on = device.channel == Channel::n ? kOne : kZero;
      const char off = device.channel == Channel::n ? kZero : kOne;
      if (gate == off) continue;
      const bool sure = gate == on;
      const int a = device.nets[netlist::drain];
      const int b = device.nets[netlist::source];
      if (fixed[a] && fixed[b]) continue;
      if (fixed[a] || fixed[b]) {
        ties.push_back(fixed[a] ? Tie{b, value[a], sure} : Tie{a, value[b], sure});
        continue;
      }
      possible.join(a, b);
      if (sure) definite.join(a, b);
    }

    // which groups reach a driven one or zero
    std::vector<char> definite_high(count, 0), definite_low(count, 0);
    std::vector<char> possible_high(count, 0), possible_low(count, 0);
    for (const Tie& tie : ties) {
      const bool high = tie.level == kOne;
      (high ? possible_high : possible_low)[possible.find(tie.net)] = 1;
      if (tie.sure) (high ? definite_high : definite_low)[definite.find(tie.net)] = 1;
    }

    bool changed = false;
    for (int net = 0; net < count; ++net) {
      if (fixed[net]) continue;
      const int d = definite.find(net);
      const int p = possible.find(net);
      char next = kUnknown;
      if (definite_high[d] && definite_low[d])
        next = kConflict;
      else if (definite_high[d] && !possible_low[p])
        next = kOne;
      else if (definite_low[d] && !possible_high[p])
        next = kZero;
      else if (!possible_high[p] && !possible_low[p])
        next = kFloating;
      if (next != value[net]) {
        value[net] = next;
        changed = true;
      }
    }
    if (!changed) break;
  }
  return value;
}

std::string Solver::solve(unsigned vector) const {
  const std::vector<char> value = solve_nets(vector);
  std::string result;
  for (size_t k = 0; k < output_nets_.size(); ++k) {
    const char state = value[output_nets_[k]];
    if (state == kConflict)
      throw LogicError(fmt::format("{}: vector {} drives output {} to both rails",
                                   netlist_.path, vector, output_names_[k]));
    if (state == kUnknown && holds_state(vector, value)) {
      std::vector<std::string> names;
      for (int net : feedback_nets_) names.push_back(netlist_.nets[net].name);
      throw LogicError(fmt::format(
          "{}: {} stores state and is not supported yet (vector {} settles only through "
          "feedback nets {})",
          netlist_.path, netlist_.cell, vector, fmt::join(names, ", ")));
    }
    if (state == kUnknown)
      throw LogicError(fmt::format("{}: vector {} does not settle output {}", netlist_.path,
                                   vector, output_names_[k]));
    result.push_back(state);
  }
  return result;
}

// ----------------------------------------------------------------------------
// Stored state
// ----------------------------------------------------------------------------
// Loops are checked only when a vector leaves an output unknown, because
// pass-gate stages such as the one in xnor3_1 gate their own CCC and must
// still solve as before.
bool Solver::holds_state(unsigned vector, const std::vector<char>& solved) const {
  if (feedback_nets_.empty()) return false;

  // Every feedback net still unknown is held in turn, each hold settled
  // before the next, and then all are released. Stored state settles from
  // both levels into two different states. An oscillator runs out of sweeps,
  // and a loop that only confuses the solver settles the same either way.
  std::vector<std::vector<char>> settled;
  for (char level : {kZero, kOne}) {
    try {
      std::vector<char> value = solved;
      std::vector<int> held;
      for (int net : feedback_nets_) {
        if (value[net] != kUnknown) continue;
        value[net] = level;
        held.push_back(net);
        value = settle(vector, value, held);
      }
      value = settle(vector, value, {});
      for (int net : output_nets_)
        if (value[net] == kUnknown || value[net] == kConflict) return false;
      settled.push_back(std::move(value));
    } catch (const LogicError&) {
      return false;
    }
  }
  return settled[0] != settled[1];
}

std::vector<std::string> Solver::truth_tables() const {
  const unsigned vectors = 1u << input_names_.size();
  std::vector<std::string> tables(output_names_.size(), std::string(vectors, '?'));
  for (unsigned v = 0; v < vectors; ++v) {
    const std::string states = solve(v);
    for (size_t k = 0; k < states.size(); ++k) tables[k][v] = states[k];
  }
  return tables;
}

}  // namespace peel::logic
