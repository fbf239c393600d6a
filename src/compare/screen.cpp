// ----------------------------------------------------------------------------
// screen.cpp : corner screen picks and pending rows
// ----------------------------------------------------------------------------
#include "compare/screen.h"

#include <algorithm>
#include <stdexcept>

#include <fmt/format.h>

namespace peel::compare {

using nlohmann::json;

bool passes_screen(double screened_pct) { return screened_pct <= screen_bound_pct; }

const char* state_name(State state) {
  switch (state) {
    case State::screened_out: return "screened out";
    case State::not_run:      return "not run";
    case State::left_out:     return "left out";
    case State::written:      return "written";
  }
  return "?";
}

std::vector<std::pair<std::string, Compared>> read_compared(const json& report,
                                                            const std::string& corner,
                                                            const std::string& where) {
  if (!report.is_object() || !report.contains("cells") || !report.contains("corner") ||
      !report.at("cells").is_object())
    throw std::runtime_error(where + ": not a comparison");
  if (report.at("corner") != corner)
    throw std::runtime_error(fmt::format("{}: a comparison of {}, not {}", where,
                                         report.at("corner").dump(), corner));
  std::vector<std::pair<std::string, Compared>> cells;
  for (const auto& [cell, entry] : report.at("cells").items()) {
    if (!entry.contains("pass") || !entry.at("pass").is_boolean() || !entry.contains("median_pct"))
      throw std::runtime_error(fmt::format("{}: no verdict for {}", where, cell));
    Compared compared;
    compared.pass = entry.at("pass").get<bool>();
    if (entry.at("median_pct").is_number())
      compared.median_pct = entry.at("median_pct").get<double>();
    else if (!entry.at("median_pct").is_null())
      throw std::runtime_error(fmt::format("{}: median of {} is not a number", where, cell));
    cells.emplace_back(cell, compared);
  }
  return cells;
}

std::vector<Outcome> decide(const std::vector<std::pair<std::string, Compared>>& screen,
                            const std::vector<std::pair<std::string, Compared>>& full,
                            const std::vector<std::string>& not_run) {
  auto find = [](const std::vector<std::pair<std::string, Compared>>& list,
                 const std::string& cell) -> const Compared* {
    for (const auto& [name, compared] : list)
      if (name == cell) return &compared;
    return nullptr;
  };

  for (const auto& [cell, compared] : full)
    if (!find(screen, cell))
      throw std::runtime_error(fmt::format("{} was characterised in full without a screen", cell));
  auto named = [&not_run](const std::string& cell) {
    return std::find(not_run.begin(), not_run.end(), cell) != not_run.end();
  };
  for (const auto& cell : not_run)
    if (!find(screen, cell))
      throw std::runtime_error(fmt::format("{} is named as not run but has no screen", cell));

  std::vector<Outcome> outcomes;
  for (const auto& [cell, screened] : screen) {
    Outcome outcome;
    outcome.cell = cell;
    outcome.screened_pct = screened.median_pct;
    const Compared* complete = find(full, cell);

    // a screen with no median (no kit point inside) cannot pass
    if (!screened.median_pct || !passes_screen(*screened.median_pct)) {
      if (complete)
        throw std::runtime_error(fmt::format(
            "{} was screened out and characterised in full as well", cell));
      if (named(cell))
        throw std::runtime_error(fmt::format("{} is named as not run but was screened out", cell));
      outcome.state = State::screened_out;
    } else if (named(cell)) {
      if (complete)
        throw std::runtime_error(
            fmt::format("{} is named as not run but has a full comparison", cell));
      outcome.state = State::not_run;
    } else {
      if (!complete)
        throw std::runtime_error(
            fmt::format("{} passed the screen but has no full comparison", cell));
      outcome.full_pct = complete->median_pct;
      outcome.state = complete->pass ? State::written : State::left_out;
    }
    outcomes.push_back(outcome);
  }
  return outcomes;
}

namespace {

std::string percent(const std::optional<double>& value) {
  return value ? fmt::format("{:.1f}%", *value) : std::string("no median");
}

}  // namespace

std::vector<std::string> outcome_rows(const std::string& corner,
                                      const std::vector<Outcome>& outcomes,
                                      const std::string& full_report,
                                      const std::string& screen_report) {
  const bool none_written = std::none_of(outcomes.begin(), outcomes.end(), [](const Outcome& o) {
    return o.state == State::written;
  });

  std::vector<std::string> rows;
  if (none_written) {
    std::string list;
    for (const auto& outcome : outcomes) {
      list += list.empty() ? "" : ", ";
      if (outcome.state == State::screened_out)
        list += fmt::format("{} {} screened", outcome.cell, percent(outcome.screened_pct));
      else if (outcome.state == State::not_run)
        list += fmt::format("{} {} screened, full characterisation not run", outcome.cell,
                            percent(outcome.screened_pct));
      else
        list += fmt::format("{} {}", outcome.cell, percent(outcome.full_pct));
    }
    const std::string sources = full_report.empty() ? screen_report
                                                    : full_report + ", " + screen_report;
    const bool any_not_run = std::any_of(outcomes.begin(), outcomes.end(), [](const Outcome& o) {
      return o.state == State::not_run;
    });
    rows.push_back(fmt::format("peel_arcs:liberty:{}/present  {}: {} ({})", corner,
                               any_not_run ? "no cell is written"
                                           : "no cell passes the kit median bound of 10%",
                               list, sources));
    return rows;
  }
  for (const auto& outcome : outcomes) {
    if (outcome.state == State::left_out)
      rows.push_back(fmt::format(
          "peel_arcs:liberty:{}/{}/present  kit median {} over the 10% bound ({})", outcome.cell,
          corner, percent(outcome.full_pct), full_report));
    else if (outcome.state == State::screened_out)
      rows.push_back(fmt::format(
          "peel_arcs:liberty:{}/{}/present  screened kit median {} over the 12% screen bound, "
          "not characterised in full ({})",
          outcome.cell, corner, percent(outcome.screened_pct), screen_report));
    else if (outcome.state == State::not_run)
      rows.push_back(fmt::format(
          "peel_arcs:liberty:{}/{}/present  screened kit median {} within the 12% screen bound; "
          "full characterisation not run in this release ({})",
          outcome.cell, corner, percent(outcome.screened_pct), screen_report));
  }
  return rows;
}

}  // namespace peel::compare
