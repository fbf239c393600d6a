.. ---------------------------------------------------------------------------
.. datasheet.rst : peel-arcs datasheet
.. ---------------------------------------------------------------------------

===================
peel-arcs datasheet
===================

1 Design
========

peel-arcs finds the timing arcs of a standard cell from its transistor netlist
alone, characterises them in ngspice and writes Liberty that OpenSTA reads. The
netlists are extracted again from the kit's layout with full R and C, so every
delay includes the cell's own wiring. The tool is one C++17 binary,
``build/cmake/peel-arcs``. Magic and netgen do the extraction, ngspice every
simulation and OpenSTA the timed path. The sign-off is ``signoff``, which the
project uses and does not build.

The flow runs per cell and per corner. Each step reads the files of the step
before it, so any step can be rerun alone. ``make all`` runs the steps in the
order of the table below on the default cells (``CELLS``) and corners
(``CORNERS``), with ``JOBS`` ngspice workers.

.. list-table::
   :header-rows: 1
   :widths: 10 34 28 28

   * - Step
     - Command
     - Reads
     - Writes
   * - extract
     - ``make extract`` (``extract/extract.sh KIT CELL``)
     - kit GDS and CDL, kit Magic and netgen setup
     - ``ext/CELL.spice``, ``ext/CELL.area``, ``build/lvs/CELL.spice``,
       ``build/lvs/CELL.log``
   * - discover
     - ``peel-arcs discover ext/CELL.spice -o arcs/CELL.json``
     - extracted netlist
     - ports, roles, functions, arcs and ``when`` states
   * - verify
     - ``peel-arcs verify arcs/CELL.json --corner C``
     - arcs, kit Liberty header
     - one deck per arc, toggle and hold verdicts
   * - lib
     - ``peel-arcs lib --cell CELL --corner C``
     - arcs, netlist, kit Liberty header
     - ``build/charz/C/CELL/``, ``build/cand/C/CELL.lib``
   * - compare
     - ``peel-arcs compare --kit KIT.lib --lib LIB ... --corner C``
     - candidate and kit Liberty
     - ``reports/kit_median_C.txt``, ``build/compare/C.json``
   * - publish
     - ``peel-arcs publish --corner C ...``
     - comparison, candidates, cache
     - ``lib/C/CELL.lib`` for passing cells, ``build/gates/C.rows``
   * - merge
     - ``peel-arcs merge -o build/lib/peel_arcs__C.lib LIB ...``
     - written Liberty of one corner
     - ``build/lib/peel_arcs__C.lib``
   * - unseen
     - ``peel-arcs unseen LIB ... --corner C``
     - written Liberty, arcs, netlists
     - ``reports/unseen_C.txt``
   * - path
     - ``peel-arcs path --corner C``
     - written Liberty, arcs, netlists, ``tests/cases/paths/path3.json`` and ``path4.json``
     - ``reports/timed_PATH_C.txt``

Characterisation, pin capacitance, leakage and the unseen-point gate run on
persistent ngspice sessions (section 6.6). Verification and the timed path
run one deck file per arc or path, each an ``ngspice -b`` call in its own run
folder. Every ngspice process runs one thread. A failed ``.measure``, a
missing result, an error line or a non-zero exit of ngspice fails the point or
deck and is never replaced by a default.
Every output path a command is given (report, JSON, Liberty folder, rows) and
its own run folder are checked writable before the first simulation, so a bad
path fails at once rather than after the runs. ``tests/shell/test_output_paths.sh``
gives each command an output under a plain file and checks that it fails with
no simulator call.

``make extract`` and ``make discover`` cover the six cells, or exactly the
cells named in ``CELLS`` when it is set on the command line. Each netlist and
arc file has its own file rule (``arcs/%.json`` from ``ext/%.spice`` and the
binary), and every step that runs the binary names it as a prerequisite, so no
step uses a stale build and ``make -j`` runs cmake once.

The sources are arranged in layers, and a folder includes only folders below
it. The order, from the bottom, is given in the table below.
``tests/shell/test_layers.sh`` checks every include against it.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Folder
     - Contents
   * - ``base``
     - corners and kit paths, thresholds, limits file, JSON reading, output
       path checks
   * - ``netlist``
     - SPICE and CDL reader
   * - ``logic``
     - port roles, CCCs, switch-level solver, functions, arcs, the cell and
       arc model and its file
   * - ``liberty``
     - Liberty model, reader, writer, interpolation, merge
   * - ``spice``
     - deck filling, ngspice runs, result parsing, verification
   * - ``charz``
     - grids, refinement, measurements, Liberty assembly, unseen points
   * - ``compare``
     - kit comparison, timed path
   * - ``app``
     - the command line and its subcommands

One model of a cell, its ports and its arcs (``logic::Cell``) is written by
discovery and read back from ``arcs/CELL.json`` by every later step.

2 Kit and cells
===============

The kit is sky130A, read where it lies under ``$PDK_ROOT``. Device models are
loaded once per worker from ``libs.tech/combined/sky130.lib.spice`` at the
corner's process. Every NLDM corner that the kit ships is a candidate, sixteen
in all. A corner is named as the kit names it. Its process (the models'
section, ss, tt or ff) comes from the name, because every kit file says
``process : 1.0``, and its voltage and temperature come from the kit Liberty's
``operating_conditions``, which must agree with the name. Delay and slew
thresholds and ``slew_derate_from_library`` come from the same header. The two
ccsnoise files repeat NLDM corners and are not corners of their own. No kit
timing table is copied into the project.

The six cells are listed below with the function that discovery gives, the
number of arcs it finds, and the corners where a model of it is written. The
six cells are screened at all sixteen corners and characterised in full where
the screen allows (section 8.1). A cell is written at a corner only where it
passes the gates of section 8.

.. list-table::
   :header-rows: 1
   :widths: 26 50 8 16

   * - Cell
     - Function as discovered
     - Arcs
     - Written
   * - sky130_fd_sc_hd__a2bb2o_1
     - ``X = (!A1_N&!A2_N) | (B1&B2)``
     - 12
     - ``ss_n40C`` at 1v28, 1v35, 1v40, 1v44, 1v60 and 1v76
   * - sky130_fd_sc_hd__mux2i_2
     - ``Y = (!A0&!S) | (!A1&S)``
     - 6
     - ``ss_n40C`` at 1v28, 1v35, 1v40, 1v44, 1v60 and 1v76;
       ``ss_100C`` at 1v40 and 1v60
   * - sky130_fd_sc_hd__fa_1
     - ``COUT = (A&B) | (A&CIN) | (B&CIN)``,
       ``SUM = (!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)``
     - 18
     - ``ss_n40C_1v76``
   * - sky130_fd_sc_hd__o311ai_4
     - ``Y = !B1 | !C1 | (!A1&!A2&!A3)``
     - 17
     - ``ss_n40C`` at 1v60 and 1v76
   * - sky130_fd_sc_hd__einvn_8
     - ``Z = !A``, ``three_state = TE_B``
     - 5
     - ``ss_n40C`` at 1v60 and 1v76; ``tt_025C_1v80`` and ``tt_100C_1v80``
   * - sky130_fd_sc_hd__xnor3_1
     - ``X = (!A&!B&!C) | (!A&B&C) | (A&!B&C) | (A&B&!C)``
     - 12
     - ``ss_n40C`` at 1v28, 1v35, 1v40, 1v44, 1v60 and 1v76; ``tt_100C_1v80``

3 Extraction
============

``make extract`` runs ``extract/extract.sh`` on each of the six cells. Magic
reads the kit GDS in batch, runs ``extract all`` once and writes two netlists
from it, as the table gives. The cell area is taken from the placement boundary
and written to ``ext/CELL.area``.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - File
     - Magic settings
     - Use
   * - ``build/lvs/CELL.spice``
     - ``ext2spice lvs``
     - netgen match against the kit CDL
   * - ``ext/CELL.spice``
     - ``extresist all``, ``ext2spice cthresh 0``, ``ext2spice extresist on``
     - every later step and signoff

``extresist all`` is needed because Magic's default tolerance leaves most inner
nets without resistors. Magic writes the capacitor cards in an order that varies
from run to run, so ``extract/order_caps.awk`` sorts the two nodes of every
card, sorts the cards by node pair and numbers them again. Two capacitors on
one node pair stop the step.

The kit CDL names its devices ``nfet_01v8`` and ``pfet_01v8_hvt`` on ``M``
cards, which netgen treats as black boxes. ``extract/cdl_subckt.awk`` therefore
copies the cell's subcircuit to ``build/lvs/CELL.cdl.spice`` with every ``M``
card turned into an ``X`` card on the ``sky130_fd_pr__`` model. The latch
devices ``special_nfet_01v8`` and ``special_pfet_01v8_hvt`` are mapped the same
way, and a card on any other model stops the copy. netgen then runs with the
kit's setup file, and the step fails unless it prints "Circuits match
uniquely". All six cells match, and so do dlxtp_1, dlrtp_1 and mux4_2, which
use the latch devices (``tests/shell/test_extract_latches.sh``). The full-RC
netlist does not match by itself, because its resistors split nets, so the
match is always made on the connectivity netlist.

