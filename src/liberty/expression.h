// ----------------------------------------------------------------------------
// expression.h : Liberty boolean expressions
// ----------------------------------------------------------------------------
#pragma once
#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace peel::liberty {

// Operators from tightest: ! and postfix ', then ^, then & * and a space
// between operands, then | +. Constants 0 and 1. This is OpenSTA's order.
class Expression {
 public:
  static Expression parse(const std::string& text);

  bool evaluate(const std::map<std::string, bool>& values) const;
  const std::set<std::string>& variables() const { return variables_; }
  const std::string& text() const { return text_; }

  struct Node {
    char op = 0;  // 'v' variable, 'c' constant, '!', '&', '|', '^'
    std::string name;
    bool constant = false;
    std::unique_ptr<Node> left;
    std::unique_ptr<Node> right;
  };

 private:
  std::string text_;
  std::shared_ptr<Node> root_;
  std::set<std::string> variables_;
};

// Every assignment of the listed variables, first variable as the most
// significant bit. A variable of the expressions that is not listed throws.
std::vector<std::map<std::string, bool>> all_vectors(const std::vector<std::string>& variables);

// true when every vector that satisfies `condition` satisfies `target`
bool implies(const Expression& condition, const Expression& target);

}  // namespace peel::liberty
