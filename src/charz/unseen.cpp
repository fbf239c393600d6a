// ----------------------------------------------------------------------------
// unseen.cpp : written tables against direct simulation
// ----------------------------------------------------------------------------
#include "charz/unseen.h"

#include <algorithm>
#include <iostream>
#include <mutex>
#include <optional>
#include <stdexcept>

#include <fmt/format.h>

#include "charz/library.h"
#include "liberty/interpolate.h"
#include "liberty/reader.h"
#include "spice/cell_deck.h"

namespace peel::charz {

namespace fs = std::filesystem;

namespace {

// line through the first and last load at the largest slew
void fit_row(const liberty::Table& table, double& intercept, double& slope) {
  if (table.index_2.size() < 2 || table.values.empty())
    throw std::runtime_error("written table has fewer than two loads");
  const auto& row = table.values.back();
  double span = table.index_2.back() - table.index_2.front();
  slope = (row.back() - row.front()) / span;
  intercept = row.front() - slope * table.index_2.front();
}

// the larger intercept and slope of the two edges' tables
// a one-edge group (three-state enable) fits its one table, any other group
// needs both
void fit_edges(const std::optional<liberty::Table>& rise, const std::optional<liberty::Table>& fall,
               const char* kind, bool one_edge, double& intercept, double& slope) {
  if ((!rise && !fall) || (!one_edge && (!rise || !fall)))
    throw std::runtime_error(std::string("written timing group lacks a ") + kind + " table");
  bool first = true;
  for (const auto* table : {&rise, &fall}) {
    if (!*table) continue;
    double table_intercept = 0.0, table_slope = 0.0;
    fit_row(**table, table_intercept, table_slope);
    intercept = first ? table_intercept : std::max(intercept, table_intercept);
    slope = first ? table_slope : std::max(slope, table_slope);
    first = false;
  }
}

}  // namespace

SlewModel model_from_timing(const liberty::Timing& timing) {
  SlewModel model;
  model.known = true;
  // a disable arc has no transition and times its own window
  if (timing.timing_type == "three_state_disable") return model;
  const bool one_edge = timing.timing_type == "three_state_enable";
  fit_edges(timing.rise_transition, timing.fall_transition, "transition", one_edge,
            model.intercept, model.slope);
  fit_edges(timing.cell_rise, timing.cell_fall, "delay", one_edge, model.delay_intercept,
            model.delay_slope);
  return model;
}

const logic::Arc& arc_for_timing(const logic::Cell& cell, const std::string& pin,
                              const liberty::Timing& timing) {
  const logic::Arc* found = nullptr;
  for (const auto& arc : cell.arcs) {
    if (arc.pin != pin || arc.related_pin != timing.related_pin ||
        arc.timing_type != timing.timing_type || arc.when != timing.when)
      continue;
    if (found)
      throw std::runtime_error(fmt::format("{}: two arcs {} -> {} when {}", cell.cell,
                                           timing.related_pin, pin, timing.when));
    found = &arc;
  }
  if (!found)
    throw std::runtime_error(fmt::format("{}: no discovered arc {} -> {} when '{}'", cell.cell,
                                         timing.related_pin, pin, timing.when));
  return *found;
}

std::vector<UnseenRow> check_unseen(const UnseenJob& job,
                                    const std::vector<std::string>& libraries) {
  auto kit = liberty::Library::read_file(kit_liberty(job.corner.name).string());
  Thresholds thresholds = kit_thresholds(kit);


  struct Task {
    ArcContext             context;
    std::vector<Point>     points;
    liberty::Timing        timing;
    std::vector<UnseenRow> rows;
    std::string            error;
  };
  std::vector<Task> tasks;

  for (const auto& path : libraries) {
    auto library = liberty::Library::read_file(path);
    for (const auto& cell : library.cells()) {
      logic::Cell info = logic::read_cell(job.root / "arcs" / (cell.name + ".json"));
      for (const auto& pin : cell.pins) {
        for (const auto& timing : pin.timing) {
          Task task;
          task.context.cell = info;
          task.context.arc = arc_for_timing(info, pin.name, timing);
          task.context.corner = job.corner;
          task.context.thresholds = thresholds;
          task.context.slew_model = model_from_timing(timing);
          load_templates(task.context, job.root);

          // a three-state output's index holds the C_Z written on its pin
          if (!info.output(pin.name).three_state.empty()) {
            if (!pin.capacitance)
              throw std::runtime_error(path + ": three-state pin " + pin.name + " has no capacitance");
            task.context.output_cap = *pin.capacitance;
          }

          // the written tables must be exactly the arc's figures
          const std::optional<liberty::Table>* tables[FIGURE_COUNT] = {
              &timing.cell_rise, &timing.cell_fall, &timing.rise_transition,
              &timing.fall_transition};
          FigureMask present = arc_figures(task.context.arc);
          const liberty::Table* first = nullptr;
          for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
            bool scalar = *tables[figure] && (*tables[figure])->index_1.empty();
            if (scalar && !present[figure] &&
                task.context.arc.timing_type == "three_state_disable")
              continue;
            if (present[figure] != static_cast<bool>(*tables[figure]))
              throw std::runtime_error(fmt::format("{}: {} {} {} table", path,
                                                   task.context.arc.name, figure_name(figure),
                                                   present[figure] ? "lacks its" : "has a stray"));
            if (present[figure] && !first) first = &**tables[figure];
          }
          task.points = unseen_points(first->index_1, first->index_2);
          task.timing = timing;
          tasks.push_back(task);
        }
      }
    }
  }