Both netlists and the area are written in the run folder
``build/extract/CELL/`` and moved into ``ext/`` only after the unique match. A
failed extraction removes ``ext/CELL.spice`` and ``ext/CELL.area``, committed
ones too, so that no later step reads a netlist that the kit's schematic no
longer matches. ``tests/shell/test_extract_no_match.sh`` damages a copy of the
CDL mapping so that one device is lost and checks that netgen's failure leaves
no netlist in ``ext/``.

A kit that is not installed, a missing kit file or a cell that is not in the
CDL stops the step with a message that names it. ``tests/shell/test_extract.sh``
checks the messages for a wrong kit (``nokit``) and an unknown cell, and checks
that a fresh extraction of mux2i_2 is byte-equal to the committed netlist.

4 Discovery
===========

The netlist reader takes ``.subckt`` ports, ``X`` and ``M`` devices on
``sky130_fd_pr__nfet*`` and ``pfet*`` models (``special_nfet_01v8`` and
``special_pfet_01v8_hvt`` read as n and p), ``R`` and ``C`` cards and ``+``
continuations. An unknown card, a missing terminal or a model that is neither n
nor p is an error that names the line. So is a device without ``w`` or ``l``,
a size that is not positive, and a parameter with no value (``pd=`` at the end
of a cut line), because a cut card loses its values first. An error on a
continued card names the card's first line. Parameters the reader does not use
may hold words (``topography=normal`` in the kit CDL). Nodes joined by
resistors are merged into one net, so node names play no part.

Port roles follow from connectivity alone, by the rules below. A port that
these rules leave with no role, or with two, is rejected by name.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Role
     - Rule
   * - n-well bias
     - the net on every pfet bulk
   * - substrate bias
     - the net on every nfet bulk
   * - power
     - a port net on pfet source or drain terminals only
   * - ground
     - a port net on nfet source or drain terminals only
   * - input
     - a port net on gates only
   * - output
     - a port net on source or drain terminals of both kinds

Devices are grouped into channel-connected components with the rails as cut
points, and the cell is solved at switch level for every input vector. A group
of nets joined by on devices holds 1 when it reaches power only, 0 when it
reaches ground only, and X when it reaches both. A port with no value is high
impedance. Inner gates are evaluated again until nothing changes, which settles
the pass-gate nodes of xnor3_1. An X on an output or a vector that does not
settle in 2^k + 1 sweeps (k inner nets, the last sweep confirming that nothing
changed) is an error. With one inner net a two-stage buffer needs all three, so
buf_1, buf_2 and clkbuf_1 discover as X = A with one positive-unate arc. The
Liberty ``function`` is the sum of products of the on-set, and ``three_state``
is that of the high-impedance set.

A cell that stores state is refused with that reason and its feedback nets
named. When a vector leaves an output unknown, the nets on loops of the CCC
graph (a CCC whose output reaches its own gates through other CCCs) are held at
0 and then at 1 and released. If both starts settle with driven outputs into
two different states, the cell stores state. dlxtp_1 and dlxtn_1 are refused
naming ``M0, m1``, and dfxtp_1 naming ``M0, M1, S0, S1``. The loop check runs
only on a failed vector, because the pass-gate stage of xnor3_1 gates its own
CCC and is a loop of the graph. A ring oscillator runs out of sweeps and keeps
the solver's message. ``peel-arcs discover`` over the 437 subcircuits of the
kit CDL (run of 2026-12-20 on this release) discovered 325, refused 69 as
storing state (every flip-flop, latch, clock gate and lpflow_inputisolatch_1,
and no combinational cell) and stopped on 43 others. Of those, 32 have a port
with no role (fill, tap, decap, diode, bleeder, keep-alive power and one level
shifter), 6 are level shifters with a port of two roles, 3 hold resistor cards
on models, and macro_sparecell holds sub-cell instances. fah_1 fails with "does
not settle output COUT", a limit of the switch-level solver on its pass-gate
adder and not stored state.

A side state of the other inputs sensitises an input to an output when the
output differs between the two input levels. Each sensitising state is one arc
with its own ``when``, ``sdf_cond`` and sense, and a blocking state under which
the output holds and stays driven is stored with it. einvn_8's three-state arcs
list only the input edge that enables or disables the output. Enable from TE_B
is ``negative_unate`` and disable ``positive_unate``, as in the kit.

The unit tests in ``tests/unit/test_logic.cpp`` and
``tests/unit/test_logic_arcs.cpp`` give every truth table and every arc of the
six cells and check the arc counts of section 2 (70 in total). Port roles are
tested on all six cells and on two garbled netlists, one with a port of no role
and one with a port of two roles.

5 Verification
==============

``peel-arcs verify`` fills ``decks/verify.sp`` once per arc, so each arc loads
the models once. The deck first applies the sensitising state and a rising then
falling ramp on the related pin, and then the blocking state with the same ramp.
An arc passes when the output crosses both 10% and 90% of the swing on each
edge of the first run and stays within 10% of its rail throughout the second.
An arc with no blocking state holds its related pin low in the second run. The
run settings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Value
   * - input slew (20% to 80%)
     - 100 ps
   * - output load
     - 5 fF
   * - settle after each ramp
     - 3 ns
   * - first edge, three-state arcs
     - 0.5 ns
   * - VDD/2 source, connected and open
     - 1 mOhm, 1 TOhm
   * - pull switch, on and off
     - 2 Ohm, 1 TOhm, opened at half the time to the first edge
   * - corner
     - ``tt_025C_1v80`` (``VERIFY_CORNER``)

5.1 Three-state outputs
-----------------------

A three-state output is judged by level where it is driven and by current
where it is not. The deck holds the output at VDD/2 through a resistor whose
value each run sets, so the sensitising run of A->Z is that of any other arc.
Currents are read in the VDD/2 source and are positive out of the cell. The
runs and their pass rules are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Arc
     - Runs
     - Passes when
   * - data input, output disabled in the blocking state (A_Z_0)
     - sensitising run as for any arc, then the enabled output held at VDD/2
       with the ramp, then the blocking state held at VDD/2 with the ramp
     - the output toggles, and the current of the blocking run settled before,
       between and after the ramps is under 1% of the smaller of the two
       enabled drive currents (read just before each edge of the related
       pin); the peak inside the ramps is reported
   * - ``three_state_enable``
     - output pulled to the rail opposite its final level, pull released,
       then the enable edge
     - the level just before the edge is within 10% of the pulled rail, and
       the output then crosses 10% and 90% of the swing
   * - ``three_state_disable``
     - output held at VDD/2 with the driver enabled, then the disable edge
     - the current just before the edge is non-zero with the sign of the
       driven level, and the current at the end and its largest magnitude over
       the second half of the settle time are under 10% of it
   * - enable and disable, second run
     - related pin held at its enabled level under the side state
     - the output stays within 10% of its rail

A missing or unparsed current fails the arc in the same way as a level. The
unit tests in ``tests/unit/test_verify.cpp`` take each bound just inside and
just outside, the two drive currents in either order, a disable current that
never falls, and an enable run of einvn_8 pulled to the wrong rail.

5.2 Results
-----------

CI verifies mux2i_2, a2bb2o_1 and einvn_8. The ramp on A couples through the
gate overlap of the A-gated devices, which sit next to Z, into the held output,
so the blocking run of A_Z_0 is judged on its settled current and its peak is
reported (design review, finding DR-43). Runs of ``peel-arcs verify`` on
einvn_8 at two corners gave the figures below, and every arc passed.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 15 15

   * - Corner
     - Drive, A low
     - Drive, A high
     - Largest settled
     - Bound
     - Peak in the ramps
   * - ``tt_025C_1v80``
     - 325.4 uA
     - -829.4 uA
     - 0.026 nA
     - 3.254 uA
     - 69.48 uA
   * - ``ss_n40C_1v60``
     - 151.4 uA
     - -591.7 uA
     - 14.9 nA
     - 1.514 uA
     - 60.14 uA

The disable arcs fell to 0.009% (A low) and below 0.001% (A high) of their
enabled current at ``tt_025C_1v80``, and to 0.22% and 0.017% at
``ss_n40C_1v60``.

6 Characterisation
==================

6.1 Grid
--------

``peel-arcs lib`` gives each arc ``cell_rise``, ``cell_fall``,
``rise_transition`` and ``fall_transition`` over input slew and output load,
with each edge of a point measured in a transient of its own that starts at
the DC operating point of the edge's initial vector (finding DR-78 of the
design review). A first sweep at 5 ps and
the loads 0.5 fF and 80 fF fits a line to output slew and to delay against
load. The last load is where the weaker edge's slew reaches 1.5 ns. The starting
grid is set as below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40 20

   * - Axis
     - Start
     - End
     - Spacing
   * - input slew
     - 5 ps
     - 1.5 ns
     - geometric, 7 points
   * - output load
     - 0.5 fF
     - the last load of the first sweep
     - geometric, 7 points

The input is a ramp whose time between the slew thresholds is the slew,
which matches the ``ramp`` driver waveform of the written header. Delay is
measured at 50% of the supply, and slew between the header's thresholds scaled
by its ``slew_derate_from_library``. An arc asks for its points in stages
(first sweep, starting grid, each refinement round, unseen points), and each
stage's points run on the cell's session pool (section 6.6).

