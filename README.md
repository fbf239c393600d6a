# peel-arcs

peel-arcs finds the timing arcs of a standard cell from its transistor netlist alone, characterises them in ngspice, and writes Liberty that OpenSTA and Yosys read. The netlists are re-extracted from the kit's layout with full R and C, so each arc's delay includes the cell's own wiring. The design is described in `doc/datasheet.rst`, and the review findings with the run that covers each are in `doc/design_review.rst`.

## 1 Setting up a fresh machine

Two commands set up a machine of the project's kind (Debian 13 with the EDA tools and the sky130A kit under `$PDK_ROOT`). Both must run as root, because `make deps` installs Debian packages.

| purpose | command |
|---|---|
| build everything and run the main job on the default cells and corners | `make deps all` |
| pass the tests | `make deps test` |

The main job extracts all ten cells, discovers their arcs, verifies the default cells at `tt_025C_1v80`, and then works corner by corner at the written corners, those with a file under `lib/CORNER/` (ten in this release: `ss_100C_1v40`, `ss_100C_1v60`, `ss_n40C_1v28`, `ss_n40C_1v35`, `ss_n40C_1v40`, `ss_n40C_1v44`, `ss_n40C_1v60`, `ss_n40C_1v76`, `tt_025C_1v80` and `tt_100C_1v80`). At each it screens the default cells on a 3x3 grid, characterises in full those whose screened kit median is at most 12% (timing, internal energy and pin capacitance with their own checks), applies the kit-median gate, writes the passing cells under `lib/CORNER/`, merges each corner into `build/lib/peel_arcs__CORNER.lib`, runs the unseen-point and timed-path gates, and runs the Yosys mapping check. The default cells are the six of the specification, `sky130_fd_sc_hd__mux2i_2`, `sky130_fd_sc_hd__a2bb2o_1`, `sky130_fd_sc_hd__fa_1`, `sky130_fd_sc_hd__o311ai_4`, `sky130_fd_sc_hd__einvn_8` (the three-state inverter, with `three_state_enable` and `three_state_disable` arcs) and `sky130_fd_sc_hd__xnor3_1`, and the four basis cells that Yosys needs to map a design, `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__buf_1`, `sky130_fd_sc_hd__nand2_1` and `sky130_fd_sc_hd__nor2_1`. `make corners` runs the screen at all sixteen kit corners (`reports/corner_screen.txt`) and then the main job at every one of them. The main job was not timed as one run on 8 cores in this release. Its parts ran side by side on one 8-core machine on 2026-12-21, with the settled-start decks (design review DR-78) and from empty caches: the screens of the ten written corners took 17,497 core-seconds on two workers a corner (the `lib:` lines of `lib --screen`), and the full runs of every cell that the screen picks there, less those of `NOT_RUN`, took 47,661 core-seconds in 48 jobs, one cell and corner a job on one to three workers, up to four jobs at once (the `lib:` lines of those runs); o311ai_4 alone took 5,281 and 5,890 core-seconds at `ss_n40C_1v60` and `ss_n40C_1v76`. The six ff corners were screened too, on one worker each, at low priority until the full runs ended (9,228 core-seconds). All of it ran in about 2 h 45 min of wall time. `NOT_RUN` names `CORNER/CELL` entries that the screen picks but whose full run is left out; `make charz gates` then skips them and lists each with its screened median. This release's libraries were published with `NOT_RUN` set to o311ai_4 at `ss_100C_1v40`, `ss_n40C_1v28`, `ss_n40C_1v35`, `ss_n40C_1v40` and `ss_n40C_1v44` (`corners:full_not_run`). `SIGNOFF_LEFT_OUT` names `CORNER/CELL` entries that pass the kit median but are left out on signoff's reference check (o311ai_4 at `ss_100C_1v60`, design review DR-41 and DR-77; xnor3_1 at `ss_n40C_1v28` and `ss_n40C_1v35`, left out before, is written since the settled-start tables), and `PATH_LEFT_OUT` names `CORNER/CELL=REPORT` entries left out on the timed-path gate, with the path report whose failing rows go in their pending row (none in this release: mux2i_2 at `ss_100C_1v40` and `ss_100C_1v60`, left out before on path6's minimum, DR-75, meets it with the settled-start tables). `CELLS`, `CORNERS` and `JOBS` can be set on the make command line, and a `CELLS` given there narrows extraction and discovery to those cells too. A command refuses an output path it cannot write before it runs any simulation.

The written cells and corners, with the median error of each against the kit's tables, are listed in `reports/kit_median_CORNER.txt`. A cell or corner that misses a gate is left out and stands in `signoff/pending` with its measured figure.

## 2 Tools

The tools below are used where the machine has them. None is copied into the repository.

| tool | use |
|---|---|
| Magic 8.3, netgen 1.5 | extraction and layout-versus-schematic match |
| ngspice 45 | every simulation, one thread per run |
| OpenSTA (`sta`) | reading the written Liberty, timing the fixed paths and the mapped netlists |
| Yosys 0.69 | mapping the designs of `tests/cases/designs/map_*.v` onto each written corner |
| `signoff` | the project's sign-off: `signoff run signoff/peel_arcs.toml` |
| CMake, g++ 12, ccache, Eigen 3.4, Boost, GoogleTest, CLI11, nlohmann-json, fmt, gnuplot | build and tests, from Debian's packages; ccache keeps the compiled objects under `build/ccache`, so that the fault build in signoff's copy of the project recompiles only the patched file |

`signoff` is a tool that the project needs and does not build. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason, and no release is made while that list holds a row.

## 3 Commands

The tool is one binary, `build/cmake/peel-arcs`, with the subcommands below.

| subcommand | reads | writes |
|---|---|---|
| `discover NETLIST -o arcs/CELL.json` | extracted netlist | ports, roles, functions, arcs |
| `verify arcs/CELL.json --corner C` | arcs, kit Liberty header | one deck per arc, toggle and hold verdicts |
| `lib --cell CELL --corner C` | arcs, netlist, kit Liberty header | `build/charz/C/CELL/` (timing, energy and capacitance results, point cache, session transcripts), `build/cand/C/CELL.lib` |
| `compare --kit KIT.lib --lib LIB ...` | written and shipped Liberty | kit-median report and histograms |
| `publish --corner C ...` | comparison | `lib/C/CELL.lib` for passing cells, pending rows for the rest |
| `unseen LIB ... --corner C` | written Liberty | direct simulation at unseen points |
| `path --corner C --path P.json ... [--run WORDS]` | written Liberty, netlists | OpenSTA against ngspice on each fixed path that serves the corner, and on its checked stage (`report_dcalc`) when the definition names one |
| `merge -o OUT LIB ...` | per-cell Liberty of one corner | one library per corner |
| `map --corner C --basis CELL ... --design D.v ...` | merged corner library, behavioural designs | Yosys-mapped netlists under `build/map/C/`, and the verdict: every written cell mapped, no other cell, OpenSTA reads each netlist cleanly (exit 2 when a basis cell is not written) |
| `screen JSON ... --picks DIR --report R` | comparisons of `lib --screen` candidates | `DIR/CORNER.cells` (cells to characterise in full), `reports/corner_screen.txt` |
| `study --kit KIT.lib --lib LIB --cell CELL` | written and shipped Liberty of one cell | errors per arc, output, edge and side state (`reports/fa_1_kit_study.txt`) |
| `bench STATS ... --report R` | `lib --stats` files of the benchmark | `reports/bench_characterisation.txt` |

Characterisation runs on persistent ngspice sessions, one pool of `-j` workers per cell and corner, each worker holding the cell's circuit with the models loaded once. Every point is cached under `build/charz/CORNER/CELL/points/`, so a rerun simulates nothing and a killed run resumes. `lib --screen` runs a 3x3 grid with no refinement. `make bench` characterises mux2i_2 and fa_1 at `ss_n40C_1v60` with the batch decks of the first release and with sessions, from empty caches, and writes `reports/bench_characterisation.txt`.

`make model-study` characterises mux2i_2 and a2bb2o_1 at `tt_025C_1v80` with the kit's other model set (`libs.tech/ngspice`) into `build/cand-ngspice/` and compares them with the kit. It explains the tt miss and is never written as a model.

## 4 Continuous integration

`.ci/run` runs the test command, verifies mux2i_2, a2bb2o_1, einvn_8 and the four basis cells at `tt_025C_1v80`, re-checks the committed Liberty against the three accuracy gates at every written corner (each timed path against its maximum and minimum ngspice runs), runs the mapping check at every written corner (it fails where every basis cell is written and the check fails, and where a `mapping:CORNER` row is missing or stands at a corner that passes), re-characterises the CI sample (`sky130_fd_sc_hd__mux2i_2`) at one fixed corner, `ss_n40C_1v60`, prints `signoff/pending` and runs `signoff run signoff/peel_arcs.toml`, which judges every written corner. It fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`, and whenever an accuracy gate is missed by a written model. Each step prints its wall time. A run restricted to two cores (`taskset -c 0,1`) must end within 60 minutes; its measured step times are in `doc/design_review.rst`, finding DR-16.
