// ----------------------------------------------------------------------------
// publish_command.cpp : gated copy of candidate Liberty
// ----------------------------------------------------------------------------
#include <fstream>
#include <iostream>
#include <sstream>
#include <vector>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "app/commands.h"
#include "base/writable.h"
#include "base/json_file.h"
#include "spice/ngspice.h"

namespace peel {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

struct PublishOptions {
  std::string corner;
  std::string compare_json;
  std::string candidates;
  std::string cache;
  std::string library;
  std::string rows;
  std::string report;
};


int run_publish(const PublishOptions& options) {
  check_writable_file(options.rows);
  check_writable_folder(options.library);
  json compare = read_json_file(options.compare_json);
  if (!compare.contains("cells") || !compare.contains("corner") ||
      compare.at("corner") != options.corner)
    throw std::runtime_error(options.compare_json + ": not a comparison of " + options.corner);

  fs::create_directories(options.library);
  std::ostringstream rows;
  std::vector<std::string> misses;
  int written = 0;

  for (const auto& [cell, result] : compare.at("cells").items()) {
    fs::path candidate = fs::path(options.candidates) / (cell + ".lib");
    fs::path target = fs::path(options.library) / (cell + ".lib");
    if (!result.contains("pass") || !result.at("pass").is_boolean())
      throw std::runtime_error(fmt::format("{}: no verdict for {}", options.compare_json, cell));
    bool pass = result.at("pass").get<bool>();
    std::string median = result.contains("median_pct") && result.at("median_pct").is_number()
                             ? fmt::format("{:.1f}%", result.at("median_pct").get<double>())
                             : "no median";

    if (pass) {
      if (!fs::exists(candidate)) throw std::runtime_error("no candidate " + candidate.string());
      fs::copy_file(candidate, target, fs::copy_options::overwrite_existing);
      ++written;
      std::cout << fmt::format("publish {} {}: written, kit median {}\n", options.corner, cell,
                               median);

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
    } else {
      fs::remove(target);
      misses.push_back(fmt::format("{} {}", cell, median));
      std::cout << fmt::format("publish {} {}: left out, kit median {}\n", options.corner, cell,
                               median);
    }
  }
  // a corner with no cell is dropped whole, and its row names every median
  if (written == 0) {
    std::string list;
    for (const auto& miss : misses) list += (list.empty() ? "" : ", ") + miss;
    rows << fmt::format(
        "peel_arcs:liberty:{}/present  no cell passes the kit median bound of 10%: {} ({})\n",
        options.corner, list, options.report);
  } else {
    for (const auto& miss : misses) {
      std::string cell = miss.substr(0, miss.find(' '));
      rows << fmt::format(
          "peel_arcs:liberty:{}/{}/present  kit median {} over the 10% bound ({})\n", cell,
          options.corner, miss.substr(miss.find(' ') + 1), options.report);
    }
  }
  spice::write_text(options.rows, rows.str());
  return 0;
}

}  // namespace

void add_publish_command(CLI::App& app, int& status) {
  auto options = std::make_shared<PublishOptions>();
  auto* cmd = app.add_subcommand("publish", "copy cells that pass the kit median into lib/");
  cmd->add_option("--corner", options->corner, "kit corner")->required();
  cmd->add_option("--compare", options->compare_json, "compare JSON")->required();
  cmd->add_option("--candidates", options->candidates, "candidate Liberty folder")->required();
  cmd->add_option("--cache", options->cache, "characterisation cache of the corner")
      ->required();
  cmd->add_option("--lib", options->library, "written Liberty folder")->required();
  cmd->add_option("--rows", options->rows, "pending rows for what is left out")->required();
  cmd->add_option("--report", options->report, "kit median report named in the rows")
      ->required();
  cmd->callback([options, &status]() { status = run_publish(*options); });
}

}  // namespace peel