The tests ``SettledStart.*`` hold the written tables to a deck of their own,
in which the related pin falls once from the DC operating point of its initial
vector, with the side inputs tied to the rails of the ``when`` state and a
0.5 ps maximum step. They cover the eight falling-input points of finding
DR-78: fa_1 CIN->SUM (``A&B``, twice) and B->COUT (``A&!CIN``) and mux2i_2
A0->Y and A1->Y at ``ss_n40C_1v76``, and o311ai_4 A1->Y at ``ss_n40C_1v60``
(twice) and ``ss_n40C_1v76``. Each written figure must lie within the
unseen-point bound, 5% or 2 ps. On the tables of the run of 2026-12-21 they
read -0.09% to +0.05%. On the tables before that run, which timed the falling
edge about 1 ns after the rising one, seven of the eight missed, at -5.23% to
-8.69%.

``peel-arcs lib --screen`` runs a 3x3 grid over the starting grid's ends with
no refinement and no unseen points, into ``build/charz-screen/`` and
``build/cand-screen/``.

6.2 Window, step and deck settings
----------------------------------

Each point gets its own window from the first sweep's estimates of output slew
and delay at its load. The window rules are given below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Rule
   * - edge
     - starts at 20 ps, from the operating point of its initial vector
   * - settle after the ramp, to the end of the edge's transient
     - 0.1 ns + 2 x delay estimate + 4 x output slew estimate
   * - maximum step
     - output slew estimate / 40, at least 0.1 ps
   * - first sweep (no estimate yet)
     - 10 ns settle, 2 ps maximum step

The step follows the output edge rather than the input ramp, because ngspice
places breakpoints at the ramp corners. A step tied to the input ramp over the
whole window costs several times the run time.

Every deck and point template sets its integration method and tolerances
explicitly. A point template sets them after ``reset``, because ``reset``
restores the circuit's own options. The values are listed per template in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - Template
     - Analysis
     - Options
   * - ``point_arc.sp``
     - two transients per point, one per edge
     - ``method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7``
   * - ``path.sp``
     - two transients, one per input edge
     - ``method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=7``
   * - ``verify.sp``
     - two transients, three where a blocking state disables the output
     - ``method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17``
   * - ``point_pincap.sp``
     - two transients per state, one per edge
     - ``method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=7``
   * - ``point_leakage.sp``
     - operating point per state
     - ``reltol=1e-6 abstol=1e-16 vntol=1e-9``

With ngspice's defaults and one window for the whole grid, fa_1 CIN->COUT read
8.8% slow at 5 ps and 0.5 fF (the design review, finding DR-9). The tests
``CharzSim.ProjectStepDelaysMatchPicosecondStep`` and
``CharzSim.ProjectStepSlewsMatchPicosecondStep`` simulate that arc (A=1, B=0)
at ``tt_025C_1v80``, 5 ps and 0.5 fF with the project's step and with a 1 ps
maximum step, and require agreement within 0.5%. They run on a session pool,
each edge from its own operating point, and their run of 2026-12-21 with the
settled-start decks gave the figures below. The falling edge moved from the
earlier decks (cell_fall 304.044 ps, fall_transition 56.998 ps), because it no
longer follows the rising edge (finding DR-78).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Project step (ps)
     - 1 ps step (ps)
     - Difference
   * - cell_rise
     - 124.155
     - 124.148
     - +0.006%
   * - cell_fall
     - 304.020
     - 304.020
     - +0.000%
   * - rise_transition
     - 38.347
     - 38.314
     - +0.086%
   * - fall_transition
     - 57.495
     - 57.484
     - +0.020%

An earlier rule, the slower of the ramp and the slew estimate over 20, read
rise_transition 1.14% high in the same test and was replaced.

6.3 Refinement
--------------

After the starting grid, the midpoint of every axis interval is simulated at
every grid line of the other axis and compared with the linear value of the
table. An interval is split where the difference exceeds the larger of 2.5% of
the simulated value and 1 ps. The picosecond floor is needed where a delay
crosses zero. At most four rounds of insertion are made, followed by a closing
test of the newest intervals. An arc with an interval still open fails, is left
out of the Liberty and is listed with its worst interval.

The tests ``CharzRefine.ZeroCrossingStopsWithFloor`` and
``CharzRefine.ZeroCrossingWithoutFloorStopsAtRoundLimit`` use a table that
crosses zero and carries a deterministic 0.3 ps ripple. With the 1 ps floor it
converges within the round limit. Without the floor it stops after exactly four
rounds with an interval open.

After refinement, each arc is simulated directly at three unseen points: the
centre of the middle interval on both axes, and the centre of the last interval
on each axis with the middle interval of the other. An arc whose tables miss
these points by more than 5% or 2 ps, whichever is larger, is left out of the
Liberty. Section 8 gives the same gate as run on the written libraries.

6.4 Pin capacitance
-------------------

Input capacitance is the charge drawn from an ideal ramp on the pin over the
swing, divided by the supply. The ramp has a 50 ps slew and every output is
loaded by 5 fF. The pin is measured in each sensitising state of its arcs, and
rise and fall are averaged over those states. ``rise_capacitance`` and
``fall_capacitance`` are written with ``capacitance`` as their mean. Each edge
is a transient of its own from the operating point of the pin's initial level,
and runs until the cell settles (2 ns after the ramp), so rise and fall charge
are equal up to leakage. States that switch no output are measured too, and each
input carries ``rise_capacitance_range`` and ``fall_capacitance_range`` from
the least to the greatest charge over every state measured. The writer refuses
a range that runs from high to low or that does not hold the pin's own rise or
fall capacitance.

The written value is checked against a second run of every sensitising state
at another slew, 0.155 ns (the centre of the inner interval of the slew axis),
with the same loads. Each state's rise and fall charge must lie within the
specification's 5% (``arc_error_pct``) of the written rise and fall
capacitance. Charge over the full swing hardly moves with the slew, so the
check in effect bounds the spread of the sensitising states about their mean.
The tests ``PinCapBound.*`` cover the bound just past 5% in both directions,
the worst state in both orders and missing values.

The test ``PinCap.CapacitorAndResistorByHand`` runs the point template on a pin with
5 fF and 200 kOhm to ground at a 0.6 ns slew. Each edge is a transient of its
own from its operating point. The resistor adds charge over the held-high time
of the rise window and takes it away over half of the falling ramp. Its run of
2026-12-21 gave a rise of 17.5002 fF against 17.5 fF by hand and a fall of
2.49981 fF against 2.5 fF.

6.5 Leakage
-----------

Leakage is an operating point at every input state, with the power taken from
the VPWR and VPB sources. It is written as ``leakage_power`` per state with its
``when``, and ``cell_leakage_power`` is the mean over the states. At ``ss_n40C_1v60`` the supply current of a state is set
by ngspice's gmin rather than by the devices (mux2i_2 with every input low
draws 12.8 pW at the default gmin and 8.8 fW at ``gmin=1e-15``), so the
written figure is that floor. It stands on ``signoff/pending`` as
``leakage:gmin_floor`` (design review, finding DR-30).

6.6 Sessions and cache
----------------------

A job is one cell at one corner. Its pool holds up to ``-j`` workers, each one
``ngspice -p`` process with one thread that holds the cell's session circuit
(``decks/session.sp``) with the models loaded once. A worker starts when
points wait and none is free. Every input of the circuit is a ramp from
``lo_PIN`` to ``hi_PIN`` at t1 and back at t2, and every output carries a
``load_PIN`` capacitor. The arcs, pins and leakage states of the cell run at
once, and any worker runs any point. A point is the text of one of the
templates below with its values filled in. It sets every parameter of the
circuit, so a point's figures do not depend on what ran before it on its
worker.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Template
     - Point
   * - ``point_arc.sp``
     - one grid point of an arc in two transients, each from the operating
       point of its initial vector: the related pin rises at t1 in the first
       and falls at t1 in the second, with t2 beyond the stop; the arc's
       output carries the load and the other outputs none, and four ``meas``
       lines give both delays and both slews
   * - ``point_pincap.sp``
     - one state of an input pin: charge drawn by the pin's source over each
       edge, each edge a transient from its operating point, every output
       loaded
   * - ``point_leakage.sp``
     - one input state: an operating point and the power from the supplies
   * - ``point_enable.sp``, ``point_disable.sp``
     - one grid point of a three-state enable arc, one slew of a disable arc
       (section 6.7)
   * - ``point_outcap_ac.sp``, ``point_swing.sp``
     - the two second simulations of section 6.7

Each point ends with ``destroy all`` and a marker that the runner adds, and
its results are read back before the arc picks its next points. Both output
streams are read. An error line, a warning, a parameter that is not found or
ngspice's ``y/n`` prompt fails the point, and the worker is killed by its
process id and replaced. Every value is checked finite before it is sent, and
an arc point needs a positive slew, a load of at least 0 and a window longer
than its ramps. A worker that dies, or that prints no line for 900 s, is
replaced and its point runs once more, and a second death fails the arc. A
point fails when it prints more than 20000 lines.

