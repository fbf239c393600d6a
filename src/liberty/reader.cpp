// ----------------------------------------------------------------------------
// reader.cpp : Liberty parser and library queries
// ----------------------------------------------------------------------------
#include "liberty/reader.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

namespace peel::liberty {

namespace {

std::string where(const std::string& file, int line) {
  return line > 0 ? file + ":" + std::to_string(line) : file;
}

std::string trim(const std::string& text) {
  size_t begin = 0;
  size_t end = text.size();
  while (begin < end && std::isspace(static_cast<unsigned char>(text[begin]))) ++begin;
  while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
  return text.substr(begin, end - begin);
}

bool parse_double(const std::string& text, double& value) {
  std::string body = trim(text);
  if (body.empty()) return false;
  const char* start = body.c_str();
  char* stop = nullptr;
  errno = 0;
  value = std::strtod(start, &stop);
  return errno == 0 && stop == start + body.size() && std::isfinite(value);
}

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------
class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  Group parse() {
    skip_blank();
    if (at_end()) fail("empty file, no library group");
    Group library;
    bool is_group = statement(nullptr, &library);
    if (!is_group) fail("the file must hold one library group");
    skip_blank();
    if (!at_end()) fail("text after the end of the library group");
    return library;
  }

 private:
  bool at_end() const { return pos_ >= text_.size(); }
  char peek() const { return at_end() ? '\0' : text_[pos_]; }

  [[noreturn]] void fail(const std::string& message) const {
    throw LibertyError(file_, line_, message);
  }

  void advance() {
    if (text_[pos_] == '\n') ++line_;
    ++pos_;
  }

  // a backslash before the end of a line joins the lines
  bool continuation() {
    size_t look = pos_ + 1;
    while (look < text_.size() && (text_[look] == ' ' || text_[look] == '\t' || text_[look] == '\r')) ++look;
    if (look < text_.size() && text_[look] == '\n') {
      pos_ = look + 1;
      ++line_;
      return true;
    }
    return false;
  }

  // spaces, comments and continuations, and newlines when asked
  void skip(bool newlines) {
    while (!at_end()) {
      char c = text_[pos_];
      if (c == '\n') {
        if (!newlines) return;
        advance();
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
        ++pos_;
      } else if (c == '\\') {
        if (!continuation()) return;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int opened = line_;
        pos_ += 2;
        while (!at_end() && !(text_[pos_] == '*' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/')) advance();
        if (at_end()) throw LibertyError(file_, opened, "comment never closed");
        pos_ += 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (!at_end() && text_[pos_] != '\n') ++pos_;
      } else {
        return;
      }
    }
  }
  void skip_blank() { skip(true); }
  void skip_inline() { skip(false); }

  static bool word_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' ||
           c == '+' || c == '[' || c == ']' || c == '!' || c == '\'' || c == '*' || c == '&' ||
           c == '|' || c == '^' || c == '$' || c == '<' || c == '>' || c == '=' || c == '@' || c == '#';
  }

  std::string word() {
    size_t begin = pos_;
    while (!at_end() && word_char(text_[pos_])) ++pos_;
    return text_.substr(begin, pos_ - begin);
  }

  std::string quoted() {
    int opened = line_;
    ++pos_;
    std::string value;
    while (true) {
      if (at_end() || text_[pos_] == '\n') throw LibertyError(file_, opened, "string never closed");
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return value;
      }
      if (c == '\\') {
        if (continuation()) continue;
        if (pos_ + 1 < text_.size() && text_[pos_ + 1] != '\n') {
          value += text_[pos_ + 1];
          pos_ += 2;
          continue;
        }
      }
      value += c;
      ++pos_;
    }
  }

  // argument list after '(' up to and including ')'
  std::vector<std::string> arguments() {
    std::vector<std::string> args;
    ++pos_;
    skip_blank();
    if (peek() == ')') {
      ++pos_;
      return args;
    }
    while (true) {
      skip_blank();
      std::string arg;
      if (peek() == '"') {
        arg = quoted();
      } else {
        size_t begin = pos_;
        while (!at_end() && text_[pos_] != ',' && text_[pos_] != ')' && text_[pos_] != '\n' &&
               text_[pos_] != '{' && text_[pos_] != '}' && text_[pos_] != ';' && text_[pos_] != '"')
          ++pos_;
        arg = trim(text_.substr(begin, pos_ - begin));
        if (arg.empty()) fail("empty argument");
      }
      args.push_back(arg);
      skip_blank();
      if (peek() == ',') {
        ++pos_;
        continue;
      }
      if (peek() == ')') {
        ++pos_;
        return args;
      }
      fail(std::string("expected ',' or ')' in argument list, found '") + peek() + "'");
    }
  }

