# Reports

The reports below are short text files written by the flow. Each one names the command that made it in its first lines, and each is rewritten by the make target given here.

| report | make target | command | contents |
|---|---|---|---|
| `kit_median_CORNER.txt` | `make gates` | `peel-arcs compare` | per-cell median error against the kit's tables, histograms of delay and slew error |
| `unseen_CORNER.txt` | `make unseen` | `peel-arcs unseen` | every written table against a direct simulation at its unseen points |
| `timed_PATH_CORNER.txt` | `make path` | `peel-arcs path` | each fixed path at each corner it serves (path3 and path5 of three stages, path4 of four), OpenSTA against ngspice, per edge and per stage, and the stage check (`report_dcalc` against ngspice) of a path that names one |
| `verify_CORNER.txt` | `make verify` | `peel-arcs verify` | toggle and hold verdict of every arc |
| `model_study_tt_025C_1v80.txt` | `make model-study` | `peel-arcs lib --models ngspice`, then `peel-arcs compare` | the kit median at tt with the kit's ngspice model set on the same netlists; a study only, never written as a model |
| `bench_characterisation.txt` | `make bench` | `peel-arcs lib --runner batch` and `--runner session --stats`, then `peel-arcs bench` | wall time, core-seconds, time inside `tran`, points, model loads, their ratio and the largest worker's resident size for mux2i_2 and fa_1 at ss_n40C_1v60, batch decks against sessions, and whether both wrote the same Liberty |
| `corner_screen.txt` | `make screen` | `peel-arcs lib --screen` and `peel-arcs compare` per corner, then `peel-arcs screen` | the screened kit median of every default cell at all sixteen kit corners, on a 3x3 grid with no refinement, and which cells go to full characterisation |
| `fa_1_kit_study.txt` | none; run once from the command line | `peel-arcs study` | fa_1's kit median at ss_n40C_1v60 per arc, output, edge and side state, the split of errors by sign, and the method checks; sections 9 and 10 are written text added to the command's output, and a rerun drops them |
