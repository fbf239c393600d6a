// ----------------------------------------------------------------------------
// unseen.h : written tables against direct simulation
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "charz/characterise.h"
#include "liberty/model.h"
#include "spice/ngspice.h"

namespace peel::charz {

struct UnseenJob {
  std::filesystem::path root;
  Corner         corner;
  int                   workers = 1;
  UnseenLimits          limits;
};

struct UnseenRow {
  std::string cell;
  std::string arc;
  Point       point;
  std::string table;         // cell_rise ...
  double      simulated = 0.0;
  double      written = 0.0;
  std::string error_text;
  bool        pass = false;
};

// window estimates from a written timing group: delay and slew against load
// at the largest slew
SlewModel model_from_timing(const liberty::Timing& timing);

// the arc of a discovered cell that a written timing group stands for
const logic::Arc& arc_for_timing(const logic::Cell& cell, const std::string& pin,
                              const liberty::Timing& timing);

std::vector<UnseenRow> check_unseen(const UnseenJob& job,
                                    const std::vector<std::string>& libraries);

}  // namespace peel::charz