  // one session pool per cell, its arcs at once
  std::vector<std::string> cells;
  for (const auto& task : tasks)
    if (std::find(cells.begin(), cells.end(), task.context.cell.cell) == cells.end())
      cells.push_back(task.context.cell.cell);
  for (const auto& cell : cells) {
    std::vector<Task*> mine;
    for (auto& task : tasks)
      if (task.context.cell.cell == cell) mine.push_back(&task);
    auto runner = cell_runner("session", mine.front()->context.cell, job.corner, thresholds,
                              job.root, job.root / "build/unseen" / job.corner.name / cell,
                              job.workers);

    std::vector<std::function<void()>> jobs;
    for (Task* pointer : mine) {
      Task& task = *pointer;
      task.context.runner = runner.get();
      jobs.push_back([&task, &job]() {
        const std::optional<liberty::Table>* tables[FIGURE_COUNT] = {
            &task.timing.cell_rise, &task.timing.cell_fall, &task.timing.rise_transition,
            &task.timing.fall_transition};
        try {
          auto figures = simulate_arc(task.context, task.points, task.context.arc.name);
          for (std::size_t k = 0; k < task.points.size(); ++k) {
            for (int figure = 0; figure < FIGURE_COUNT; ++figure) {
              if (!*tables[figure] || (*tables[figure])->index_1.empty()) continue;
              UnseenRow row;
              row.cell = task.context.cell.cell;
              row.arc = task.context.arc.name;
              row.point = task.points[k];
              row.table = figure_name(figure);
              if (!*tables[figure]) throw std::runtime_error("missing table " + row.table);
              row.written = liberty::interpolate(**tables[figure], row.point.slew, row.point.load);
              row.simulated = figures[k][figure];
              double error = 0.0;
              row.pass = unseen_pass(row.simulated, row.written, job.limits, error);
              bool absolute = job.limits.absolute >= job.limits.relative * std::abs(row.simulated);
              row.error_text = absolute ? fmt::format("{:.2f} ps", error * 1e3)
                                        : fmt::format("{:.2f} %", error * 100.0);
              task.rows.push_back(row);
            }
          }
        } catch (const std::exception& error) {
          UnseenRow row;
          row.cell = task.context.cell.cell;
          row.arc = task.context.arc.name;
          row.table = "all";
          row.error_text = "no result";
          row.pass = false;
          task.rows = {row};
          task.error = error.what();
          std::cerr << fmt::format("unseen {} {}: {}\n", row.cell, row.arc, error.what());
        }
      });
    }
    spice::run_pool(jobs, static_cast<int>(jobs.size()));
  }

  std::vector<UnseenRow> rows;
  for (const auto& task : tasks) rows.insert(rows.end(), task.rows.begin(), task.rows.end());
  if (rows.empty()) throw std::runtime_error("no timing group to check");
  return rows;
}

}  // namespace peel::charz
