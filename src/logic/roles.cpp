// ----------------------------------------------------------------------------
// roles.cpp : port roles and channel-connected components
// ----------------------------------------------------------------------------
#include "logic/roles.h"

#include <algorithm>

#include <fmt/format.h>
#include <fmt/ranges.h>

namespace peel::logic {

using netlist::Channel;
using netlist::Netlist;

const char* role_name(Role role) {
  switch (role) {
    case Role::power:          return "power";
    case Role::ground:         return "ground";
    case Role::nwell_bias:     return "nwell_bias";
    case Role::substrate_bias: return "substrate_bias";
    case Role::input:          return "input";
    case Role::output:         return "output";
  }
  return "?";
}

// ----------------------------------------------------------------------------
// Port roles
// ----------------------------------------------------------------------------
namespace {

struct Usage {
  int n_channel = 0;  // source or drain terminals
  int p_channel = 0;
  int gates = 0;
  int n_bulks = 0;
  int p_bulks = 0;
};

}  // namespace

std::vector<Port> assign_roles(const Netlist& netlist) {
  std::vector<Usage> usage(netlist.nets.size());
  int n_devices = 0;
  int p_devices = 0;
  for (const auto& device : netlist.devices) {
    const bool n = device.channel == Channel::n;
    (n ? n_devices : p_devices)++;
    for (int t : {netlist::drain, netlist::source})
      (n ? usage[device.nets[t]].n_channel : usage[device.nets[t]].p_channel)++;
    usage[device.nets[netlist::gate]].gates++;
    (n ? usage[device.nets[netlist::bulk]].n_bulks : usage[device.nets[netlist::bulk]].p_bulks)++;
  }

  std::vector<Port> ports;
  for (size_t i = 0; i < netlist.ports.size(); ++i) {
    const int net = netlist.port_nets[i];
    const Usage& use = usage[net];
    std::vector<Role> roles;
    if (p_devices > 0 && use.p_bulks == p_devices) roles.push_back(Role::nwell_bias);
    if (n_devices > 0 && use.n_bulks == n_devices) roles.push_back(Role::substrate_bias);
    if (use.p_channel > 0 && use.n_channel == 0 && use.gates == 0) roles.push_back(Role::power);
    if (use.n_channel > 0 && use.p_channel == 0 && use.gates == 0) roles.push_back(Role::ground);
    if (use.gates > 0 && use.n_channel == 0 && use.p_channel == 0) roles.push_back(Role::input);
    if (use.n_channel > 0 && use.p_channel > 0) roles.push_back(Role::output);

    const std::string& name = netlist.ports[i];
    if (roles.empty())
      throw LogicError(fmt::format("{}: port {} has no role", netlist.path, name));
    if (roles.size() > 1) {
      std::vector<std::string> names;
      for (Role role : roles) names.push_back(role_name(role));
      throw LogicError(fmt::format("{}: port {} has {} roles ({})", netlist.path, name,
                                   roles.size(), fmt::join(names, ", ")));
    }
    ports.push_back({name, net, roles.front()});
  }
  return ports;
}

// ----------------------------------------------------------------------------
// Channel-connected components
// ----------------------------------------------------------------------------
std::vector<Ccc> find_cccs(const Netlist& netlist, const std::vector<Port>& ports) {
  const int net_count = static_cast<int>(netlist.nets.size());
  const int device_count = static_cast<int>(netlist.devices.size());
  std::vector<bool> rail(net_count, false);
  std::vector<bool> output_port(net_count, false);
  for (const Port& port : ports) {
    if (port.role == Role::power || port.role == Role::ground) rail[port.net] = true;
    if (port.role == Role::output) output_port[port.net] = true;
  }

  // join devices through shared channel nets
  netlist::UnionFind groups(device_count);
  std::vector<int> first_on_net(net_count, -1);
  std::vector<bool> gate_net(net_count, false);
  for (int d = 0; d < device_count; ++d) {
    const auto& device = netlist.devices[d];
    gate_net[device.nets[netlist::gate]] = true;
    for (int t : {netlist::drain, netlist::source}) {
      const int net = device.nets[t];
      if (rail[net]) continue;
      if (first_on_net[net] < 0)
        first_on_net[net] = d;
      else
        groups.join(first_on_net[net], d);
    }
  }

  // collect in order of first device
  std::vector<Ccc> cccs;
  std::vector<int> ccc_of_root(device_count, -1);
  for (int d = 0; d < device_count; ++d) {
    const int root = groups.find(d);
    if (ccc_of_root[root] < 0) {
      ccc_of_root[root] = static_cast<int>(cccs.size());
      cccs.emplace_back();
    }
    cccs[ccc_of_root[root]].devices.push_back(d);
  }

  auto by_name = [&](std::vector<int>& nets) {
    std::sort(nets.begin(), nets.end(), [&](int a, int b) {
      return netlist.nets[a].name < netlist.nets[b].name;
    });
    nets.erase(std::unique(nets.begin(), nets.end()), nets.end());
  };
  for (Ccc& ccc : cccs) {
    for (int d : ccc.devices) {
      const auto& device = netlist.devices[d];
      ccc.inputs.push_back(device.nets[netlist::gate]);
      for (int t : {netlist::drain, netlist::source}) {
        const int net = device.nets[t];
        if (!rail[net] && (gate_net[net] || output_port[net])) ccc.outputs.push_back(net);
      }
    }
    by_name(ccc.inputs);
    by_name(ccc.outputs);
  }
  return cccs;
}

}  // namespace peel::logic