Every command goes to the worker's transcript,
``build/charz/CORNER/CELL/runs/workerK/transcript.sp``, after the circuit. A
closed transcript is a batch deck, and ``ngspice -b transcript.sp`` run in that
folder prints the same figures (``SessionPool.TranscriptReplaysInBatch``).

Each point's result is cached in ``build/charz/CORNER/CELL/points/`` under a
key of the circuit text, with every included file replaced by a hash of its
contents, the ``.spiceinit`` lines, the ngspice version and the point text.
A rerun simulates nothing, and a killed run resumes where it stopped. The
arc, pin and leakage results are kept in the same folder (``ARC.json``,
``pin_PIN.json``, ``leakage.json`` and ``excluded.txt``), and
``peel-arcs lib --from-cache`` rewrites the Liberty from them without
simulating. ``tests/shell/test_lib_sessions.sh`` screens mux2i_2 at
``ss_n40C_1v60`` with one worker and with eight, reruns it on a full cache, and
kills a run once a third of its points are cached and resumes it. The four
Liberty files must be byte-equal, the rerun must simulate nothing, and the
resumed run must both reuse and simulate points.

``make bench`` characterises mux2i_2 and fa_1 at ``ss_n40C_1v60`` from empty
caches with the batch decks of the first release (one deck and model load per
stage, filled from the same templates) and with sessions. Its run of
2026-12-20 on 8 workers (``reports/bench_characterisation.txt``) gave the
figures below. Both runners wrote byte-equal Liberty for both cells. That run
used the decks before finding DR-78, which timed both edges in one transient;
the benchmark was not run again with the settled-start decks.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 24

   * - Cell
     - Runner
     - Wall (s)
     - Core-s
     - Loads
     - Ratio
     - Largest worker
   * - mux2i_2
     - batch
     - 93.4
     - 561.2
     - 33
     - 2.15
     - none
   * - mux2i_2
     - session
     - 46.5
     - 362.8
     - 8
     - 1.60
     - 77 MB
   * - fa_1
     - batch
     - 503.3
     - 3111.3
     - 76
     - 1.33
     - none
   * - fa_1
     - session
     - 308.1
     - 2444.5
     - 8
     - 1.18
     - 77 MB

The ratio is core-seconds over the time ngspice spent inside ``tran``, with
loads, refinement, unseen points, capacitance and leakage included. fa_1 meets
the aim of 1.3 and mux2i_2 misses it, because its points spend about 0.21 s in
``tran`` against roughly 0.1 s of ``reset`` each (design review, DR-25). The
largest worker held 77 MB at the end of the full fa_1 corner, so memory stays
flat with ``destroy all`` (DR-17).

The committed cells at ``ss_n40C_1v60`` and the ``tt_025C_1v80`` listing were
made again on sessions (run of 2026-12-20, ``make charz gates pending-check
merge unseen path``). No timing table changed, the kit medians of both corners
are unchanged, the unseen-point gate passed 564 of 564 checks, and both timed
paths read as before. The figures below changed, each in its fifth or sixth
digit. Leakage states are now separate points with a ``reset`` each, and the
pin ramp is computed by the circuit from the slew rather than passed in.

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Cell
     - Figure
     - First release
     - Sessions
   * - o311ai_4
     - ``leakage_power`` when ``A1&!A2&A3&!B1&!C1`` and ``A1&!A2&A3&B1&!C1``
     - 0.010268
     - 0.0102681
   * - o311ai_4
     - ``cell_leakage_power``
     - 0.02179486875
     - 0.021794875
   * - xnor3_1
     - ``leakage_power`` when ``!A&B&!C``
     - 0.0462353
     - 0.0462296
   * - xnor3_1
     - ``cell_leakage_power``
     - 0.04609375
     - 0.0460930375
   * - xnor3_1
     - C ``capacitance``
     - 0.003321542188
     - 0.003321541406
   * - xnor3_1
     - C ``rise_capacitance``
     - 0.003321284375
     - 0.003321282813

6.7 Three-state outputs
-----------------------

