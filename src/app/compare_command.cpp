// ----------------------------------------------------------------------------
// compare_command.cpp : compare subcommand
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <exception>
#include <iostream>

#include "app/commands.h"
#include "base/limits.h"
#include "base/writable.h"
#include "compare/compare.h"
#include "spice/ngspice.h"

namespace peel {

namespace {

struct CompareOptions {
  std::string kit;
  std::vector<std::string> libraries;
  std::string corner;
  std::string report;
  std::string json;
  std::string png;
  std::string limit_file = "signoff/peel_arcs.limits.toml";
};

// the kit's folder as $PDK_ROOT, so that a report names no machine path
std::string portable(const std::string& path) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return path;
  std::string prefix = std::string(root);
  if (path.compare(0, prefix.size(), prefix) == 0) return "$PDK_ROOT" + path.substr(prefix.size());
  return path;
}

std::string command_line(const CompareOptions& options) {
  std::string line = "peel-arcs compare --kit " + portable(options.kit) + " --lib";
  for (const std::string& library : options.libraries) line += " " + library;
  line += " --corner " + options.corner + " --report " + options.report + " --json " + options.json;
  if (!options.png.empty()) line += " --png " + options.png;
  line += " --limit-file " + options.limit_file;
  return line;
}

void run_compare(const CompareOptions& options) {
  check_writable_file(options.report);
  check_writable_file(options.json);
  if (!options.png.empty()) check_writable_folder(options.png);
  double bound = read_limit(options.limit_file, "reference_extracted_pct");
  liberty::Library kit = liberty::Library::read_file(options.kit);
  std::vector<liberty::Library> ours;
  for (const std::string& path : options.libraries) ours.push_back(liberty::Library::read_file(path));

  compare::Comparison comparison = compare::compare_libraries(kit, ours, options.corner, bound);
  compare::Sources sources{command_line(options), portable(options.kit), options.libraries,
                           options.limit_file};
  spice::write_text(options.report, compare::text_report(comparison, sources));
  spice::write_text(options.json, compare::json_report(comparison, sources).dump(2) + "\n");
  if (!options.png.empty())
    for (const compare::CellResult& cell : comparison.cells) compare::write_png(cell, options.png);

  for (const compare::CellResult& cell : comparison.cells)
    std::cout << cell.cell << "  median "
              << (cell.median_pct ? std::to_string(*cell.median_pct) + "%" : std::string("none")) << "  "
              << (cell.pass ? "pass" : "fail") << "\n";
}

}  // namespace

void add_compare_command(CLI::App& app, int& status) {
  auto* cmd = app.add_subcommand("compare", "compare written Liberty with the kit's");
  auto options = std::make_shared<CompareOptions>();
  cmd->add_option("--kit", options->kit, "shipped Liberty of the corner")->required();
  cmd->add_option("--lib", options->libraries, "written Liberty files")->required()->expected(1, -1);
  cmd->add_option("--corner", options->corner, "corner name")->required();
  cmd->add_option("--report", options->report, "text report")->required();
  cmd->add_option("--json", options->json, "JSON results")->required();
  cmd->add_option("--png", options->png, "folder for one histogram PNG per cell");
  cmd->add_option("--limit-file", options->limit_file, "locked limits file")->capture_default_str();

  cmd->callback([&status, options]() {
    try {
      run_compare(*options);
    } catch (const std::exception& error) {
      std::cerr << "peel-arcs compare: " << error.what() << "\n";
      status = 1;
    }
  });
}

}  // namespace peel
