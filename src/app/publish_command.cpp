// ----------------------------------------------------------------------------
// publish_command.cpp : gated copy of candidate Liberty
// ----------------------------------------------------------------------------
#include <algorithm>
#include <fstream>
#include <iostream>
#include <sstream>
#include <vector>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "app/commands.h"
#include "base/writable.h"
#include "base/json_file.h"
#include "compare/path.h"
#include "compare/screen.h"
#include "spice/ngspice.h"

namespace peel {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

struct PublishOptions {
  std::string corner;
  std::string compare_json;
  std::string screen_json;
  std::string candidates;
  std::string cache;
  std::string library;
  std::string rows;
  std::string report;
  std::string screen_report;
  std::vector<std::string> not_run;
  std::vector<std::string> left_out;
  std::vector<std::string> path_left_out;   // CELL=REPORT
};

int run_publish(const PublishOptions& options) {
  check_writable_file(options.rows);
  check_writable_folder(options.library);
  auto screen = compare::read_compared(read_json_file(options.screen_json), options.corner,
                                       options.screen_json);
  std::vector<std::pair<std::string, compare::Compared>> full;
  if (!options.compare_json.empty())
    full = compare::read_compared(read_json_file(options.compare_json), options.corner,
                                  options.compare_json);
  auto outcomes = compare::decide(screen, full, options.not_run);

  std::ostringstream rows;
  for (const auto& outcome : outcomes) {
    const std::string& cell = outcome.cell;
    fs::path target = fs::path(options.library) / (cell + ".lib");
    std::cout << fmt::format("publish {} {}: {}, screened {}, full {}\n", options.corner, cell,
                             compare::state_name(outcome.state),
                             outcome.screened_pct ? fmt::format("{:.1f}%", *outcome.screened_pct)
                                                  : std::string("no median"),
                             outcome.full_pct ? fmt::format("{:.1f}%", *outcome.full_pct)
                                              : std::string("none"));
    if (outcome.state != compare::State::written) {
      fs::remove(target);
      continue;
    }

    // passes the project's gate, but signoff's reference check of the
    // corner reads over its bound with this cell furthest (DR-41)
    if (std::find(options.left_out.begin(), options.left_out.end(), cell) !=
        options.left_out.end()) {
      fs::remove(target);
      rows << fmt::format("peel_arcs:liberty:{}/{}/present  left out on signoff's reference "
                          "check of the corner (design review DR-41); the project's kit median "
                          "reads {} ({})\n",
                          cell, options.corner,
                          outcome.full_pct ? fmt::format("{:.1f}%", *outcome.full_pct)
                                           : std::string("none"),
                          options.report);
      continue;
    }
    // passes the kit median, but a timed path through it misses its own
    // ngspice run by more than the limit; the report's failing rows go in
    // the row
    std::string path_report;
    for (const auto& entry : options.path_left_out) {
      auto equals = entry.find('=');
      if (equals == std::string::npos || equals == 0 || equals + 1 == entry.size())
        throw std::runtime_error("--path-left-out takes CELL=REPORT, not '" + entry + "'");
      if (entry.substr(0, equals) == cell) path_report = entry.substr(equals + 1);
    }
    if (!path_report.empty()) {
      fs::remove(target);
      rows << fmt::format("peel_arcs:liberty:{}/{}/present  left out on the timed-path gate: {} "
                          "({}); the project's kit median reads {}\n",
                          cell, options.corner, compare::failing_path_rows(path_report),
                          path_report,
                          outcome.full_pct ? fmt::format("{:.1f}%", *outcome.full_pct)
                                           : std::string("none"));
      continue;
    }
    fs::path candidate = fs::path(options.candidates) / (cell + ".lib");
    if (!fs::exists(candidate)) throw std::runtime_error("no candidate " + candidate.string());
    fs::copy_file(candidate, target, fs::copy_options::overwrite_existing);

    // arcs left out of a written cell stand on their own rows
    fs::path listing = fs::path(options.cache) / cell / "excluded.txt";
    std::ifstream excluded(listing);
    if (!excluded) throw std::runtime_error("no excluded-arc list " + listing.string());
    std::string line;
    while (std::getline(excluded, line)) {
      if (line.empty()) continue;
      std::string arc = line.substr(0, line.find(' '));
      rows << fmt::format("arcs:{}/{}/{}  left out of the written library: {}\n", cell,
                          options.corner, arc, line.substr(line.find(' ') + 1));
    }
  }
  for (const auto& row : compare::outcome_rows(options.corner, outcomes,
                                               options.compare_json.empty() ? "" : options.report,
                                               options.screen_report))
    rows << row << "\n";
  spice::write_text(options.rows, rows.str());
  return 0;
}

}  // namespace

void add_publish_command(CLI::App& app, int& status) {
  auto options = std::make_shared<PublishOptions>();
  auto* cmd = app.add_subcommand("publish", "copy cells that pass the kit median into lib/");
  cmd->add_option("--corner", options->corner, "kit corner")->required();
  cmd->add_option("--compare", options->compare_json,
                  "compare JSON of the full characterisation (none when every cell was screened out)");
  cmd->add_option("--screen", options->screen_json, "compare JSON of the corner's screen")
      ->required();
  cmd->add_option("--candidates", options->candidates, "candidate Liberty folder")->required();
  cmd->add_option("--cache", options->cache, "characterisation cache of the corner")
      ->required();
  cmd->add_option("--lib", options->library, "written Liberty folder")->required();
  cmd->add_option("--rows", options->rows, "pending rows for what is left out")->required();
  cmd->add_option("--report", options->report, "kit median report named in the rows")
      ->required();
  cmd->add_option("--screen-report", options->screen_report, "screen report named in the rows")
      ->required();
  cmd->add_option("--left-out", options->left_out,
                  "cell that passes the gate but is left out on signoff's reference check "
                  "(repeatable)");
  cmd->add_option("--path-left-out", options->path_left_out,
                  "CELL=REPORT: a cell that passes the kit median but misses the timed-path "
                  "gate in the path report named (repeatable)");
  cmd->add_option("--not-run", options->not_run,
                  "cell within the screen bound whose full characterisation was not run (repeatable)");
  cmd->callback([options, &status]() { status = run_publish(*options); });
}

}  // namespace peel
