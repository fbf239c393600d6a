// ----------------------------------------------------------------------------
// screen_command.cpp : corner screen report and picks
// ----------------------------------------------------------------------------
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "app/commands.h"
#include "base/json_file.h"
#include "base/writable.h"
#include "compare/screen.h"
#include "spice/ngspice.h"

namespace peel {

namespace fs = std::filesystem;

namespace {

struct ScreenOptions {
  std::vector<std::string> comparisons;
  std::string              report;
  std::string              picks;
  std::string              run;
};

int run_screen(const ScreenOptions& options) {
  check_writable_file(options.report);
  check_writable_folder(options.picks);

  // corner -> cell -> screened median
  std::map<std::string, std::map<std::string, std::optional<double>>> table;
  std::set<std::string> cells;
  for (const auto& file : options.comparisons) {
    auto report = read_json_file(file);
    std::string corner = json_field<std::string>(report, "corner", file);
    if (table.count(corner)) throw std::runtime_error(file + ": corner " + corner + " given twice");
    for (const auto& [cell, compared] : compare::read_compared(report, corner, file)) {
      table[corner][cell] = compared.median_pct;
      cells.insert(cell);
    }
  }
  if (table.empty()) throw std::runtime_error("no screen comparison given");

  std::ostringstream text;
  text << "Corner screen against the kit\n\n";
  text << "Made by: peel-arcs screen (" << options.run << ")\n\n";
  text << fmt::format(
      "Each cell is characterised at every kit corner on a 3x3 grid spanning the starting\n"
      "grid's ends (5 ps to 1.5 ns, 0.5 fF to the load where the output slew reaches 1.5 ns),\n"
      "with no refinement, and compared with the kit's index points inside that grid. The\n"
      "table gives the median error of delays and slews in percent. A cell at or under\n"
      "{:.0f}% (marked *) is characterised in full; the rest stand on signoff/pending with\n"
      "their screened median.\n\n",
      compare::screen_bound_pct);
  std::string head = fmt::format("{:<14}", "corner");
  for (const auto& cell : cells) {
    std::string name = cell.rfind("sky130_fd_sc_hd__", 0) == 0 ? cell.substr(17) : cell;
    head += fmt::format(" {:>10}", name);
  }
  text << head << "\n";

  for (const auto& [corner, medians] : table) {
    std::string line = fmt::format("{:<14}", corner);
    std::string picked;
    for (const auto& cell : cells) {
      auto found = medians.find(cell);
      if (found == medians.end()) {
        line += fmt::format(" {:>10}", "not run");
        continue;
      }
      const auto& median = found->second;
      bool pass = median && compare::passes_screen(*median);
      line += fmt::format(" {:>10}", median ? fmt::format("{:.1f}{}", *median, pass ? "*" : " ")
                                            : std::string("none "));
      if (pass) picked += cell + "\n";
    }
    text << line << "\n";
    spice::write_text(fs::path(options.picks) / (corner + ".cells"), picked);
  }
  std::cout << text.str();
  spice::write_text(options.report, text.str());
  return 0;
}

}  // namespace

void add_screen_command(CLI::App& app, int& status) {
  auto options = std::make_shared<ScreenOptions>();
  auto* cmd = app.add_subcommand("screen", "tabulate the corner screen and pick cells");
  cmd->add_option("comparisons", options->comparisons, "compare JSON of each corner's screen")
      ->required();
  cmd->add_option("--report", options->report, "text report")->required();
  cmd->add_option("--picks", options->picks, "folder for CORNER.cells, the cells to characterise")
      ->required();
  cmd->add_option("--run", options->run, "words naming the run")->required();
  cmd->callback([options, &status]() { status = run_screen(*options); });
}

}  // namespace peel
