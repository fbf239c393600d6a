// ----------------------------------------------------------------------------
// roles.h : port roles and channel-connected components
// ----------------------------------------------------------------------------
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist/netlist.h"

namespace peel::logic {

class LogicError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Port roles
// ----------------------------------------------------------------------------
enum class Role { power, ground, nwell_bias, substrate_bias, input, output };

const char* role_name(Role role);

struct Port {
  std::string name;
  int net = 0;
  Role role = Role::input;
};

// subckt order; throws LogicError naming the port with no role or two
std::vector<Port> assign_roles(const netlist::Netlist& netlist);

// ----------------------------------------------------------------------------
// Channel-connected components
// ----------------------------------------------------------------------------
struct Ccc {
  std::vector<int> devices;  // netlist order
  std::vector<int> inputs;   // gate nets, by name
  std::vector<int> outputs;  // driven nets feeding a gate or an output port, by name
};

// power and ground nets cut the channel graph
std::vector<Ccc> find_cccs(const netlist::Netlist& netlist, const std::vector<Port>& ports);

}  // namespace peel::logic
