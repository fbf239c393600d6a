// ----------------------------------------------------------------------------
// verilog.cpp : reader of mapped gate-level Verilog netlists
// ----------------------------------------------------------------------------
#include "netlist/verilog.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include "netlist/netlist.h"

namespace peel::netlist {

namespace {

struct Token {
  std::string text;
  int         line = 0;
};

bool identifier_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool identifier_part(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

// identifiers and single punctuation marks, comments dropped
std::vector<Token> tokens_of(const std::string& text, const std::string& source) {
  std::vector<Token> tokens;
  int line = 1;
  std::size_t at = 0;
  while (at < text.size()) {
    char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (text.compare(at, 2, "//") == 0) {
      at = text.find('\n', at);
      if (at == std::string::npos) at = text.size();
    } else if (text.compare(at, 2, "/*") == 0) {
      std::size_t end = text.find("*/", at + 2);
      if (end == std::string::npos) throw ParseError(source, line, "comment is not closed");
      for (std::size_t k = at; k < end; ++k) line += text[k] == '\n';
      at = end + 2;
    } else if (identifier_start(c)) {
      std::size_t end = at;
      while (end < text.size() && identifier_part(text[end])) ++end;
      tokens.push_back({text.substr(at, end - at), line});
      at = end;
    } else if (std::string("(),;.=[]{}:").find(c) != std::string::npos) {
      tokens.push_back({std::string(1, c), line});
      ++at;
    } else if (c == '\\') {
      throw ParseError(source, line, "escaped identifier; map with plain names (rename -enumerate)");
    } else {
      throw ParseError(source, line, std::string("unexpected character '") + c + "'");
    }
  }
  return tokens;
}

class Parser {
 public:
  Parser(std::vector<Token> tokens, std::string source)
      : tokens_(std::move(tokens)), source_(std::move(source)) {}

  GateModule module() {
    expect("module");
    GateModule result;
    result.name = name("module name");
    expect("(");
    if (peek() != ")") {
      result.ports.push_back(name("port"));
      while (accept(",")) result.ports.push_back(name("port"));
    }
    expect(")");
    expect(";");

    std::set<std::string> names(result.ports.begin(), result.ports.end());
    std::set<std::string> instances;
    while (peek() != "endmodule") {
      int line = current_line();
      std::string word = name("statement");
      if (word == "input" || word == "output" || word == "inout") {
        for (const auto& port : name_list()) {
          if (!names.count(port))
            throw ParseError(source_, line, "direction of " + port + ", which is no port");
          if (!result.directions.emplace(port, word).second)
            throw ParseError(source_, line, "second direction of " + port);
        }
      } else if (word == "wire") {
        for (const auto& wire : name_list()) {
          result.wires.push_back(wire);
          names.insert(wire);
        }
      } else if (word == "assign" || word == "reg" || word == "always" || word == "module") {
        throw ParseError(source_, line, "'" + word + "' in a mapped netlist");
      } else {
        GateInstance instance;
        instance.cell = word;
        instance.line = line;
        instance.name = name("instance name");
        if (!instances.insert(instance.name).second)
          throw ParseError(source_, line, "instance " + instance.name + " appears twice");
        expect("(");
        if (peek() != ")") {
          do {
            expect(".");
            std::string pin = name("pin");
            expect("(");
            std::string net = peek() == ")" ? "" : name("net");
            expect(")");
            for (const auto& [seen, ignored] : instance.pins)
              if (seen == pin)
                throw ParseError(source_, line, instance.name + " connects pin " + pin + " twice");
            instance.pins.emplace_back(pin, net);
          } while (accept(","));
        }
        expect(")");
        expect(";");
        result.instances.push_back(std::move(instance));
      }
    }
    expect("endmodule");
    if (at_ < tokens_.size())
      throw ParseError(source_, tokens_[at_].line, "text after endmodule");

    // every port has a direction, every net a declaration
    for (const auto& port : result.ports)
      if (!result.directions.count(port))
        throw ParseError(source_, 1, "port " + port + " has no direction");
    for (const auto& instance : result.instances)
      for (const auto& [pin, net] : instance.pins)
        if (!net.empty() && !names.count(net))
          throw ParseError(source_, instance.line,
                           instance.name + "." + pin + " names undeclared net " + net);
    return result;
  }

 private:
  std::vector<std::string> name_list() {
    std::vector<std::string> names = {name("net")};
    while (accept(",")) names.push_back(name("net"));
    expect(";");
    return names;
  }

  const std::string& peek() const {
    static const std::string end;
    return at_ < tokens_.size() ? tokens_[at_].text : end;
  }

  int current_line() const {
    if (at_ < tokens_.size()) return tokens_[at_].line;
    return tokens_.empty() ? 1 : tokens_.back().line;
  }

  bool accept(const std::string& text) {
    if (peek() != text) return false;
    ++at_;
    return true;
  }

  void expect(const std::string& text) {
    if (!accept(text))
      throw ParseError(source_, current_line(),
                       "expected '" + text + "', found '" + (peek().empty() ? "end of file" : peek()) + "'");
  }

  std::string name(const std::string& what) {
    const std::string& text = peek();
    if (text.empty() || !identifier_start(text[0]))
      throw ParseError(source_, current_line(),
                       "expected " + what + ", found '" + (text.empty() ? "end of file" : text) + "'");
    return tokens_[at_++].text;
  }

  std::vector<Token> tokens_;
  std::string        source_;
  std::size_t        at_ = 0;
};

}  // namespace

std::string GateInstance::net(const std::string& pin) const {
  for (const auto& [name, net] : pins)
    if (name == pin) return net;
  return "";
}

const GateInstance* GateModule::instance(const std::string& wanted) const {
  for (const auto& gate : instances)
    if (gate.name == wanted) return &gate;
  return nullptr;
}

GateModule parse_gate_netlist(const std::string& text, const std::string& source) {
  Parser parser(tokens_of(text, source), source);
  return parser.module();
}

GateModule read_gate_netlist(const std::filesystem::path& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  return parse_gate_netlist(text.str(), file.string());
}

}  // namespace peel::netlist