A three-state output (einvn_8's Z) carries three fixtures in the session
circuit, all switched off by every point unless the point sets them. A source
behind an ideal switch holds the output at VDD/2 or ramps it, a second switch
holds it at a rail until it opens, and a resistor ties it to a level. Their
parameters are listed below. The switches are off at 1 TOhm and on at 1 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Use
   * - ``fix_on_z``, ``fix_lo_z``, ``fix_hi_z``
     - source ``v_fix_z`` through switch ``s_fix_z``, ramped from ``fix_lo_z``
       to ``fix_hi_z`` of VDD at t1 and back at t2 (t2 lies beyond the stop of
       every transient that times an edge); its current is the driver
       current, positive out of the cell
   * - ``pull_on_z``, ``pull_level_z``, ``release_z``
     - switch ``s_pull_z`` to the rail ``pull_level_z``, opened at
       ``release_z``
   * - ``swing_r_z``, ``swing_level_z``
     - resistor ``r_swing_z`` to source ``v_swing_z`` at ``swing_level_z`` of
       VDD, which also carries the small-signal source of the C_Z check

Every figure of a three-state output is measured as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Method
   * - C_Z
     - ``point_pincap.sp`` on the output with the fixture source ramping it
       (50 ps slew, 2 ns settle) and no load, in every input state that
       disables it, averaged per edge; written as the pin's ``capacitance``,
       the mean of rise and fall
   * - enable (``point_enable.sp``)
     - the output is held at the rail it leaves and released 5 ps before the
       related pin starts to move, then timed as any arc edge; a start level
       more than 10% of VDD from that rail fails the point
   * - disable (``point_disable.sp``)
     - the output is held at VDD/2 by the fixture source; the delay runs from
       the related pin's 50% point to the first time the source current falls
       through 10% of its value before the edge, and a current that has the
       wrong sign before the edge or ends above 10% fails the point
   * - table index
     - total net capacitance, as OpenSTA computes it: the external load is
       the index less C_Z, and the first index is 0.5 fF over C_Z
   * - disable table
     - the load axis of the enable arc of the same state; no load reaches the
       held output, so each slew runs once and its value fills the row, and the
       transitions are Liberty's scalar 0
   * - input capacitance
     - as 6.4: A in its sensitising state (output enabled and loaded), and an
       input with only three-state arcs (TE_B) in the states of those arcs

Two second simulations check each three-state output at every full
characterisation. C_Z by charge is compared with the mean of the small-signal
capacitance of the output (an AC analysis at 1 GHz through the resistor, at
nine biases from 0 to VDD, by the trapezoid rule) in the first disabled state,
within 25%. A factor of 2 reads 50% or more. Each disable arc is run again at
the first slew with the output on the resistor to the opposite rail and no
source. The resistor is four times VDD/2 over the weaker enabled current of the
output's states, and the delay is taken to a tenth of the way from the level
before the edge to that rail. It must come no earlier than the current
criterion and no later by more than twice R C_Z ln(1/0.9). An output whose C_Z
check fails loses every arc, and a disable arc whose check fails is left out.

6.8 Internal energy
-------------------

Internal energy is the charge drawn from every source at VDD (VPWR and VPB)
over an edge's window, less the current at the window's end times the window
(leakage), times VDD, less C·VDD² for an output that rises. C is the external
load, so a three-state output's own C_Z counts as internal, as the
specification's energy figure takes it. OpenSTA adds C_Z to the net for its
switching power as well, so its total for einvn_8 counts the energy of C_Z
twice (finding DR-62). A falling output takes nothing off. A window whose end
current, over the window, exceeds a quarter of the larger of its net charge
and its own load's charge (C·VDD) has not settled and fails the point. Note that the kit splits C·VDD² evenly
between the two edges, so its per-edge values differ from these while the
rise plus fall sum, which signoff compares, does not.

Every arc gets one ``internal_power`` group under its output pin, with the
arc's ``related_pin`` and ``when``. The energy of each point comes from
``point_energy.sp`` (``point_energy_enable.sp`` for an enable arc), which
repeats the timing point's stimulus and window and measures the supply
instead of the output. The tables use the axes of the arc's timing tables,
refinement included, and the edge that makes the output rise fills
``rise_power``. Where one input edge moves several outputs (fa_1's COUT and
SUM), each output's runs hold the others at the first load index, 0.5 fF.
The first column is then the part the outputs share and is split equally
among their groups, and each group keeps the rest of its row, so that the
groups read at their own loads sum to the cell's energy once. A disable
edge moves no output and an input edge in a state that switches no output
neither. Each such edge goes to an ``internal_power`` group under the input pin,
one per state with the state as its ``when``, a scalar from
``point_pin_energy.sp`` at the pin-capacitance stimulus (50 ps, 5 fF on every
output).

Three checks are run at every full characterisation, with the figures in
``build/charz/CORNER/CELL/*_energy.json`` and ``split_*.json``.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Rule
   * - energy at the unseen points
     - the three unseen points of each table (as section 8), simulated with
       the energy deck; the cell's energy table, before the split, must lie
       within 5% (``arc_error_pct``) of
       the larger of the edge's own energy and the mean magnitude of both
       edges at that point, because a falling output's energy can cross zero
   * - split
     - one run with every output of the edge at a load of its own (the third
       and fourth load index) and the middle slew; the groups read there must
       sum to its energy within 5%
   * - second simulation
     - ``EnergySecondSimulation.InverterDrivingKnownCapacitor``: inv_1 at
       ``tt_025C_1v80`` into 1 fF and 101 fF; adding 100 fF moves the internal
       energy of either edge by less than 5% of the added C·VDD² (0.324 pJ)

The tests ``EnergySplit.FullAdderGroupsCloseAndADoubleCountFails`` (fa_1, CIN
with A high and B low), ``EnergySplit.GroupsSumToTheCellEnergyOnceAtTheirOwnLoads``,
``EnergyDefinition.*`` and ``PinEnergy.NoInputGroupOverlapsASwitchingEdge``
cover the split, the bounds just past 5% and the input groups.

7 Liberty
=========

``peel-arcs lib`` writes one whole library per cell and corner, named
``peel_arcs__CORNER__CELL``. A cell that passes the kit median is copied to
``lib/CORNER/CELL.lib``, and ``peel-arcs merge`` joins the cells of a corner
under one header into ``build/lib/peel_arcs__CORNER.lib``. The merge rejects
differing headers and a repeated cell. Numbers are printed with ``%.10g`` and
the output is deterministic, so a rebuild can be compared byte for byte with
the committed file. The contents are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - Source
   * - units
     - fixed (1ns, 1V, 1mA, 1nW, 1kohm, 1pf)
   * - thresholds, ``slew_derate_from_library``
     - kit Liberty of the same corner
   * - ``normalized_driver_waveform``
     - generated ``ramp`` over the starting slews
   * - ``lu_table_template``
     - one per table size, load index ``total_output_net_capacitance``
   * - ``area``
     - ``ext/CELL.area``
   * - ``pg_pin`` groups
     - VPWR, VGND, VPB, VNB
   * - ``function``, ``three_state``
     - discovery
   * - pin ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - section 6.4; a three-state output's ``capacitance`` is C_Z (6.7)
   * - ``rise_capacitance_range``, ``fall_capacitance_range``
     - section 6.4, on every input
   * - ``internal_power``
     - section 6.8: one group per arc under its output, and one per state
       under an input for each edge that switches no output
   * - ``three_state_enable``, ``three_state_disable`` groups
     - one per data state with its ``when``, enable launched by the falling
       TE_B edge (``negative_unate``) and disable by the rising one
       (``positive_unate``); an enable group has the one delay and transition
       of its output edge, a disable group its delay and a scalar 0
       transition
   * - ``max_capacitance``
     - last load of the first sweep
   * - ``timing`` groups
     - one per sensitising state, with ``when`` and ``sdf_cond``
   * - ``leakage_power``, ``cell_leakage_power``
     - section 6.5

7.1 Mapping check
-----------------

``make map`` (``peel-arcs map``) has Yosys map four behavioural designs,
``tests/cases/designs/map_*.v``, onto each written corner's merged library
with ``map/map.ys``, and OpenSTA then reads and times every mapped netlist
with that library (``map/check_mapped.tcl``). The flow and its rules are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Step
     - Rule
   * - full adders
     - ``extract_fa -fa`` finds them and ``map/cells_map.v`` places fa_1;
       plain ``extract_fa`` also makes half adders with CIN tied low
   * - three-state drivers
     - ``tribuf``, then ``map/cells_map.v`` places einvn_8 with a ``$_NOT_``
       on the data and one on the enable, because einvn_8 inverts and is
       enabled by a low TE_B; ABC maps the two inverters with the rest
   * - other logic
     - ``abc -liberty`` on the merged library; ABC picks xnor3_1, mux2i_2,
       a2bb2o_1 and o311ai_4 when each function drives a net of its own
   * - buffers
     - ABC never picks buf_1, so ``insbuf`` places it on port-to-port
       connections, which OpenSTA and the ngspice path deck need as cells
   * - pass
     - every written cell of the corner appears in some mapped netlist, every
       instance is of a written cell, and OpenSTA reads and times each
       netlist (``link_design``, ``report_checks``, ``check_setup -loops``)
       with no Warning or Error line and the netlist's instance count
   * - basis cells not written
     - a corner whose library lacks one of inv_1, buf_1, nand2_1 and nor2_1
       is not mapped, since ABC stops with "ABC failed with status B" without
       an inverter; it must stand on ``signoff/pending`` as
       ``mapping:CORNER``, and ``make map`` fails when that row is missing or
       when it stands at a corner that passes

The kit's Liberty is never read by the check. CI runs ``make map`` at every
written corner, and it fails when a corner with every basis cell fails. The
tests ``shell.test_map`` and ``Mapping*`` cover a written cell that never
appears, a cell that is neither written nor basis, a netlist that OpenSTA reads
with a warning, and missing designs, libraries and tools.

8 Accuracy gates
================

Three accuracy gates decide what is written. A model that misses a gate is left
out of the library, and no gate is ever waived by a pending row. The gates are
listed below with the command that runs each and the report it writes.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 14 16

   * - Gate
     - Command
     - Points
     - Bound
     - Report
   * - kit median
     - ``peel-arcs compare``, then ``peel-arcs publish`` (``make gates``)
     - the kit's index points of the corner, per cell
     - median absolute error of delays and slews at most 10%
     - ``reports/kit_median_CORNER.txt``
   * - unseen points
     - ``peel-arcs unseen`` (``make unseen``)
     - three per written table (section 6.3), simulated directly
     - at most 5% or 2 ps, whichever is larger
     - ``reports/unseen_CORNER.txt``
   * - timed path
     - ``peel-arcs path`` (``make path``)
     - the paths of section 8.3 at each corner they serve, both input edges
     - within 10% of ngspice, and a checked stage within 5% or 2 ps, whichever
       is larger
     - ``reports/timed_PATH_CORNER.txt``

8.1 Corner screen
-----------------

Every default cell is screened at all sixteen kit corners before any full
characterisation. ``peel-arcs lib --screen`` runs each arc on a 3x3 grid over
the starting grid's ends (5 ps to 1.5 ns, 0.5 fF to the last load), with no
refinement and no unseen points, on two workers per corner, and
``peel-arcs compare`` takes the median error of delays and slews against the
kit's index points inside that grid. ``peel-arcs screen`` then picks the cells
at or under 12% for full characterisation. A cell above 12% stands on
``signoff/pending`` with its screened median, named as screened. The screened
medians in percent, from ``reports/corner_screen.txt`` (``lib --screen`` runs of
2026-12-21 with the settled-start decks of finding DR-78, on two workers a
corner at the ten written corners and one at the six ff corners), are given
below; a star marks a cell picked for full characterisation. The four basis
cells, screened in the same runs, are in the same report and in the second
table of section 8.4.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - a2bb2o_1
     - einvn_8
     - fa_1
     - mux2i_2
     - o311ai_4
     - xnor3_1
   * - ``ff_100C_1v65``
     - 37.4
     - 15.6
     - 35.9
     - 30.6
     - 35.6
     - 30.6
   * - ``ff_100C_1v95``
     - 36.3
     - 15.3
     - 36.4
     - 28.0
     - 33.4
     - 28.7
   * - ``ff_n40C_1v56``
     - 38.5
     - 14.3
     - 37.2
     - 32.1
     - 34.7
     - 31.0
   * - ``ff_n40C_1v65``
     - 37.5
     - 13.8
     - 36.3
     - 30.9
     - 34.0
     - 30.5
   * - ``ff_n40C_1v76``
     - 38.5
     - 13.7
     - 36.8
     - 29.4
     - 33.9
     - 31.7
   * - ``ff_n40C_1v95``
     - 38.3
     - 14.9
     - 37.1
     - 29.7
     - 33.0
     - 30.1
   * - ``ss_100C_1v40``
     - 12.8
     - 12.8
     - 14.6
     - 9.9*
     - 10.1*
     - 12.6
   * - ``ss_100C_1v60``
     - 11.5*
     - 11.8*
     - 12.3
     - 8.7*
     - 8.8*
     - 11.6*
   * - ``ss_n40C_1v28``
     - 6.6*
     - 11.5*
     - 23.0
     - 10.0*
     - 10.0*
     - 9.9*
   * - ``ss_n40C_1v35``
     - 7.6*
     - 11.7*
     - 20.3
     - 7.5*
     - 9.7*
     - 8.1*
   * - ``ss_n40C_1v40``
     - 8.2*
     - 10.5*
     - 18.7
     - 7.2*
     - 9.4*
     - 9.7*
   * - ``ss_n40C_1v44``
     - 9.6*
     - 11.2*
     - 18.2
     - 6.2*
     - 8.5*
     - 9.8*
   * - ``ss_n40C_1v60``
     - 8.1*
     - 9.6*
     - 14.0
     - 6.9*
     - 7.6*
     - 9.0*
   * - ``ss_n40C_1v76``
     - 5.8*
     - 9.8*
     - 9.5*
     - 6.4*
     - 7.5*
     - 8.9*
   * - ``tt_025C_1v80``
     - 13.7
     - 7.9*
     - 12.5
     - 14.7
     - 13.7
     - 12.4
   * - ``tt_100C_1v80``
     - 11.5*
     - 7.7*
     - 10.8*
     - 12.6
     - 13.3
     - 9.0*

For the five cells without a three-state output, the six ff corners read 28% to
39% and both tt corners 9% to 15%, with our delays and slews mostly above the
kit's, in the same direction as the tt miss that section 8.2 explains. At ss the
cells read 6% to 13%, except fa_1, which reads 12% to 23% at every ss corner but
``ss_n40C_1v76``. Each corner's screen of the ten cells simulated 1,072 to
1,082 points and took 1,451 to 2,240 core-seconds, 26,724 in all for the
sixteen (the ``lib:`` lines of the same runs). einvn_8 reads 13.7% to 15.6% at
ff, 7.7% and 7.9% at tt and 9.6% to 12.8% at ss.

8.2 Kit median
--------------

The kit median interpolates each written table at the kit's index points. A kit
timing group without ``when`` is compared with the pointwise worst of the
written arcs of the same pins and sense. Kit points outside the range of the
written table, such as kit loads above the last load, are counted apart and
left out of the median, as are kit values of exactly zero. Each library
indexes a three-state output by its own total net capacitance, so a kit point
of einvn_8 is read on our axis at the same external load, the kit index less
the kit's C_Z plus ours, and the two C_Z values are reported (finding DR-45).
Disable delays count like every other delay, and the kit's scalar disable
transitions are not compared. The bound is
``reference_extracted_pct`` of the locked limits. ``peel-arcs publish`` copies
each cell at or under the bound into ``lib/CORNER/`` and writes a
``peel_arcs:liberty:CELL/CORNER/present`` row with its median for every other
cell to ``build/gates/CORNER.rows``. Arcs left out of a written cell get rows
of their own. ``make pending-check``, part of the main job, fails when a row of
``build/gates/`` is missing from ``signoff/pending``.

8.3 Timed paths
---------------

Ten fixed paths are timed, each at the corners that its definition names
(``corners`` in ``tests/cases/paths/PATH.json``). They are listed below. OpenSTA
times each on the written Liberty with every arc other than the one whose
``when`` holds disabled, and ngspice simulates the same path on the extracted
netlists. The OpenSTA delay must also equal the sum of the table values at each
stage. A path asked for at a corner where one of its cells is not written fails
with the cell named, and ``make path`` fails at a written corner that no path
serves.

Each input carries a capacitance range (section 6.4), so OpenSTA times the
minimum arrival with each net loaded by the low end of its receiving pin's
range for the net's own edge, and the maximum with the high end. The maximum
is compared with the ngspice run on the real pins. The minimum is compared
with a second run for each input edge, in which each inter-stage net drives a
capacitor equal to that low end and the next stage's input follows the net
through an ideal buffer. The driving pin's own capacitance is not placed
there, because the netlist holds it, although OpenSTA adds it to the net
total. Both arrivals must lie within 10% of their own runs, the capacitance
of each net in OpenSTA's min report must equal the low end plus the driving
pin's capacitance to 1 aF, and the table sum and slew checks apply to the
minimum as well. The low end comes from states that block the path, so the
minimum describes a circuit that the path itself never makes, and its run is
the only ngspice figure it can be held to (design review, finding DR-60).

.. list-table::
   :header-rows: 1
   :widths: 10 44 16 30

   * - Path
     - Stages
     - Drive
     - Corners
   * - path3
     - mux2i_2 (A0 to Y), a2bb2o_1 (A1_N to X), mux2i_2 (A0 to Y)
     - 100 ps, 10 fF
     - ``ss_n40C_1v60``, ``ss_n40C_1v28``, ``ss_n40C_1v35``, ``ss_n40C_1v40``
   * - path4
     - o311ai_4 (A1 to Y), xnor3_1 (A to X), mux2i_2 (A1 to Y), a2bb2o_1 (B1 to X)
     - 200 ps, 5 fF
     - ``ss_n40C_1v60``
   * - path5
     - o311ai_4 (A1 to Y), mux2i_2 (A0 to Y), o311ai_4 (C1 to Y)
     - 150 ps, 8 fF
     - ``ss_n40C_1v76``
   * - path6
     - mux2i_2 (A0 to Y), mux2i_2 (A1 to Y), mux2i_2 (A0 to Y)
     - 120 ps, 6 fF
     - ``ss_100C_1v40``, ``ss_100C_1v60``
   * - path7
     - xnor3_1 (A to X), xnor3_1 (B to X), xnor3_1 (C to X)
     - 120 ps, 4 fF
     - ``ss_n40C_1v44``, ``tt_100C_1v80``
   * - path8
     - fa_1 (A to SUM), mux2i_2 (A0 to Y), fa_1 (CIN to COUT), xnor3_1 (A to X)
     - 100 ps, 6 fF
     - ``ss_n40C_1v76``
   * - path9
     - einvn_8 (A to Z), mux2i_2 (A0 to Y), a2bb2o_1 (A1_N to X); stage check
       on einvn_8
     - 100 ps, 6 fF
     - ``ss_n40C_1v60``, ``ss_n40C_1v76``
   * - path10
     - einvn_8 (A to Z), xnor3_1 (A to X), xnor3_1 (B to X); stage check on
       einvn_8
     - 100 ps, 6 fF
     - ``tt_100C_1v80``
   * - path11
     - einvn_8 (A to Z), einvn_8 (A to Z), einvn_8 (A to Z); stage check on
       the first, a listed miss
     - 100 ps, 6 fF
     - ``ss_n40C_1v60``, ``ss_n40C_1v76``, ``tt_025C_1v80``, ``tt_100C_1v80``
   * - path12
     - mux2i_2, nand2_1, nor2_1 and inv_1 as Yosys mapped
       ``map_path.v``; not in ``PATHS`` until the basis cells are written
       (``mapping:path12``)
     - 100 ps, 5 fF
     - ``ss_n40C_1v60``, ``ss_n40C_1v76``
   * - path13
     - buf_1 (A to X), buf_1 (A to X), buf_1 (A to X)
     - 120 ps, 6 fF
     - ``ss_100C_1v40``, ``ss_100C_1v60``

A path definition can also name one of its instances for a stage check
(``"dcalc": "u1"``). OpenSTA's ``report_dcalc`` then times that stage on the
arc whose ``when`` holds, and the same ngspice run measures the stage from its
input's 50% point to its output's 50% point. Each output edge must agree within
5% of the ngspice delay or 2 ps, whichever is larger. These are
``arc_error_pct`` and ``arc_error_ps`` of ``signoff/peel_arcs.limits.toml``,
read from that file. The check is aimed at a three-state driver, whose tables
are indexed by the total net capacitance that OpenSTA computes, including the
driver's own pin capacitance C_Z (section 6.1).

The report adds the figures below for each output edge of the checked stage,
under a line naming the run (``--run``, which a stage check requires) and a
line with ``report_net``'s split of the net into input pins, wire and driver
pins.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Contents
   * - slew
     - input slew of the stage as OpenSTA computed it, ns
   * - net cap
     - ``total_output_net_capacitance`` that ``report_dcalc`` used, pF
   * - STA, STA slew
     - delay and output slew from ``report_dcalc``, ns
   * - ngspice
     - delay of the stage on the extracted netlists, ns
   * - error
     - STA less ngspice, in ps and as a share of ngspice
   * - bound
     - the larger of 5% of ngspice and 2 ps, ps

``report_dcalc`` reports every ``when`` group between the two pins, disabled or
not, and prints no condition. The script therefore lists the groups first in
the order that ``report_dcalc`` walks them and marks the one that holds. The
check fails when the ``report_dcalc`` or ``report_net`` section is missing, a
line of it is not understood, OpenSTA logs a Warning or Error, a measure fails,
an edge is swapped against the discovered arc, or ``report_dcalc`` and the path
report disagree on the stage.

A stage check that misses can be named in the definition as a listed miss
(``"dcalc_miss": "KEY"``). It is then printed as missing and passes only while
``KEY`` stands on ``signoff/pending``, and a listed check that passes fails, so
that its row goes. The path's own 10% gate is never listed.

The stage checks of the runs of 2026-12-21 on the settled-start libraries
(``peel-arcs path``, ``reports/timed_PATH_CORNER.txt``) gave the figures below. OpenSTA's net total
is einvn_8's written C_Z plus the input pin it drives, as the index assumes
(finding DR-4). Into mux2i_2 and xnor3_1 einvn_8 agrees within 3.3 ps. Into
its own A it reads 7% to 12% slow, because the written A capacitance holds the
Miller charge of the devices next to Z (finding DR-56), and path11 stands on
the list as ``capacitance:einvn_8_a_in_circuit``.

.. list-table::
   :header-rows: 1
   :widths: 14 20 14 26 26

   * - Path
     - Corner
     - Net (fF)
     - Rise: STA, ngspice, error
     - Fall: STA, ngspice, error
   * - path9
     - ``ss_n40C_1v60``
     - 21.3
     - 137.8, 134.5 ps, +2.48%
     - 63.0, 62.6 ps, +0.66%
   * - path9
     - ``ss_n40C_1v76``
     - 21.9
     - 111.5, 108.9 ps, +2.41%
     - 53.8, 52.4 ps, +2.70%
   * - path10
     - ``tt_100C_1v80``
     - 21.7
     - 69.5, 69.2 ps, +0.57%
     - 43.0, 42.2 ps, +1.96%
   * - path11
     - ``ss_n40C_1v60``
     - 35.3
     - 214.2, 197.6 ps, +8.40%
     - 85.5, 79.6 ps, +7.38%
   * - path11
     - ``ss_n40C_1v76``
     - 36.2
     - 168.2, 156.2 ps, +7.69%
     - 75.3, 69.5 ps, +8.26%
   * - path11
     - ``tt_025C_1v80``
     - 38.2
     - 125.6, 116.0 ps, +8.26%
     - 69.5, 62.2 ps, +11.70%
   * - path11
     - ``tt_100C_1v80``
     - 39.7
     - 114.7, 105.1 ps, +9.13%
     - 72.6, 65.0 ps, +11.63%

8.4 Figures of this release
---------------------------

The figures below come from the full characterisation runs of 2026-12-21 with
the settled-start decks of finding DR-78, from empty caches (``peel-arcs lib``,
one cell and corner a job), compared with ``peel-arcs compare`` and published
with ``peel-arcs publish`` against the screen of section 8.1 from the same day.
Timing, internal energy, pin capacitance and all their checks were run again.
Each written corner's report is ``reports/kit_median_CORNER.txt``. In CI the kit
median is run again on the committed libraries and written to ``build/ci/``.
The full medians in percent are given below for the ten corners where the
screen picked a cell; "screened out" cells stand on the list with their
screened median, and "not run" cells were picked but their full
characterisation was not run in this release, so they too stand on the list
with their screened median.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - a2bb2o_1
     - einvn_8
     - fa_1
     - mux2i_2
     - o311ai_4
     - xnor3_1
   * - ``ss_100C_1v40``
     - 12.8 screened out
     - 12.8 screened out
     - 14.6 screened out
     - 8.7, written
     - not run
     - 12.6 screened out
   * - ``ss_100C_1v60``
     - 10.2, left out
     - 11.4, left out
     - 12.3 screened out
     - 7.2, written
     - 7.1, left out (signoff)
     - 10.1, left out
   * - ``ss_n40C_1v28``
     - 5.6, written
     - 11.0, left out
     - 23.0 screened out
     - 9.5, written
     - not run
     - 9.7, written
   * - ``ss_n40C_1v35``
     - 6.7, written
     - 11.5, left out
     - 20.3 screened out
     - 6.6, written
     - not run
     - 7.8, written
   * - ``ss_n40C_1v40``
     - 7.6, written
     - 11.2, left out
     - 18.7 screened out
     - 6.9, written
     - not run
     - 9.5, written
   * - ``ss_n40C_1v44``
     - 8.1, written
     - 11.5, left out
     - 18.2 screened out
     - 5.5, written
     - not run
     - 8.9, written
   * - ``ss_n40C_1v60``
     - 7.0, written
     - 9.5, written
     - 14.0 screened out
     - 5.9, written
     - 5.8, written
     - 7.5, written
   * - ``ss_n40C_1v76``
     - 4.9, written
     - 8.3, written
     - 8.5, written
     - 4.9, written
     - 5.8, written
     - 7.8, written
   * - ``tt_025C_1v80``
     - 13.7 screened out
     - 5.2, written
     - 12.5 screened out
     - 14.7 screened out
     - 13.7 screened out
     - 12.4 screened out
   * - ``tt_100C_1v80``
     - 12.8, left out
     - 5.8, written
     - 13.2, left out
     - 12.6 screened out
     - 13.3 screened out
     - 9.2, written

The basis cells are given below in the same way.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Corner
     - inv_1
     - buf_1
     - nand2_1
     - nor2_1
   * - ``ss_100C_1v40``
     - 23.4 screened out
     - 9.4, written
     - 16.8 screened out
     - 15.6 screened out
   * - ``ss_100C_1v60``
     - 16.8 screened out
     - 8.4, written
     - 13.5 screened out
     - 12.1 screened out
   * - ``ss_n40C_1v28``
     - 28.5 screened out
     - 7.0, written
     - 26.0 screened out
     - 26.2 screened out
   * - ``ss_n40C_1v35``
     - 23.5 screened out
     - 7.0, written
     - 20.6 screened out
     - 24.3 screened out
   * - ``ss_n40C_1v40``
     - 19.5 screened out
     - 8.4, written
     - 19.4 screened out
     - 22.9 screened out
   * - ``ss_n40C_1v44``
     - 22.1 screened out
     - 7.6, written
     - 17.7 screened out
     - 20.7 screened out
   * - ``ss_n40C_1v60``
     - 15.8 screened out
     - 6.5, written
     - 12.1 screened out
     - 14.6 screened out
   * - ``ss_n40C_1v76``
     - 15.7 screened out
     - 4.0, written
     - 11.2, left out
     - 13.2 screened out
   * - ``tt_025C_1v80``
     - 17.5 screened out
     - 13.4 screened out
     - 18.3 screened out
     - 18.2 screened out
   * - ``tt_100C_1v80``
     - 15.9 screened out
     - 9.8, written
     - 16.2 screened out
     - 17.3 screened out

einvn_8 passes at ``ss_n40C_1v60``, ``ss_n40C_1v76``, ``tt_025C_1v80`` and
``tt_100C_1v80`` (5.2% to 9.5%) and misses at the five lower ss voltages and
at ``ss_100C_1v60`` with 11.0% to 11.5%, its delays reading about 10% faster
than the kit's at equal external load; at ``ss_n40C_1v28`` and
``ss_n40C_1v35`` its disable arc with A low also fails refinement (finding
DR-53). o311ai_4 at ``ss_100C_1v60`` (7.1%) is left out, because signoff's
reference check, run with it in place (``--only reference``, 2026-12-21),
read that corner at 12.11% with o311ai_4 furthest at 14% (finding DR-77).
Three cells came in with the settled-start tables. xnor3_1 at ``ss_n40C_1v28``
and ``ss_n40C_1v35`` was left out before on that check (finding DR-41); signoff
now reads those corners at 9.90% and 9.73% with it, so it is written. mux2i_2
at the two 100 C corners was left out before on path6's minimum (finding
DR-75), which now reads -9.70% and -8.99%, so it is written there too. The runs
at the 100 C corners left a2bb2o_1 out at ``tt_100C_1v80`` (12.8%) and
``ss_100C_1v60`` (10.2%), fa_1 at ``tt_100C_1v80`` (13.2%) and xnor3_1 at
``ss_100C_1v60`` (10.1%, just over the bound). At all six ff corners every cell
is screened out (einvn_8 at 13.7% to 15.6%, buf_1 at 24.1% to 28.2%), and each
of those corners stands on the list whole as ``peel_arcs:liberty:CORNER/present``.

Of the basis cells buf_1 is written wherever the screen picked it (4.0% to
9.8%). inv_1 is screened out at every corner (15.7% to 28.5%); a full run at
``ss_n40C_1v60`` in the earlier release read 15.2%, with its rising output
about 30% slower than the kit's at the larger loads (finding DR-71). nand2_1
misses at ``ss_n40C_1v76`` (11.2%), the one corner where the screen picks it.
nor2_1, picked at ``ss_100C_1v60`` before, screens there at 12.1% now, and is
screened out at every corner. No written corner holds all four basis cells, so
the mapping check of section 7.1 maps no corner in this release; each written
corner stands on the list as ``mapping:CORNER``. In a development run on the
screen candidates of ``ss_n40C_1v60`` before finding DR-78, which include all
ten cells on their 3x3 grids and are never written, the check passed with all
ten cells in the four mapped netlists (13 instances).

The project's own checks of energy and capacitance (section 6.4 and 6.8) read
as below for the written cells, from ``build/charz/CORNER/CELL/``. The
energy columns give the worst unseen-point error over every arc's tables and
the worst closure of fa_1's split, and the capacitance column the worst
state against the written rise or fall capacitance.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 14 28

   * - Corner
     - Energy tables
     - Worst energy error
     - fa_1 split
     - Worst capacitance
   * - ``ss_100C_1v40``
     - 14
     - 0.31% (buf_1 A_X_0)
     - no split
     - 2.75% (mux2i_2 S)
   * - ``ss_100C_1v60``
     - 14
     - 0.30% (buf_1 A_X_0)
     - no split
     - 2.73% (mux2i_2 S)
   * - ``ss_n40C_1v28``
     - 62
     - 0.32% (xnor3_1 C_X_3)
     - no split
     - 14.79% (xnor3_1 C)
   * - ``ss_n40C_1v35``
     - 62
     - 0.35% (xnor3_1 C_X_3)
     - no split
     - 15.77% (xnor3_1 C)
   * - ``ss_n40C_1v40``
     - 62
     - 0.38% (xnor3_1 C_X_3)
     - no split
     - 16.21% (xnor3_1 C)
   * - ``ss_n40C_1v44``
     - 62
     - 0.41% (xnor3_1 C_X_3)
     - no split
     - 16.53% (xnor3_1 C)
   * - ``ss_n40C_1v60``
     - 100
     - 0.49% (o311ai_4 C1_Y_6)
     - no split
     - 17.66% (xnor3_1 C)
   * - ``ss_n40C_1v76``
     - 136
     - 0.51% (o311ai_4 C1_Y_4)
     - 0.80%
     - 18.60% (xnor3_1 C)
   * - ``tt_025C_1v80``
     - 4
     - 0.42% (einvn_8 A_Z_0)
     - no split
     - 0.78% (einvn_8 TE_B)
   * - ``tt_100C_1v80``
     - 30
     - 0.55% (einvn_8 A_Z_0)
     - no split
     - 21.43% (xnor3_1 C)

An earlier full run at ``tt_025C_1v80`` read 12.7% to 15.4% for the five cells,
and ``make model-study``, run before finding DR-78 and not repeated since, which characterises the same extracted netlists with
the kit's other model set (``libs.tech/ngspice``) and is never written as a
model, read 6.8% for mux2i_2 and a2bb2o_1 (``reports/model_study_tt_025C_1v80.txt``).
The kit's tt tables track that model set, while the combined models that the
project and signoff use read 13% to 15% away. The model set was not studied at
ff. At ss the last load, where the output slew reaches 1.5 ns, lies below the
kit's largest loads, so about half of the kit's points fall outside the written
tables and are counted apart (``outside`` in the report, finding DR-31).

The unseen-point gate (``peel-arcs unseen``, ``reports/unseen_CORNER.txt``) and
the timed paths (``peel-arcs path``, ``reports/timed_PATH_CORNER.txt``) were run
at every written corner on the libraries of this release on 2026-12-21, with
the results below. Each path is judged on its maximum against the run on the
real pins and on its minimum against its own run (section 8.3).

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - Corner
     - Unseen checks
     - Timed paths, max and min error against their ngspice runs, rise then fall
   * - ``ss_100C_1v40``
     - 84 checks, 0 failed
     - path6 −6.20% / −9.70% and −0.28% / −2.96%; path13 −2.64% / −3.77% and −1.19% / −2.19%
   * - ``ss_100C_1v60``
     - 84 checks, 0 failed
     - path6 −5.87% / −8.99% and −0.08% / −2.61%; path13 −2.32% / −3.35% and −0.98% / −2.20%
   * - ``ss_n40C_1v28``
     - 372 checks, 0 failed
     - path3 −2.30% / −4.50% and +1.02% / +0.42%
   * - ``ss_n40C_1v35``
     - 372 checks, 0 failed
     - path3 −2.63% / −4.78% and +1.17% / +0.42%
   * - ``ss_n40C_1v40``
     - 372 checks, 0 failed
     - path3 −2.70% / −4.79% and +1.14% / +0.29%
   * - ``ss_n40C_1v44``
     - 372 checks, 0 failed
     - path7 +0.47% / +0.13% and −0.43% / −1.37%
   * - ``ss_n40C_1v60``
     - 606 checks, 0 failed
     - path3 −2.37% / −4.31% and +1.28% / +0.34%; path4 −2.48% / −3.56% and +0.58% / −0.12%; path9 −0.21% / −0.60% and −4.03% / −4.70%; path11 +1.55% / −4.54% and +1.54% / −4.42%
   * - ``ss_n40C_1v76``
     - 822 checks, 0 failed
     - path5 −0.59% / −4.85% and +1.32% / −0.72%; path8 −1.34% / −2.47% and +0.11% / −0.74%; path9 −0.40% / −0.90% and −3.82% / −4.50%; path11 +2.08% / −3.85% and +1.72% / −4.21%
   * - ``tt_025C_1v80``
     - 30 checks, 0 failed
     - path11 +3.32% / −3.82% and +2.77% / −3.90%
   * - ``tt_100C_1v80``
     - 186 checks, 0 failed
     - path7 +1.03% / −0.17% and −0.67% / −1.52%; path10 −2.11% / −2.20% and −0.87% / −1.47%; path11 +3.56% / −3.91% and +3.28% / −3.72%

path6 (three mux2i_2 stages) serves the two 100 C corners again, with path13
(three buf_1 stages). Its minimum for a rising input read -11.31% and -10.24%
on the earlier tables (finding DR-75) and reads -9.70% and -8.99% now. The other
paths read within 4.9% on both analyses.

9 Sign-off and CI
=================

``signoff/peel_arcs.toml`` includes the locked
``signoff/peel_arcs.limits.toml``, which holds the bounds of the table below.
It lists the cells with ``netlist = "ext/{cell}.spice"`` and a ``[[corner]]``
for each of the kit's sixteen corners, with the process from the corner's name
and the voltage and temperature of its kit header. A written corner has a
``lib``; a corner with no written cell has none and stands in
``signoff/pending`` as ``peel_arcs:liberty:CORNER/present`` with every cell's
median. A cell that is not written at a written corner stands there as
``peel_arcs:liberty:CELL/CORNER/present``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Limit
     - Value
     - Use
   * - ``arc_error_pct``
     - 5
     - unseen points
   * - ``arc_error_ps``
     - 2
     - unseen points
   * - ``reference_extracted_pct``
     - 10
     - kit median on extracted netlists
   * - ``reference_plain_pct``
     - 25
     - kit median on plain netlists

signoff's ``arcs`` check simulates a three-state index as external load, so
C_Z counts twice in its runs of einvn_8, and it does not simulate disable
groups. Each einvn_8 item it fails stands on ``signoff/pending`` as a row whose
reason starts with 'tool:' and gives the table at the index plus C_Z, which
agreed within 5% or 2 ps for all 58 items of the run of 2026-12-21 (finding
DR-57). The stage checks of section 8.3 and the unseen points stand in.

``[[rebuilt]]`` compares the CI sample (mux2i_2), characterised again in CI
into ``build/rebuilt/CORNER/``, with the committed file. The fault
``tests/faults/inverted_when.patch`` inverts S in the ``when`` of mux2i_2
A0_Y_0 during discovery. Its build (``make fault-when``) compiles a fresh tool
in ``build/cmake-fault``, discovers mux2i_2 again and rewrites its Liberty from
the cache. The ``[[fault]]`` entry names the signoff check that the trial run
showed failing. mux2i_2 is in the CI sample, so its cache exists when the fault
build runs.

``.ci/run`` runs the steps below in order and prints the wall time of each. CI
fails when a step fails.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Step
     - Command
     - Fails when
   * - tools
     - presence of ngspice, magic, netgen, sta, yosys, signoff and the kit
     - one is missing (CI stops)
   * - tests
     - ``make deps test``
     - a unit or shell test fails
   * - verify
     - ``make verify`` on mux2i_2, a2bb2o_1, einvn_8 and the four basis cells
       at ``tt_025C_1v80``
     - an arc fails
   * - kit_median
     - ``peel-arcs compare`` on ``lib/CORNER/*.lib`` at every written corner
     - a committed cell misses the bound
   * - unseen
     - ``make unseen`` at every written corner
     - a written table misses an unseen point
   * - timed_path
     - ``make path`` at every written corner
     - a path's maximum or minimum misses 10%, or a written corner has no
       path
   * - mapping
     - ``make map`` at every written corner
     - the check fails at a corner with every basis cell written, or a
       ``mapping:CORNER`` row is missing or stands at a corner that passes
   * - rebuild_sample
     - ``make rebuild-sample`` at ``ss_n40C_1v60`` only
     - the sample cannot be characterised
   * - signoff
     - ``signoff run signoff/peel_arcs.toml``
     - the verdict is neither ``SIGNOFF PASS`` nor ``SIGNOFF OPEN``
   * - gates_not_pending
     - search of ``signoff/pending``
     - an accuracy gate stands on the list

10 Open items
=============

Every part of the specification that this release does not meet stands in
``signoff/pending`` with its reason. No release is made while that list holds a
row. The rows fall into the groups below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Keys
     - Not built yet
   * - ``peel_arcs:liberty:CELL/CORNER/present``,
       ``peel_arcs:liberty:CORNER/present``
     - cells screened out, left out or not run at each written corner, with
       their median (einvn_8 at six ss corners, inv_1 everywhere); the six ff
       corners, with no written cell; o311ai_4 at ``ss_100C_1v60``, left
       out on signoff's reference check (findings DR-41, DR-77)
   * - ``corners:main_job_time``, ``corners:full_not_run``
     - the main job's time on 8 cores as one run, and the full runs of the
       cells that the screen picked but this release did not run
   * - ``capacitance:einvn_8_a_in_circuit``
     - einvn_8's A capacitance as the load it puts on a driver in a path
       (path11's stage check, finding DR-56)
   * - ``capacitance:exact_bound``
     - pins whose sensitising states spread more than 5% about the written
       capacitance (xnor3_1's C, findings DR-65 and DR-74)
   * - ``mapping:CORNER``, ``mapping:path12``
     - the mapping check at each written corner and the timed path through a
       mapped design, which wait for inv_1 (finding DR-71)
   * - ``reduce:moments``, ``reduce:netlist``, ``reduce:wiring_share``
     - Elmore, MNA moments, two-pole and pi models, reduced netlist and
       playback, wiring share
   * - ``spread:collocation``
     - layer attribution, collocation and Monte Carlo
   * - ``faults:elmore_full_resistance``, ``faults:two_pole_wrong_moments``
     - the two reduction faults
   * - ``release:flip_flops``
     - flip-flops and oxide-breakdown leakage paths
