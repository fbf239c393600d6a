// ----------------------------------------------------------------------------
// netlist.cpp : SPICE and CDL reader
// ----------------------------------------------------------------------------
#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <numeric>
#include <sstream>
#include <unordered_map>

#include <fmt/format.h>

namespace peel::netlist {

ParseError::ParseError(const std::string& file, int line, const std::string& message)
    : std::runtime_error(fmt::format("{}:{}: {}", file, line, message)),
      file_(file),
      line_(line) {}

// ----------------------------------------------------------------------------
// Union-find
// ----------------------------------------------------------------------------
UnionFind::UnionFind(int size) : parent_(size), rank_(size, 0) {
  std::iota(parent_.begin(), parent_.end(), 0);
}

int UnionFind::add() {
  parent_.push_back(size());
  rank_.push_back(0);
  return size() - 1;
}

int UnionFind::find(int item) {
  int root = item;
  while (parent_[root] != root) root = parent_[root];
  while (parent_[item] != root) {
    int next = parent_[item];
    parent_[item] = root;
    item = next;
  }
  return root;
}

bool UnionFind::join(int a, int b) {
  a = find(a);
  b = find(b);
  if (a == b) return false;
  if (rank_[a] < rank_[b]) std::swap(a, b);
  parent_[b] = a;
  if (rank_[a] == rank_[b]) ++rank_[a];
  return true;
}

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------
bool representative_before(const std::string& a, const std::string& b) {
  if (a.size() != b.size()) return a.size() < b.size();
  return a < b;
}

static std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool parse_spice_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  const char* begin = text.c_str();
  char* end = nullptr;
  double mantissa = std::strtod(begin, &end);
  if (end == begin || !std::isfinite(mantissa)) return false;

  std::string suffix = lower(std::string(end));
  double scale = 1.0;
  if (suffix.empty()) {
    scale = 1.0;
  } else if (suffix.rfind("meg", 0) == 0) {
    scale = 1e6;
    suffix.erase(0, 3);
  } else {
    switch (suffix[0]) {
      case 'f': scale = 1e-15; break;
      case 'p': scale = 1e-12; break;
      case 'n': scale = 1e-9;  break;
      case 'u': scale = 1e-6;  break;
      case 'm': scale = 1e-3;  break;
      case 'k': scale = 1e3;   break;
      case 'g': scale = 1e9;   break;
      case 't': scale = 1e12;  break;
      default:  return false;
    }
    suffix.erase(0, 1);
  }

  // a unit may follow the scale (10pF, 5kohm), nothing else may
  for (char c : suffix)
    if (!std::isalpha(static_cast<unsigned char>(c))) return false;
  value = mantissa * scale;
  return true;
}

int Netlist::find_piece(const std::string& name) const {
  auto it = std::find(pieces.begin(), pieces.end(), name);
  return it == pieces.end() ? -1 : static_cast<int>(it - pieces.begin());
}