  // one statement into parent, or into `library` at the top; true for a group
  bool statement(Group* parent, Group* library) {
    int line = line_;
    std::string name = word();
    if (name.empty()) fail(std::string("expected a name, found '") + peek() + "'");
    skip_inline();

    // simple attribute
    if (peek() == ':') {
      if (!parent) fail("a simple attribute outside the library group");
      ++pos_;
      skip_inline();
      std::string value;
      if (peek() == '"') {
        value = quoted();
      } else {
        size_t begin = pos_;
        while (!at_end() && text_[pos_] != ';' && text_[pos_] != '\n' && text_[pos_] != '}') ++pos_;
        value = trim(text_.substr(begin, pos_ - begin));
      }
      if (value.empty()) fail("attribute " + name + " has no value");
      skip_inline();
      if (peek() == ';') {
        ++pos_;
      } else if (!(at_end() || peek() == '\n' || peek() == '}')) {
        fail("expected ';' after the value of " + name);
      }
      parent->attributes.push_back({name, {value}, false, line});
      return false;
    }

    if (peek() != '(') fail("expected ':' or '(' after " + name);
    std::vector<std::string> args = arguments();
    skip_inline();

    // complex attribute
    if (peek() == ';' || peek() == '\n' || at_end()) {
      if (peek() == ';') ++pos_;
      if (!parent) fail("a complex attribute outside the library group");
      parent->attributes.push_back({name, std::move(args), true, line});
      return false;
    }

    // group
    if (peek() != '{') fail("expected ';' or '{' after " + name + " (...)");
    ++pos_;
    Group group;
    group.type = name;
    group.args = std::move(args);
    group.line = line;
    while (true) {
      skip_blank();
      if (at_end()) throw LibertyError(file_, line, "group " + name + " never closed");
      if (peek() == '}') {
        ++pos_;
        break;
      }
      if (peek() == ';') {
        ++pos_;
        continue;
      }
      statement(&group, nullptr);
    }
    skip_inline();
    if (peek() == ';') ++pos_;
    if (parent)
      parent->groups.push_back(std::move(group));
    else
      *library = std::move(group);
    return true;
  }

  const std::string& text_;
  const std::string& file_;
  size_t pos_ = 0;
  int line_ = 1;
};

// unit strings such as "1ns" or "10ps"
double scaled_unit(const std::string& text, const std::string& unit, double factor, bool& ok) {
  std::string body = trim(text);
  if (body.size() < unit.size()) return ok = false, 0.0;
  std::string tail = body.substr(body.size() - unit.size());
  for (char& c : tail) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (tail != unit) return ok = false, 0.0;
  double multiple = 0;
  if (!parse_double(body.substr(0, body.size() - unit.size()), multiple)) return ok = false, 0.0;
  ok = true;
  return multiple * factor;
}

}  // namespace

// ----------------------------------------------------------------------------
// Errors and tree queries
// ----------------------------------------------------------------------------
LibertyError::LibertyError(const std::string& file, int line, const std::string& message)
    : std::runtime_error(where(file, line) + ": " + message), file_(file), line_(line) {}

