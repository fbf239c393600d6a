// ----------------------------------------------------------------------------
// expression.cpp : Liberty boolean expressions
// ----------------------------------------------------------------------------
#include "liberty/expression.h"

#include <cctype>

namespace peel::liberty {

namespace {

using Node = Expression::Node;

class ExpressionParser {
 public:
  explicit ExpressionParser(const std::string& text) : text_(text) {}

  std::unique_ptr<Node> parse(std::set<std::string>& variables) {
    variables_ = &variables;
    auto node = parse_or();
    skip();
    if (pos_ < text_.size()) fail("unexpected '" + std::string(1, text_[pos_]) + "'");
    return node;
  }

 private:
  [[noreturn]] void fail(const std::string& message) const {
    throw std::runtime_error("expression \"" + text_ + "\" at " + std::to_string(pos_ + 1) + ": " + message);
  }

  void skip() {
    while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
  }

  static std::unique_ptr<Node> binary(char op, std::unique_ptr<Node> left, std::unique_ptr<Node> right) {
    auto node = std::make_unique<Node>();
    node->op = op;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  bool starts_operand() {
    skip();
    if (pos_ >= text_.size()) return false;
    char c = text_[pos_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  std::unique_ptr<Node> parse_or() {
    auto left = parse_and();
    while (true) {
      skip();
      if (pos_ < text_.size() && (text_[pos_] == '|' || text_[pos_] == '+')) {
        ++pos_;
        left = binary('|', std::move(left), parse_and());
      } else {
        return left;
      }
    }
  }

  // a space between two operands is an AND
  std::unique_ptr<Node> parse_and() {
    auto left = parse_xor();
    while (true) {
      skip();
      if (pos_ < text_.size() && (text_[pos_] == '&' || text_[pos_] == '*')) {
        ++pos_;
        left = binary('&', std::move(left), parse_xor());
      } else if (starts_operand()) {
        left = binary('&', std::move(left), parse_xor());
      } else {
        return left;
      }
    }
  }

  std::unique_ptr<Node> parse_xor() {
    auto left = parse_unary();
    while (true) {
      skip();
      if (pos_ < text_.size() && text_[pos_] == '^') {
        ++pos_;
        left = binary('^', std::move(left), parse_unary());
      } else {
        return left;
      }
    }
  }

  std::unique_ptr<Node> parse_unary() {
    skip();
    if (pos_ >= text_.size()) fail("operand missing");
    std::unique_ptr<Node> node;
    char c = text_[pos_];
    if (c == '!') {
      ++pos_;
      node = std::make_unique<Node>();
      node->op = '!';
      node->left = parse_unary();
      return node;
    }
    if (c == '(') {
      ++pos_;
      node = parse_or();
      skip();
      if (pos_ >= text_.size() || text_[pos_] != ')') fail("')' missing");
      ++pos_;
    } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
      size_t begin = pos_;
      while (pos_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_' ||
              text_[pos_] == '[' || text_[pos_] == ']' || text_[pos_] == '.'))
        ++pos_;
      std::string name = text_.substr(begin, pos_ - begin);
      node = std::make_unique<Node>();
      if (name == "0" || name == "1") {
        node->op = 'c';
        node->constant = name == "1";
      } else {
        node->op = 'v';
        node->name = name;
        variables_->insert(name);
      }
    } else {
      fail("unexpected '" + std::string(1, c) + "'");
    }

    // postfix complement, repeatable
    while (true) {
      skip();
      if (pos_ < text_.size() && text_[pos_] == '\'') {
        ++pos_;
        auto inverted = std::make_unique<Node>();
        inverted->op = '!';
        inverted->left = std::move(node);
        node = std::move(inverted);
      } else {
        return node;
      }
    }
  }

  const std::string& text_;
  size_t pos_ = 0;
  std::set<std::string>* variables_ = nullptr;
};

bool evaluate_node(const Node& node, const std::map<std::string, bool>& values, const std::string& text) {
  switch (node.op) {
    case 'c':
      return node.constant;
    case 'v': {
      auto found = values.find(node.name);
      if (found == values.end())
        throw std::runtime_error("expression \"" + text + "\": no value for " + node.name);
      return found->second;
    }
    case '!':
      return !evaluate_node(*node.left, values, text);
    case '&':
      return evaluate_node(*node.left, values, text) && evaluate_node(*node.right, values, text);
    case '|':
      return evaluate_node(*node.left, values, text) || evaluate_node(*node.right, values, text);
    case '^':
      return evaluate_node(*node.left, values, text) != evaluate_node(*node.right, values, text);
  }
  throw std::runtime_error("expression \"" + text + "\": bad node");
}

}  // namespace

Expression Expression::parse(const std::string& text) {
  Expression expression;
  expression.text_ = text;
  bool blank = true;
  for (char c : text)
    if (!std::isspace(static_cast<unsigned char>(c))) blank = false;
  if (blank) throw std::runtime_error("empty expression");
  expression.root_ = ExpressionParser(text).parse(expression.variables_);
  return expression;
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const {
  return evaluate_node(*root_, values, text_);
}

std::vector<std::map<std::string, bool>> all_vectors(const std::vector<std::string>& variables) {
  if (variables.size() > 20) throw std::runtime_error("too many variables for a truth table");
  std::vector<std::map<std::string, bool>> vectors;
  size_t count = size_t{1} << variables.size();
  for (size_t code = 0; code < count; ++code) {
    std::map<std::string, bool> vector;
    for (size_t bit = 0; bit < variables.size(); ++bit)
      vector[variables[bit]] = (code >> (variables.size() - 1 - bit)) & 1;
    vectors.push_back(std::move(vector));
  }
  return vectors;
}

bool implies(const Expression& condition, const Expression& target) {
  std::set<std::string> names = condition.variables();
  names.insert(target.variables().begin(), target.variables().end());
  for (const auto& vector : all_vectors({names.begin(), names.end()}))
    if (condition.evaluate(vector) && !target.evaluate(vector)) return false;
  return true;
}

}  // namespace peel::liberty
