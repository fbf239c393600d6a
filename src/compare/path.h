// ----------------------------------------------------------------------------
// path.h : timed path, OpenSTA against ngspice
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "charz/arc_sim.h"
#include "charz/characterise.h"
#include "logic/cell_file.h"
#include "netlist/verilog.h"
#include "liberty/reader.h"
#include "spice/ngspice.h"

namespace peel::compare {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Path definition
// ----------------------------------------------------------------------------
struct PathStage {
  std::string                instance;
  std::string                cell;
  std::string                from;      // input pin on the path
  std::string                to;        // output pin on the path
  std::map<std::string, int> sides;     // every other input, held at 0 or 1
};

struct PathSpec {
  std::string            name;
  std::string            top;           // module of the design, the name unless mapped
  fs::path               file;
  fs::path               design;        // Verilog, relative to the project root
  bool                   mapped = false;  // design is a mapped netlist, not generated
  std::map<std::string, int> cases;     // mapped: every other input port, at 0 or 1
  std::string            input;
  std::string            output;
  double                 slew = 0.0;    // ns, 20-80%
  double                 load = 0.0;    // pF on the output
  std::vector<std::string> corners;     // kit corners the path serves
  std::vector<PathStage> stages;
  std::string            dcalc;         // instance of the stage check, empty for none
  std::string            dcalc_miss;    // signoff/pending key of a stage check that misses
};

// throws naming the file and the missing or malformed item
PathSpec read_path_spec(const fs::path& file);

// the paths that serve a corner, in the order given; none throws
std::vector<PathSpec> paths_for_corner(const std::vector<PathSpec>& specs,
                                       const std::string& corner);

// library file of every cell of the path, in order of first use, from the
// written cells of the corner (cell -> file); a cell written in none of them
// throws naming it
std::vector<std::string> path_libraries(const PathSpec& spec,
                                        const std::map<std::string, std::string>& cell_files,
                                        const std::string& corner);

// net driving the path input of stage k, and the net stage k drives
std::string stage_input_net(const PathSpec& spec, std::size_t k);
std::string stage_output_net(const PathSpec& spec, std::size_t k);

// top-level port that holds one side input, e.g. u1_S
std::string side_port(const PathStage& stage, const std::string& pin);

// side ports and levels in port order, "u1_A1 1 u1_S 0 ..."; the input
// ports of a mapped design
std::string case_list(const PathSpec& spec);

// "u1 A0 Y ..." and "u1 A1 1 u1 S 0 ..." for the OpenSTA script
std::string stage_list(const PathSpec& spec);
std::string side_list(const PathSpec& spec);

std::string path_verilog(const PathSpec& spec);

// ----------------------------------------------------------------------------
// Path through a mapped design
// ----------------------------------------------------------------------------
// Checks the stages against the netlist: each instance of its cell, stage
// inputs on the previous stage's output net, the path from the input port to
// the output port, and a case for every other input port. Throws naming the
// first mismatch.
void check_mapped_path(const PathSpec& spec, const netlist::GateModule& module);

// cells of the design in order of first use
std::vector<std::string> design_cells(const netlist::GateModule& module);

// index of the stage that the stage check names; throws when there is none
std::size_t dcalc_stage(const PathSpec& spec);

// "u1 A Z n1" (instance, pins and driven net) for the OpenSTA script, empty
// when the path has no stage check
std::string dcalc_list(const PathSpec& spec);

// ----------------------------------------------------------------------------
// Arcs of the path
// ----------------------------------------------------------------------------
// The discovered arc that each stage sensitises. Throws when the sides leave
// an input open, name a pin the cell lacks, or match no arc.
std::vector<logic::Arc> path_arcs(const PathSpec& spec,
                                      const std::map<std::string, logic::Cell>& cells);

// output edge of stage k for an input edge at the path input
std::string stage_edge(const std::vector<logic::Arc>& arcs, std::size_t k,
                       const std::string& input_edge);

// ----------------------------------------------------------------------------
// ngspice deck
// ----------------------------------------------------------------------------
struct PathDeckContext {
  Corner    corner;
  Thresholds thresholds;
  fs::path         root;            // netlists are relative to it
  fs::path         deck_template;   // decks/path.sp
};

// A mapped design (spec.mapped) is given as module; every instance goes in
// the deck and the cases drive its other input ports.
// result keys rise and fall, input 50% to output 50% in seconds; with a
// stage check also stage_rise and stage_fall, keyed by the stage's output edge
std::string path_deck(const PathSpec& spec, const std::map<std::string, logic::Cell>& cells,
                      const std::vector<logic::Arc>& arcs, const PathDeckContext& context,
                      const netlist::GateModule* module = nullptr);

// ----------------------------------------------------------------------------
// OpenSTA
// ----------------------------------------------------------------------------
// runs the script in folder with the path settings in the environment and
// returns the log; throws when sta is missing or exits non-zero
std::string run_sta(const PathSpec& spec, const std::vector<std::string>& libraries,
                    const fs::path& folder, const fs::path& script_file);

// one row of report_checks -fields {slew cap}
struct StaRow {
  std::string pin;
  std::string edge;          // rise or fall
  double      cap   = -1.0;  // pF, negative when the row has none
  double      slew  = 0.0;   // ns
  double      delay = 0.0;   // ns
};

struct StaEdge {
  double              delay     = 0.0;  // ns, max arrival at the output
  double              min_delay = 0.0;  // ns
  std::vector<StaRow> rows;             // max path
  std::vector<StaRow> min_rows;
};

// PATH, PATH_MIN and the max and min report of each edge; throws naming the
// source and line on a missing, repeated or garbled item, or on a Warning or
// Error line
std::map<std::string, StaEdge> parse_sta_output(const std::string& log, const std::string& source);

// the min arrival and rows in the places of the max ones
StaEdge min_path(const StaEdge& sta);

// ----------------------------------------------------------------------------
// Min run: each receiving pin at the low end of its range
// ----------------------------------------------------------------------------
struct NetLoad {
  std::string net;
  std::string edge;          // edge of the net for the input edge
  std::string pin;           // receiving pin, instance/pin
  double      low    = 0.0;  // pF, receiving pin
  double      driver = 0.0;  // pF, driving pin's own capacitance

