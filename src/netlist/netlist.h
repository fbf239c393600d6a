// ----------------------------------------------------------------------------
// netlist.h : transistor netlist reader and merged nets
// ----------------------------------------------------------------------------
#pragma once
#include <array>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace peel::netlist {

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------
// what() reads "FILE:LINE: message"
class ParseError : public std::runtime_error {
 public:
  ParseError(const std::string& file, int line, const std::string& message);
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  std::string file_;
  int line_;
};

// ----------------------------------------------------------------------------
// Union-find
// ----------------------------------------------------------------------------
class UnionFind {
 public:
  explicit UnionFind(int size = 0);
  int add();
  int find(int item);
  bool join(int a, int b);
  int size() const { return static_cast<int>(parent_.size()); }

 private:
  std::vector<int> parent_;
  std::vector<int> rank_;
};

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------
enum class Channel { n, p };

enum Terminal { drain = 0, gate = 1, source = 2, bulk = 3 };

struct Device {
  std::string name;
  std::string model;
  Channel channel = Channel::n;
  std::array<int, 4> pieces{};  // drain gate source bulk
  std::array<int, 4> nets{};
  double width = 0.0;
  double length = 0.0;
  double multiplier = 1.0;
  int line = 0;
};

struct Element {
  std::string name;
  int a = 0;  // pieces
  int b = 0;
  double value = 0.0;  // ohm or farad
  int line = 0;
};

struct Net {
  std::string name;
  std::vector<int> pieces;
  std::vector<int> ports;  // subckt port indices on this net
};

struct Netlist {
  std::string path;
  std::string cell;
  std::vector<std::string> ports;
  std::vector<int> port_nets;

  std::vector<std::string> pieces;
  std::vector<int> piece_net;
  std::vector<Net> nets;

  std::vector<Device> devices;
  std::vector<Element> resistors;
  std::vector<Element> capacitors;

  int find_piece(const std::string& name) const;  // -1 if absent
  int find_net(const std::string& name) const;    // by merged name, -1 if absent
};

// cell empty: the file must hold exactly one subcircuit
Netlist read_netlist(const std::string& path, const std::string& cell = "");
Netlist parse_netlist(std::istream& in, const std::string& source,
                      const std::string& cell = "");

// shortest name, then alphabetical
bool representative_before(const std::string& a, const std::string& b);

// SPICE number with optional scale suffix (f p n u m k meg g t)
bool parse_spice_number(const std::string& text, double& value);

}  // namespace peel::netlist