const Attribute* Group::find(const std::string& name) const {
  for (const Attribute& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

const Group* Group::child(const std::string& type, const std::string& arg) const {
  for (const Group& group : groups)
    if (group.type == type && !group.args.empty() && group.args[0] == arg) return &group;
  return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> found;
  for (const Group& group : groups)
    if (group.type == type) found.push_back(&group);
  return found;
}

Group parse_liberty(const std::string& text, const std::string& file) {
  return Parser(text, file).parse();
}

std::vector<double> parse_number_list(const std::vector<std::string>& args, const std::string& file,
                                      int line) {
  std::vector<double> numbers;
  for (const std::string& arg : args) {
    size_t begin = 0;
    while (begin <= arg.size()) {
      size_t end = arg.find(',', begin);
      if (end == std::string::npos) end = arg.size();
      std::string item = trim(arg.substr(begin, end - begin));
      double value = 0;
      if (!parse_double(item, value))
        throw LibertyError(file, line, "'" + item + "' is not a number");
      numbers.push_back(value);
      begin = end + 1;
    }
  }
  return numbers;
}

// ----------------------------------------------------------------------------
// Library: reading
// ----------------------------------------------------------------------------
Library Library::read_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw LibertyError(path, 0, "cannot open");
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return read_text(buffer.str(), path);
}

Library Library::read_text(const std::string& text, const std::string& file) {
  Library library;
  library.file_ = file;
  library.root_ = parse_liberty(text, file);
  if (library.root_.type != "library")
    throw LibertyError(file, library.root_.line, "top group is " + library.root_.type + ", not library");
  return library;
}

// ----------------------------------------------------------------------------
// Library: header facts
// ----------------------------------------------------------------------------
double Library::number(const Attribute& attribute) const {
  double value = 0;
  if (attribute.values.size() != 1 || !parse_double(attribute.values[0], value))
    throw LibertyError(file_, attribute.line, attribute.name + " is not a number");
  return value;
}

double Library::header_number(const std::string& name) const {
  const Attribute* attribute = root_.find(name);
  if (!attribute) throw LibertyError(file_, 0, "library " + this->name() + " has no " + name);
  return number(*attribute);
}

std::string Library::header_string(const std::string& name) const {
  const Attribute* attribute = root_.find(name);
  if (!attribute || attribute->values.empty())
    throw LibertyError(file_, 0, "library " + this->name() + " has no " + name);
  return attribute->values[0];
}

std::string Library::name() const {
  if (root_.args.empty()) throw LibertyError(file_, root_.line, "library group has no name");
  return root_.args[0];
}

std::string Library::time_unit() const { return header_string("time_unit"); }
std::string Library::voltage_unit() const { return header_string("voltage_unit"); }

std::string Library::capacitive_load_unit() const {
  const Attribute* attribute = root_.find("capacitive_load_unit");
  if (!attribute || attribute->values.size() != 2)
    throw LibertyError(file_, attribute ? attribute->line : 0,
                       "library " + name() + " has no capacitive_load_unit (value, unit)");
  return attribute->values[0] + attribute->values[1];
}

double Library::time_unit_ns() const {
  std::string unit = time_unit();
  bool ok = false;
  double value = scaled_unit(unit, "ns", 1.0, ok);
  if (!ok) value = scaled_unit(unit, "ps", 1e-3, ok);
  if (!ok) value = scaled_unit(unit, "us", 1e3, ok);
  if (!ok) throw LibertyError(file_, root_.find("time_unit")->line, "time_unit '" + unit + "' not understood");
  return value;
}

double Library::capacitance_unit_pf() const {
  const Attribute* attribute = root_.find("capacitive_load_unit");
  std::string unit = capacitive_load_unit();
  double multiple = 0;
  if (!parse_double(attribute->values[0], multiple))
    throw LibertyError(file_, attribute->line, "capacitive_load_unit value is not a number");
  std::string scale = trim(attribute->values[1]);
  for (char& c : scale) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (scale == "pf") return multiple;
  if (scale == "ff") return multiple * 1e-3;
  throw LibertyError(file_, attribute->line, "capacitive_load_unit '" + unit + "' not understood");
}

double Library::voltage_unit_volts() const {
  std::string unit = voltage_unit();
  bool ok = false;
  double value = scaled_unit(unit, "mv", 1e-3, ok);
  if (!ok) value = scaled_unit(unit, "v", 1.0, ok);
  if (!ok) throw LibertyError(file_, root_.find("voltage_unit")->line, "voltage_unit '" + unit + "' not understood");
  return value;
}

double Library::nom_voltage() const { return header_number("nom_voltage"); }
double Library::nom_temperature() const { return header_number("nom_temperature"); }
double Library::nom_process() const { return header_number("nom_process"); }
double Library::slew_derate_from_library() const { return header_number("slew_derate_from_library"); }
double Library::default_max_transition() const { return header_number("default_max_transition"); }

OperatingConditions Library::operating_conditions() const {
  std::vector<const Group*> groups = root_.children("operating_conditions");
  if (groups.empty()) throw LibertyError(file_, 0, "library " + name() + " has no operating_conditions");
  const Group* chosen = groups[0];
  if (const Attribute* preferred = root_.find("default_operating_conditions")) {
    chosen = root_.child("operating_conditions", preferred->values[0]);
    if (!chosen)
      throw LibertyError(file_, preferred->line,
                         "default_operating_conditions " + preferred->values[0] + " is not defined");
  } else if (groups.size() > 1) {
    throw LibertyError(file_, 0, "several operating_conditions and no default_operating_conditions");
  }

  OperatingConditions conditions;
  conditions.name = chosen->first_arg();
  auto value = [&](const std::string& key) {
    const Attribute* attribute = chosen->find(key);
    if (!attribute)
      throw LibertyError(file_, chosen->line, "operating_conditions " + conditions.name + " has no " + key);
    return number(*attribute);
  };
  conditions.voltage = value("voltage");
  conditions.process = value("process");
  conditions.temperature = value("temperature");
  return conditions;
}

std::map<std::string, double> Library::voltage_map() const {
  std::map<std::string, double> map;
  for (const Attribute& attribute : root_.attributes) {
    if (attribute.name != "voltage_map") continue;
    double value = 0;
    if (attribute.values.size() != 2 || !parse_double(attribute.values[1], value))
      throw LibertyError(file_, attribute.line, "voltage_map needs a name and a number");
    map[attribute.values[0]] = value;
  }
  return map;
}

double Library::voltage_of(const std::string& supply) const {
  std::map<std::string, double> map = voltage_map();
  auto found = map.find(supply);
  if (found == map.end()) throw LibertyError(file_, 0, "library " + name() + " has no voltage_map for " + supply);
  return found->second;
}

ThresholdPct Library::thresholds() const {
  ThresholdPct thresholds;
  thresholds.input_rise = header_number("input_threshold_pct_rise");
  thresholds.input_fall = header_number("input_threshold_pct_fall");
  thresholds.output_rise = header_number("output_threshold_pct_rise");
  thresholds.output_fall = header_number("output_threshold_pct_fall");
  thresholds.slew_lower_rise = header_number("slew_lower_threshold_pct_rise");
  thresholds.slew_lower_fall = header_number("slew_lower_threshold_pct_fall");
  thresholds.slew_upper_rise = header_number("slew_upper_threshold_pct_rise");
  thresholds.slew_upper_fall = header_number("slew_upper_threshold_pct_fall");
  return thresholds;
}

std::vector<double> Library::driver_waveform_slews() const {
  for (const Group* waveform : root_.children("normalized_driver_waveform")) {
    const Attribute* index = waveform->find("index_1");
    if (!index) throw LibertyError(file_, waveform->line, "normalized_driver_waveform has no index_1");
    return parse_number_list(index->values, file_, index->line);
  }
  throw LibertyError(file_, 0, "library " + name() + " has no normalized_driver_waveform");
}

Header Library::header() const {
  auto require = [&](double scale, const std::string& what) {
    if (std::abs(scale - 1.0) > 1e-12)
      throw LibertyError(file_, 0, what + " unit is not the writer's (1ns, 1V, 1pf)");
  };
  require(time_unit_ns(), "time");
  require(voltage_unit_volts(), "voltage");
  require(capacitance_unit_pf(), "capacitance");

  Header header;
  header.library = name();
  const std::string prefix = "peel_arcs__";
  if (header.library.rfind(prefix, 0) == 0) {
    std::string rest = header.library.substr(prefix.size());
    header.corner = rest.substr(0, rest.find("__"));
  }
  header.nom_voltage = nom_voltage();
  header.nom_temperature = nom_temperature();
  header.nom_process = nom_process();
  header.operating_conditions = operating_conditions();
  header.thresholds = thresholds();
  header.slew_derate = slew_derate_from_library();
  header.default_max_transition = default_max_transition();
  header.voltage_map = voltage_map();
  header.waveform_slews = driver_waveform_slews();
  return header;
}

// ----------------------------------------------------------------------------
// Library: cells
// ----------------------------------------------------------------------------
std::vector<std::string> Library::cell_names() const {
  std::vector<std::string> names;
  for (const Group& group : root_.groups)
    if (group.type == "cell") names.push_back(group.first_arg());
  return names;
}

const Group* Library::find_cell(const std::string& cell) const { return root_.child("cell", cell); }

Cell Library::cell(const std::string& cell) const {
  const Group* group = find_cell(cell);
  if (!group) throw LibertyError(file_, 0, "library " + name() + " has no cell " + cell);
  return convert_cell(*group);
}

std::vector<Cell> Library::cells() const {
  std::vector<Cell> cells;
  for (const Group& group : root_.groups)
    if (group.type == "cell") cells.push_back(convert_cell(group));
  return cells;
}

Table Library::convert_table(const Group& group) const {
  Table table;
  if (const Attribute* index = group.find("index_1")) table.index_1 = parse_number_list(index->values, file_, index->line);
  if (const Attribute* index = group.find("index_2")) table.index_2 = parse_number_list(index->values, file_, index->line);
  const Attribute* values = group.find("values");
  if (!values) throw LibertyError(file_, group.line, group.type + " has no values");

  size_t rows = table.index_1.empty() ? 1 : table.index_1.size();
  size_t columns = table.index_2.empty() ? 1 : table.index_2.size();
  if (table.index_1.empty() && !table.index_2.empty())
    throw LibertyError(file_, group.line, group.type + " has index_2 without index_1");

  // a 1-D table may write its values as one row
  std::vector<double> flat = parse_number_list(values->values, file_, values->line);
  if (flat.size() != rows * columns)
    throw LibertyError(file_, values->line,
                       group.type + " has " + std::to_string(flat.size()) + " values for a " +
                           std::to_string(rows) + " x " + std::to_string(columns) + " index");
  if (table.index_2.empty() && values->values.size() > 1 && values->values.size() != rows)
    throw LibertyError(file_, values->line, group.type + " rows do not match index_1");
  if (!table.index_2.empty() && values->values.size() != rows)
    throw LibertyError(file_, values->line,
                       group.type + " has " + std::to_string(values->values.size()) + " rows for " +
                           std::to_string(rows) + " index_1 points");
  table.values.assign(rows, std::vector<double>(columns));
  for (size_t i = 0; i < rows; ++i)
    for (size_t j = 0; j < columns; ++j) table.values[i][j] = flat[i * columns + j];
  return table;
}

Cell Library::convert_cell(const Group& group) const {
  Cell cell;
  cell.name = group.first_arg();
  const Attribute* area = group.find("area");
  if (!area) throw LibertyError(file_, group.line, "cell " + cell.name + " has no area");
  cell.area = number(*area);

  for (const Group* leakage : group.children("leakage_power")) {
    LeakagePower power;
    const Attribute* value = leakage->find("value");
    if (!value) throw LibertyError(file_, leakage->line, "leakage_power has no value");
    power.value = number(*value);
    if (const Attribute* when = leakage->find("when")) power.when = when->values[0];
    cell.leakage_power.push_back(power);
  }

  auto text = [](const Group& owner, const std::string& key) {
    const Attribute* attribute = owner.find(key);
    return attribute && !attribute->values.empty() ? attribute->values[0] : std::string();
  };
  auto optional_number = [&](const Group& owner, const std::string& key) -> std::optional<double> {
    const Attribute* attribute = owner.find(key);
    if (!attribute) return std::nullopt;
    return number(*attribute);
  };
  auto optional_range = [&](const Group& owner, const std::string& key) -> std::optional<CapacitanceRange> {
    const Attribute* attribute = owner.find(key);
    if (!attribute) return std::nullopt;
    if (!attribute->complex) throw LibertyError(file_, attribute->line, key + " is not written as (low, high)");
    std::vector<double> ends = parse_number_list(attribute->values, file_, attribute->line);
    if (ends.size() != 2)
      throw LibertyError(file_, attribute->line, key + " has " + std::to_string(ends.size()) + " values, not two");
    if (ends[0] > ends[1]) throw LibertyError(file_, attribute->line, key + " runs from high to low");
    return CapacitanceRange{ends[0], ends[1]};
  };
  auto optional_table = [&](const Group& owner, const std::string& key) -> std::optional<Table> {
    std::vector<const Group*> found = owner.children(key);
    if (found.empty()) return std::nullopt;
    if (found.size() > 1) throw LibertyError(file_, found[1]->line, "second " + key + " in one group");
    return convert_table(*found[0]);
  };

  for (const Group* pin_group : group.children("pin")) {
    Pin pin;
    pin.name = pin_group->first_arg();
    pin.direction = text(*pin_group, "direction");
    if (pin.direction.empty()) throw LibertyError(file_, pin_group->line, "pin " + pin.name + " has no direction");
    pin.capacitance = optional_number(*pin_group, "capacitance");
    pin.rise_capacitance = optional_number(*pin_group, "rise_capacitance");
    pin.fall_capacitance = optional_number(*pin_group, "fall_capacitance");
    pin.rise_capacitance_range = optional_range(*pin_group, "rise_capacitance_range");
    pin.fall_capacitance_range = optional_range(*pin_group, "fall_capacitance_range");
    pin.function = text(*pin_group, "function");
    pin.three_state = text(*pin_group, "three_state");
    pin.max_transition = optional_number(*pin_group, "max_transition");
    pin.max_capacitance = optional_number(*pin_group, "max_capacitance");

    for (const Group* timing_group : pin_group->children("timing")) {
      Timing timing;
      timing.related_pin = text(*timing_group, "related_pin");
      if (timing.related_pin.empty())
        throw LibertyError(file_, timing_group->line, "timing group of pin " + pin.name + " has no related_pin");
      timing.timing_sense = text(*timing_group, "timing_sense");
      timing.timing_type = text(*timing_group, "timing_type");
      if (timing.timing_type.empty()) timing.timing_type = "combinational";
      timing.when = text(*timing_group, "when");
      timing.sdf_cond = text(*timing_group, "sdf_cond");
      timing.cell_rise = optional_table(*timing_group, "cell_rise");
      timing.cell_fall = optional_table(*timing_group, "cell_fall");
      timing.rise_transition = optional_table(*timing_group, "rise_transition");
      timing.fall_transition = optional_table(*timing_group, "fall_transition");
      pin.timing.push_back(std::move(timing));
    }

    for (const Group* power_group : pin_group->children("internal_power")) {
      InternalPower power;
      power.related_pin = text(*power_group, "related_pin");
      power.when = text(*power_group, "when");
      power.rise_power = optional_table(*power_group, "rise_power");
      power.fall_power = optional_table(*power_group, "fall_power");
      pin.internal_power.push_back(std::move(power));
    }
    cell.pins.push_back(std::move(pin));
  }
  return cell;
}

// ----------------------------------------------------------------------------
// Model helpers
// ----------------------------------------------------------------------------
const Pin* Cell::find_pin(const std::string& pin) const {
  for (const Pin& candidate : pins)
    if (candidate.name == pin) return &candidate;
  return nullptr;
}

std::string corner_library_name(const std::string& corner) { return "peel_arcs__" + corner; }

std::string cell_library_name(const std::string& corner, const std::string& cell) {
  const std::string prefix = "sky130_fd_sc_hd__";
  std::string shortname = cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
  return corner_library_name(corner) + "__" + shortname;
}

Thresholds kit_thresholds(const Library& kit) {
  Thresholds thresholds;
  thresholds.pct         = kit.thresholds();
  thresholds.slew_derate = kit.slew_derate_from_library();
  return thresholds;
}

Corner kit_corner(const std::string& name) {
  Corner corner = parse_corner(name);
  Library kit = Library::read_file(kit_liberty(name).string());
  OperatingConditions conditions = kit.operating_conditions();
  if (std::fabs(conditions.voltage - corner.vdd) > 0.0005 ||
      std::fabs(conditions.temperature - corner.temp) > 0.05)
    throw LibertyError(kit.file(), 0,
                       fmt::format("operating_conditions {} ({} V, {} C) differ from corner {}",
                                   conditions.name, conditions.voltage, conditions.temperature,
                                   name));
  corner.vdd  = conditions.voltage;
  corner.temp = conditions.temperature;
  return corner;
}

}  // namespace peel::liberty
