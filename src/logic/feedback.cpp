// ----------------------------------------------------------------------------
// feedback.cpp : feedback loops between channel-connected components
// ----------------------------------------------------------------------------
#include "logic/feedback.h"

#include <algorithm>

namespace peel::logic {

std::vector<std::vector<int>> feedback_loops(const netlist::Netlist& netlist,
                                             const std::vector<Ccc>& cccs) {
  const int count = static_cast<int>(cccs.size());

  // CCCs gated by each net
  std::vector<std::vector<int>> gated(netlist.nets.size());
  for (int c = 0; c < count; ++c)
    for (int net : cccs[c].inputs) gated[net].push_back(c);

  // reach[a][b]: a path of one or more gate edges leads from a to b
  std::vector<std::vector<char>> reach(count, std::vector<char>(count, 0));
  for (int from = 0; from < count; ++from) {
    std::vector<int> pending{from};
    while (!pending.empty()) {
      const int at = pending.back();
      pending.pop_back();
      for (int net : cccs[at].outputs)
        for (int next : gated[net]) {
          if (reach[from][next]) continue;
          reach[from][next] = 1;
          pending.push_back(next);
        }
    }
  }

  // group CCCs on a common cycle, then keep the nets joining the group
  std::vector<std::vector<int>> loops;
  std::vector<bool> grouped(count, false);
  for (int first = 0; first < count; ++first) {
    if (grouped[first] || !reach[first][first]) continue;
    std::vector<bool> member(count, false);
    for (int c = 0; c < count; ++c)
      if (reach[first][c] && reach[c][first]) member[c] = grouped[c] = true;

    std::vector<int> nets;
    for (int c = 0; c < count; ++c) {
      if (!member[c]) continue;
      for (int net : cccs[c].outputs)
        for (int next : gated[net])
          if (member[next]) nets.push_back(net);
    }
    std::sort(nets.begin(), nets.end(), [&](int a, int b) {
      return netlist.nets[a].name < netlist.nets[b].name;
    });
    nets.erase(std::unique(nets.begin(), nets.end()), nets.end());
    loops.push_back(std::move(nets));
  }

  std::sort(loops.begin(), loops.end(), [&](const auto& a, const auto& b) {
    return netlist.nets[a.front()].name < netlist.nets[b.front()].name;
  });
  return loops;
}

}  // namespace peel::logic