  // net total that OpenSTA reports and looks the tables up at
  double total() const { return low + driver; }
};

// Load of every inter-stage net that OpenSTA's min analysis takes, from the
// written cells. Each pin gives the low end of its range for the net's edge,
// else its rise or fall_capacitance, else its capacitance. A receiving pin
// without any throws; a driving pin without any adds nothing.
std::vector<NetLoad> min_loads(const PathSpec& spec, const std::vector<logic::Arc>& arcs,
                               const std::map<std::string, liberty::Cell>& cells,
                               const std::string& input_edge);

// throws when the cap of the min report on a stage output differs from the
// total load by more than the report's last digit
void check_min_loads(const PathSpec& spec, const std::vector<NetLoad>& loads,
                     const std::vector<StaRow>& min_rows, const std::string& input_edge);

// The path for one input edge with each inter-stage net loaded by the
// receiving pin's low end alone, the next stage's input driven from the net
// through an ideal buffer. The driving pin's own capacitance is left out,
// because the netlist holds it and the tables' load index counts it (the
// characterisation loads an output by the index less C_Z). Result key
// min_rise or min_fall, by the input edge.
std::string path_min_deck(const PathSpec& spec, const std::map<std::string, logic::Cell>& cells,
                          const std::vector<logic::Arc>& arcs, const PathDeckContext& context,
                          const std::string& input_edge, const std::vector<NetLoad>& loads);

// ----------------------------------------------------------------------------
// Second calculation of the STA figure
// ----------------------------------------------------------------------------
struct StagePoint {
  std::string instance;
  std::string edge;          // output edge
  double      slew  = 0.0;   // ns at the stage input
  double      load  = 0.0;   // pF on the stage output
  double      delay = 0.0;   // ns as OpenSTA reports it
  double      table = 0.0;   // ns from the written table
  double      out_slew   = 0.0;  // ns on the stage output, as reported
  double      table_slew = 0.0;  // ns from the written transition table
};

// Stage points of one input edge, checked against the edges the arcs give.
// Throws when a row is missing or an edge is swapped.
std::vector<StagePoint> stage_points(const PathSpec& spec, const std::vector<logic::Arc>& arcs,
                                     const StaEdge& sta, const std::string& input_edge);

// fills table and table_slew from the timing group whose when matches the arc
void look_up_tables(const PathSpec& spec, const std::vector<logic::Arc>& arcs,
                    const std::map<std::string, liberty::Cell>& cells,
                    std::vector<StagePoint>& points);

// ----------------------------------------------------------------------------
// Stage check: report_dcalc of one stage
// ----------------------------------------------------------------------------
struct DcalcArc {
  std::string from_edge;         // rise or fall
  std::string to_edge;
  double      slew     = -1.0;   // ns, input_net_transition
  double      load     = -1.0;   // pF, total_output_net_capacitance
  double      delay    = 0.0;    // ns
  double      out_slew = 0.0;    // ns
};

// one timing edge of the report, that is one when condition
struct DcalcGroup {
  std::string           condition;
  bool                  held = false;
  std::string           cell;
  std::vector<DcalcArc> arcs;
};

struct DcalcReport {
  std::string             instance;
  std::string             from;
  std::string             to;
  std::string             net;
  std::vector<DcalcGroup> groups;
  double                  total_min = 0.0;   // pF, report_net of the driven net
  double                  total_max = 0.0;
  double                  pin_max   = 0.0;
  double                  wire_max  = 0.0;
  double                  loads_max = 0.0;   // pF, input pins that the net drives
};

// the BEGIN_DCALC and BEGIN_NET sections of the log; throws naming the source
// and line on a missing, repeated or unparsed item, or on a Warning or Error
DcalcReport parse_dcalc_output(const std::string& log, const std::string& source);

// held arc of the checked stage for one output edge of the stage
struct DcalcPoint {
  std::string input_edge;
  std::string output_edge;
  double      slew     = 0.0;   // ns
  double      load     = 0.0;   // pF, total net capacitance OpenSTA used
  double      delay    = 0.0;   // ns
  double      out_slew = 0.0;   // ns
};

// Points of the held group keyed by output edge, checked against the edges
// the discovered arc gives. Throws on a swapped or missing edge, or a load
// outside the range report_net gives.
std::map<std::string, DcalcPoint> dcalc_points(const DcalcReport& report, const logic::Arc& arc);

struct StageCheck {
  std::string edge;              // output edge of the stage
  double      sta        = 0.0;  // ns
  double      spice      = 0.0;  // ns
  double      difference = 0.0;  // ns, sta - spice
  double      bound      = 0.0;  // ns, larger of the relative and absolute limits
  bool        pass       = false;
};

// arc_error_pct of ngspice or arc_error_ps, whichever is larger; throws on a
// non-finite figure or a limit that is not positive
StageCheck judge_stage(const std::string& edge, double sta, double spice,
                       const charz::UnseenLimits& limits);

// ----------------------------------------------------------------------------
// Gate
// ----------------------------------------------------------------------------
struct EdgeCheck {
  std::string edge;
  double      sta   = 0.0;   // ns
  double      spice = 0.0;   // ns
  double      error = 0.0;   // (sta - spice) / spice
  bool        pass  = false;
};

constexpr double path_limit = 0.10;

// throws on a non-positive or non-finite figure
EdgeCheck compare_edge(const std::string& edge, double sta, double spice,
                       double limit = path_limit);

struct PathCheck {
  EdgeCheck max;
  EdgeCheck min;
};

// max arrival against the run on the real pins, min arrival against the run
// with the low-end loads
PathCheck compare_path(const std::string& edge, const StaEdge& sta, double spice_max,
                       double spice_min);

// relative tolerance of the table sum against the path figure, with a floor
constexpr double stage_sum_tolerance = 0.005;
constexpr double stage_sum_floor_ns  = 0.001;

bool stage_sum_agrees(double path_delay, const std::vector<StagePoint>& points);

// the failing rows of a path report's edge table, as "path6 rise min -11.31%";
// a missing report, or one with no failing row, throws
std::string failing_path_rows(const fs::path& report);

// every reported output slew against its transition table, same tolerance
bool stage_slews_agree(const std::vector<StagePoint>& points);

}  // namespace peel::compare