int Netlist::find_net(const std::string& name) const {
  for (size_t i = 0; i < nets.size(); ++i)
    if (nets[i].name == name) return static_cast<int>(i);
  return -1;
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------
namespace {

struct Card {
  std::vector<std::string> tokens;
  int line = 0;
};

class Reader {
 public:
  Reader(const std::string& source, const std::string& cell) : source_(source), wanted_(cell) {
    netlist_.path = source;
  }

  void card(const Card& card);
  Netlist finish(int last_line);

 private:
  [[noreturn]] void fail(int line, const std::string& message) const {
    throw ParseError(source_, line, message);
  }
  int piece(const std::string& name);
  void device(const Card& card);
  void element(const Card& card, bool resistor);

  std::string source_;
  std::string wanted_;
  Netlist netlist_;
  std::unordered_map<std::string, int> piece_index_;
  bool inside_ = false;    // inside any subcircuit
  bool selected_ = false;  // inside the one being read
  bool found_ = false;
  int open_line_ = 0;
};

int Reader::piece(const std::string& name) {
  auto [it, added] = piece_index_.emplace(name, static_cast<int>(netlist_.pieces.size()));
  if (added) netlist_.pieces.push_back(name);
  return it->second;
}

void Reader::card(const Card& card) {
  const std::string& head = card.tokens.front();
  const std::string keyword = lower(head);

  // subcircuit boundaries
  if (keyword == ".subckt") {
    if (inside_) fail(card.line, "nested .subckt");
    if (card.tokens.size() < 2) fail(card.line, ".subckt without a name");
    inside_ = true;
    open_line_ = card.line;
    const std::string& name = card.tokens[1];
    selected_ = wanted_.empty() ? true : name == wanted_;
    if (!selected_) return;
    if (found_) fail(card.line, fmt::format("second subcircuit {}, name the cell to read", name));
    found_ = true;
    netlist_.cell = name;
    for (size_t i = 2; i < card.tokens.size(); ++i) {
      const std::string& port = card.tokens[i];
      if (port.find('=') != std::string::npos) break;
      if (std::find(netlist_.ports.begin(), netlist_.ports.end(), port) != netlist_.ports.end())
        fail(card.line, fmt::format("port {} listed twice", port));
      netlist_.ports.push_back(port);
      piece(port);
    }
    return;
  }
  if (keyword == ".ends") {
    if (!inside_) fail(card.line, ".ends without .subckt");
    inside_ = false;
    selected_ = false;
    return;
  }
  if (inside_ && !selected_) return;

  // top-level controls
  if (keyword[0] == '.') {
    if (!inside_ && (keyword == ".end" || keyword == ".global" || keyword == ".option" ||
                     keyword == ".options" || keyword == ".param"))
      return;
    fail(card.line, fmt::format("unknown card {}", head));
  }
  if (!inside_) fail(card.line, fmt::format("card {} outside .subckt", head));

  switch (keyword[0]) {
    case 'x':
    case 'm': device(card); break;
    case 'r': element(card, true); break;
    case 'c': element(card, false); break;
    default: fail(card.line, fmt::format("unknown card {}", head));
  }
}

void Reader::device(const Card& card) {
  const auto& tokens = card.tokens;
  size_t positional = 1;
  while (positional < tokens.size() && tokens[positional].find('=') == std::string::npos)
    ++positional;
  if (positional < 2) fail(card.line, fmt::format("device {} has no model", tokens[0]));

  // model decides the channel
  Device device;
  device.name = tokens[0];
  device.model = tokens[positional - 1];
  std::string base = lower(device.model);
  for (const std::string prefix : {"sky130_fd_pr__", "special_"})
    if (base.rfind(prefix, 0) == 0) base.erase(0, prefix.size());
  if (base.rfind("nfet", 0) == 0)
    device.channel = Channel::n;
  else if (base.rfind("pfet", 0) == 0)
    device.channel = Channel::p;
  else
    fail(card.line, fmt::format("device {} model {} is neither nfet nor pfet", device.name,
                                device.model));

  const size_t terminals = positional - 2;
  if (terminals < 4)
    fail(card.line, fmt::format("device {} has {} of 4 terminals (missing terminal)",
                                device.name, terminals));
  if (terminals > 4)
    fail(card.line, fmt::format("device {} has {} terminals, expected 4", device.name,
                                terminals));
  for (int t = 0; t < 4; ++t) device.pieces[t] = piece(tokens[1 + t]);

  // sizes
  // Unused parameters may hold words (topography=normal), but none may be
  // empty, because a cut card loses its values first.
  double mult = 1.0;
  bool has_width = false;
  bool has_length = false;
  for (size_t i = positional; i < tokens.size(); ++i) {
    const std::string& token = tokens[i];
    const size_t equals = token.find('=');
    if (equals == std::string::npos)
      fail(card.line, fmt::format("device {} has {} among its parameters, expected name=value",
                                  device.name, token));
    const std::string key = lower(token.substr(0, equals));
    const std::string text = token.substr(equals + 1);
    if (key.empty())
      fail(card.line, fmt::format("device {} has a parameter without a name ({})", device.name,
                                  token));
    if (text.empty())
      fail(card.line, fmt::format("device {} has no value for {}", device.name, key));

    double* target = key == "w"      ? &device.width
                     : key == "l"    ? &device.length
                     : key == "m"    ? &device.multiplier
                     : key == "mult" ? &mult
                                     : nullptr;
    if (!target) continue;
    if (!parse_spice_number(text, *target))
      fail(card.line, fmt::format("device {} has a bad value {}", device.name, token));
    if (*target <= 0.0)
      fail(card.line, fmt::format("device {} has {}, sizes must be positive", device.name, token));
    has_width = has_width || key == "w";
    has_length = has_length || key == "l";
  }
  if (!has_width || !has_length)
    fail(card.line, fmt::format("device {} gives no {}", device.name,
                                !has_width && !has_length ? "w or l"
                                : has_width               ? "l"
                                                          : "w"));
  device.multiplier *= mult;
  device.line = card.line;
  netlist_.devices.push_back(device);
}

void Reader::element(const Card& card, bool resistor) {
  const auto& tokens = card.tokens;
  const char* kind = resistor ? "resistor" : "capacitor";
  if (tokens.size() < 4)
    fail(card.line, fmt::format("{} {} needs two nodes and a value", kind, tokens[0]));

  Element element;
  element.name = tokens[0];
  element.line = card.line;
  std::string text = tokens[3];
  const size_t equals = text.find('=');
  if (equals != std::string::npos) text = text.substr(equals + 1);
  if (!parse_spice_number(text, element.value))
    fail(card.line, fmt::format("{} {} has a bad value {}", kind, tokens[0], tokens[3]));
  if (resistor && element.value < 0.0)
    fail(card.line, fmt::format("resistor {} is negative", tokens[0]));
  element.a = piece(tokens[1]);
  element.b = piece(tokens[2]);
  (resistor ? netlist_.resistors : netlist_.capacitors).push_back(element);
}

Netlist Reader::finish(int last_line) {
  if (inside_) fail(open_line_, ".subckt without .ends");
  if (!found_)
    fail(last_line, wanted_.empty() ? std::string("no .subckt")
                                    : fmt::format("no .subckt {}", wanted_));

  // merge resistor-joined pieces
  const int count = static_cast<int>(netlist_.pieces.size());
  UnionFind sets(count);
  for (const Element& r : netlist_.resistors) sets.join(r.a, r.b);

  // nets in order of first piece, so port nets come first
  std::vector<int> root_net(count, -1);
  netlist_.piece_net.assign(count, -1);
  for (int p = 0; p < count; ++p) {
    int root = sets.find(p);
    if (root_net[root] < 0) {
      root_net[root] = static_cast<int>(netlist_.nets.size());
      netlist_.nets.emplace_back();
    }
    netlist_.piece_net[p] = root_net[root];
    netlist_.nets[root_net[root]].pieces.push_back(p);
  }

  for (size_t i = 0; i < netlist_.ports.size(); ++i) {
    int net = netlist_.piece_net[piece_index_.at(netlist_.ports[i])];
    netlist_.port_nets.push_back(net);
    netlist_.nets[net].ports.push_back(static_cast<int>(i));
  }

  for (Net& net : netlist_.nets) {
    if (!net.ports.empty()) {
      net.name = netlist_.ports[net.ports.front()];
      continue;
    }
    net.name = netlist_.pieces[net.pieces.front()];
    for (int p : net.pieces)
      if (representative_before(netlist_.pieces[p], net.name)) net.name = netlist_.pieces[p];
  }

  for (Device& device : netlist_.devices)
    for (int t = 0; t < 4; ++t) device.nets[t] = netlist_.piece_net[device.pieces[t]];
  return std::move(netlist_);
}

std::vector<std::string> split(const std::string& text) {
  std::vector<std::string> tokens;
  std::istringstream stream(text);
  for (std::string token; stream >> token;) tokens.push_back(token);
  return tokens;
}

}  // namespace

Netlist parse_netlist(std::istream& in, const std::string& source, const std::string& cell) {
  Reader reader(source, cell);
  Card pending;
  int number = 0;
  bool after_card = false;

  for (std::string text; std::getline(in, text);) {
    ++number;
    if (!text.empty() && text.back() == '\r') text.pop_back();
    const size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos) continue;

    // comments, including CDL's *.PININFO
    if (text[first] == '*') continue;
    const size_t dollar = text.find('$');
    if (dollar != std::string::npos) text.erase(dollar);

    if (text[first] == '+') {
      if (!after_card) throw ParseError(source, number, "continuation without a card");
      auto more = split(text.substr(first + 1));
      pending.tokens.insert(pending.tokens.end(), more.begin(), more.end());
      continue;
    }

    if (after_card) reader.card(pending);
    pending.tokens = split(text);
    pending.line = number;
    after_card = !pending.tokens.empty();
  }
  if (after_card) reader.card(pending);
  return reader.finish(number);
}

Netlist read_netlist(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw ParseError(path, 0, "cannot open netlist");
  return parse_netlist(in, path, cell);
}

}  // namespace peel::netlist
