.. ---------------------------------------------------------------------------
.. design_review.rst : review findings and their closing runs
.. ---------------------------------------------------------------------------

=======================
peel-arcs design review
=======================

1 Findings of the design review
===============================

The design review of the architecture raised thirteen findings, DR-1 to DR-13.
Each is entered below with its failing case, its fix and the test or run that
covers it. A finding is closed only where its fix is built and the named test
or run covers it. A finding whose part is not built yet stays open, and the
part stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 13 22 6 20 16 18

   * - Id
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Reduced netlist hides the table load
     - The output port was buffered, so the pi model held only wiring and gate
       capacitance. fa_1 A->COUT at 10 ps and 60 fF would read about 75% fast.
     - high
     - Ports are never buffered. An output net keeps a passive path from the
       pi model to the port.
     - playback of fa_1 A->COUT at the largest load
     - open: reduced netlist not built yet, on signoff/pending as
       ``reduce:netlist``
   * - DR-2
     - Yosys cannot map onto the written library
     - With the six cells alone ABC stops with "ABC failed with status B",
       because there is no inverter, buffer or two-input gate. ABC never picks
       fa_1 or einvn_8.
     - high
     - Characterise inv_1, buf_1, nand2_1 and nor2_1. Place fa_1 by
       ``extract_fa`` and einvn_8 by ``tribuf`` and a techmap.
     - mapping check on a design that needs every written cell (``make
       map``, datasheet 7.1)
     - open: the basis cells are characterised and the check is built, but
       inv_1 misses the kit median at every corner (DR-71), so no written
       corner can be mapped; each stands on signoff/pending as
       ``mapping:CORNER``
   * - DR-3
     - einvn_8's floating output
     - With TE_B high, Z settles at a leakage-set level, so an enable run may
       never cross 10%. The A->Z blocking run couples Z by 0.6 V, and a
       disable run into a capacitor has no current crossing.
     - high
     - Enable runs release a pull to the opposite rail before the edge.
       Blocking and disable runs hold Z at VDD/2 and are judged by current.
       One disable point is checked with a resistive pull.
     - verify and characterisation of einvn_8, and the disable cross-check:
       ``peel-arcs verify`` of einvn_8 at ``tt_025C_1v80`` and
       ``ss_n40C_1v60`` (every arc passes, the blocking run on its settled
       current, DR-43), the full runs of 2026-12-21 at ten corners with the
       resistive-pull check of both disable arcs in its bracket at each
       (DR-48), ``ThreeState*`` and ``Verify*`` tests
     - closed by those runs and tests
   * - DR-4
     - Three-state load axis counts C_Z twice
     - OpenSTA adds the driver's own pin capacitance to the net, and the kit
       indexes einvn_8 by total capacitance. Tables indexed by external load
       would read about 84 ps where the circuit gives about 57 ps.
     - high
     - Index three-state tables by total net capacitance and simulate at the
       index less C_Z.
     - OpenSTA ``report_dcalc`` on einvn_8 driving a written cell against
       ngspice on the extracted netlists (the stage checks of path9 and
       path10: into mux2i_2 A0 at ``ss_n40C_1v60`` +2.48% and +0.68%, at
       ``ss_n40C_1v76`` +2.39% and +2.71%, into xnor3_1 A at
       ``tt_100C_1v80`` +0.53% and +1.96%, each OpenSTA net total the written
       C_Z plus the input pin), and
       ``ThreeStateLoadAxis.IndexLessCzIsSimulatedAndFirstIndexIsHalfFemtofaradOver``.
       inv_1 is not characterised yet, so a written cell stands in for it.
     - closed by those runs and the test
   * - DR-5
     - The Elmore fault never runs on the most branched net
     - einvn_8's A has 16 gate sinks and 14 loops, so Elmore by path tracing
       on trees never reaches it and the planted fault never shows.
     - high
     - Elmore as a sum on every net, with transfer resistance from the
       factored conductance matrix on meshes, checked against an MNA solve.
       The fault is planted in the sum.
     - the reduce check and its ``[[fault]]`` entry
     - open: reduce not built yet, on signoff/pending as ``reduce:moments``
       and ``faults:elmore_full_resistance``
   * - DR-6
     - The inverted-``when`` fault and its build
     - An inverted literal that blocks the arc is caught by signoff's
       ``liberty`` check, not ``arcs``. The fault build needs cached
       measurements, which CI holds only for its sample.
     - high
     - The ``[[fault]]`` entry names the check that the trial run showed
       failing. The faulted cell, mux2i_2, is the CI sample, and
       ``make fault-when`` rewrites its Liberty from the cache.
     - ``[[fault]]`` entry ``inverted_when`` in ``signoff run``
     - closed by the ``signoff run`` of this release, whose ``faults`` check
       passed 1 of 1 (the faulted copy fails
       ``liberty:sky130_fd_sc_hd__mux2i_2/ss_n40C_1v60``)
   * - DR-7
     - ``[[rebuilt]]`` cannot compare a partial rebuild
     - A merged corner file of six cells never equals a rebuild of one cell.
     - high
     - Commit each cell and corner as its own whole library under
       ``lib/CORNER/``, and merge corner files for users only.
     - ``signoff run`` with ``[[rebuilt]]`` on mux2i_2
     - closed by the ``signoff run`` of this release, whose ``rebuilt``
       check passed 1 of 1 on mux2i_2 at ``ss_n40C_1v60`` after
       ``make rebuild-sample``
   * - DR-8
     - One ngspice call per simulation breaks CI's time
     - Verify, playback and spread as single calls make 559 model loads,
       about 16 minutes on 2 cores before any transient.
     - high
     - One deck per arc for verify, one deck per stage with ``alterparam``
       for characterisation, stepped decks for playback and spread, fault
       runs narrowed to one cell.
     - CI's wall time per step
     - closed for verify and characterisation: a clean-clone ``.ci/run`` of
       this release on 8 cores took 148 s for tests, 34 s for verify (18
       decks), 82 s for unseen points, 128 s for the rebuilt sample and 88 s
       for ``signoff run``; open: playback and spread not built yet, on
       signoff/pending as ``reduce:netlist`` and ``spread:collocation``
   * - DR-9
     - Simulator defaults miss at 5 ps
     - With no maximum step and one 16 ns window, fa_1 CIN->COUT at 5 ps and
       0.5 fF read 135.0 ps against 124.1 ps (+8.8%).
     - high
     - Every deck sets method and tolerances, and the maximum step is the
       output slew estimate over 40.
     - ``CharzSim.ProjectStepDelaysMatchPicosecondStep`` and
       ``CharzSim.ProjectStepSlewsMatchPicosecondStep``, within 0.5% of a
       1 ps step run (the run gave at most +0.088%)
     - closed by ``CharzSim.ProjectStep*``
   * - DR-10
     - Refinement without a picosecond floor never ends
     - einvn_8 A->Z fall at 1.5 ns crosses zero, so a purely relative test
       fails at every bisection and adds a row each time.
     - medium
     - Refine while the midpoint error exceeds the larger of 2.5% and 1 ps,
       stop after four rounds with the arc failed and listed.
     - ``CharzRefine.ZeroCrossingStopsWithFloor`` and
       ``CharzRefine.ZeroCrossingWithoutFloorStopsAtRoundLimit``
     - closed by ``CharzRefine.*``
   * - DR-11
     - Spread bounds cannot catch a factor of 2
     - At 3σ/μ = 4%, σ of fa_1 CIN->COUT is 0.2 to 0.4 ps, so a 1 ps bound
       passes σ = 0 or 2σ.
     - medium
     - σ must lie within 25% of a 200-sample Monte Carlo σ, and one point's
       delay change is checked against a hand slope.
     - the spread report's checks and a doubled-σ test that must fail
     - open: spread not built yet, on signoff/pending as
       ``spread:collocation``
   * - DR-12
     - Layer attribution cannot match Magic's runs line by line
     - Magic renames nodes between runs, and two identical runs order the
       capacitor cards differently.
     - high
     - Match nodes by device terminal or port and then by graph shape, and
       capacitors by their matched node pairs. A run with no match fails.
     - attribution of fa_1, einvn_8 and o311ai_4 with li1 and met1 scaled
     - open: attribution not built yet, on signoff/pending as
       ``spread:collocation``. Extraction already sorts the capacitor cards,
       and two runs were byte-equal after this.
   * - DR-13
     - Port roles misread outputs as rails
     - Read literally, a port on pfet sources or drains and on no gate also
       describes every output.
     - medium
     - Power is on pfet sources or drains only, ground on nfet only, an
       output on both.
     - ``LogicRoles.SixCells``, ``LogicRoles.PortOnNothingRejected``,
       ``LogicRoles.PortWithTwoRolesRejected``
     - closed by ``LogicRoles.*``

2 Cases of the second review
============================

A second review of the plan raised the four cases below. Three concern parts
that are not built yet, and their rules are written into the pending rows so
that the parts are built to them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 40 35

   * - Case
     - Title
     - Failing case
     - Status
   * - 1
     - Wiring share leaves out the delay of wiring capacitance
     - Shorting the resistors keeps every wiring capacitor, so only the
       resistive part is counted. A 5 kOhm driver with a 4 fF device load, a
       2 fF wire and 100 Ohm of wiring shows 2% where the true share is 35%.
     - open: not built yet. The rule (a baseline with wiring resistors
       shorted and extracted wiring capacitors removed, with the resistance
       and capacitance parts reported apart and with their total) is in the
       pending row ``reduce:wiring_share``.
   * - 2
     - fa_1 internal energy counted twice
     - When COUT and SUM switch on one input edge, each internal power group
       would carry the whole cell energy.
     - open: not built yet, internal power is not written. The rule is in
       the pending row ``liberty:internal_power``.
   * - 3
     - Reduced netlist counts coupling capacitance twice
     - The coupling capacitors are grounded in the pi model and kept as
       coupling as well.
     - open: not built yet. The rule is in the pending row
       ``reduce:netlist``.
   * - 4
     - Input capacitance measured in a missing or unrepresentative state
     - xnor3_1 and fa_1 have no state in which a pin switches no output, and
       einvn_8's A has only a disabled one.
     - fixed for the characterised cells. Capacitance is measured in the
       sensitising states with every output loaded and averaged per edge,
       and non-switching states are kept as the low end. einvn_8's part waits
       for the three-state work (``threestate:input_capacitance``).

3 Risk R1, the kit median
=========================

The architecture's risk R1 expected the tt corner to miss the kit median with
the combined models. The runs of this release confirm it. At
``tt_025C_1v80`` every characterised cell read 12.7% to 15.4% in the full run
that preceded the corner screen; that report is no longer kept, because the
screen now reads the five cells at 12.3% to 14.5% and none is characterised in
full there (``reports/corner_screen.txt``), so the corner is left out whole.
``make model-study`` characterised mux2i_2 and a2bb2o_1 on the same extracted
netlists with the kit's ngspice model set and read 6.8% for both
(``reports/model_study_tt_025C_1v80.txt``), so the miss follows the model
set that the kit's tables track rather than the netlists or the method. At
``ss_n40C_1v60`` mux2i_2, a2bb2o_1, o311ai_4 and xnor3_1 pass (6.0% to 7.4%)
and fa_1 missed at 12.5% in its full run before the screen; the screen reads it
at 14.1% there, so it now stands as screened out. The bound was not eased, and
the misses stand on ``signoff/pending`` with their medians.

4 Findings of the session and corner review
============================================

The review of the change to every kit corner and persistent ngspice sessions
raised DR-14 to DR-18. The session runner closes DR-14 and DR-17, and the
corner work closes DR-16 and DR-18 and the screen part of DR-15.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - Id
     - Title
     - Severity
     - Covered by
     - Status
   * - DR-14
     - A session point can hang or pass on the previous circuit
     - high
     - ``SessionFill.NanFailsBeforeSending``,
       ``SessionPool.RawNanFailsAndTheNextPointRunsOnAFreshWorker``,
       ``SessionPool.UnknownParameterFails``,
       ``SessionPool.FailedMeasureFails``,
       ``SessionPool.KilledWorkerIsReplacedAndThePointRetried``,
       ``SessionPool.WorkerKilledTwiceFailsThePoint``,
       ``SessionPool.WatchdogFailsASilentPoint``
     - closed by the tests named
   * - DR-15
     - The corner budget was under-counted
     - medium
     - ``reports/corner_screen.txt`` (all sixteen corners, 38,479
       core-seconds), ``Screen.PickBetweenScreenedFullAndWritten``
     - closed for the screen: six ff corners and ``tt_025C_1v80`` are
       screened out whole. The main job's time on 8 cores was not measured as
       one run (``corners:main_job_time``), and seven cells picked by the
       screen were not run (``corners:full_not_run``)
   * - DR-16
     - CI on two cores cannot repeat every step at every written corner
     - medium
     - the two-core CI time: ``.ci/run`` under ``taskset -c 0,1`` on a clean
       clone of commit a7ef377 with an empty HOME, nine written corners, run
       of 2026-12-21, with another CI run on the other six cores for its
       first 18 minutes. Steps in seconds: tools 0, tests 767 (packages,
       build and 270 tests), verify 109, kit_median 2, unseen 434 (nine
       corners), timed_path 124 (eleven path runs), rebuild_sample 282
       (``ss_n40C_1v60`` only), signoff 129 (nine corners, fault 18);
       1847 s in all, green, SIGNOFF OPEN
     - closed: 31 minutes against the 60-minute bound
   * - DR-17
     - Session memory grows with every transient
     - medium
     - ``destroy all`` ends every point template, the session circuit saves
       port voltages and source currents only, and the benchmark reports the
       largest worker's resident size after a full fa_1 corner
     - closed by ``make bench`` (``reports/bench_characterisation.txt``)
   * - DR-18
     - Corner parameters cannot come from ``operating_conditions`` alone
     - medium
     - ``KitCorner.SixteenKitCorners`` and
       ``KitCorner.UnknownOrNoiseNamesThrow`` (``nokit_025C_1v80`` and a
       ccsnoise name fail)
     - closed: the process comes from the name, and voltage and temperature
       from the kit Liberty's ``operating_conditions``

5 Findings of the session runner review
=======================================

Before the session runner was built, its design (architecture section 13)
and the change's own parts were worked through in two reviews, and the
findings below were raised. Each was checked on this machine, and the design
was changed where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 16 28 6 24 20

   * - Id
     - Title
     - Failing case
     - Severity
     - Fix and covering test
     - Status
   * - DR-19
     - Parameters and options persist between points
     - A point that sends only what changed ran at 20 fF after a point that
       set it and read tf 44% high. An ``option`` line sent before
       ``reset`` is lost, because ``reset`` restores the circuit's options
       (mux2i_2 cell_fall 46.0 ps against 46.3 ps).
     - high
     - Every point sets every parameter of the session circuit (slew, t1,
       t2, lo and hi of every input, the load of every output) and sets its
       options after ``reset``.
       ``CharzSession.PointAfterAnotherEqualsFresh``
     - closed
   * - DR-20
     - A cache key taken from text serves stale figures
     - A netlist edited under the same name gave the same key and a 4.5%
       different tf. Absolute paths in the key would miss the cache in a
       copied tree.
     - high
     - The key is the circuit text with every ``.include`` and ``.lib``
       replaced by a hash of the file and of what it includes in turn, the
       ``.spiceinit`` lines and the ngspice version, then the point text
       without its marker. Entries are written under a temporary name and
       renamed, and a failed point is never stored.
       ``SessionCache.ChangedIncludeMissesTheCache``,
       ``SessionCache.KeyFollowsFileContentsNotPaths``,
       ``SessionCache.GarbledFileThrowsNamingIt``
     - closed
   * - DR-21
     - A watchdog that fails a point changes what is written
     - An expiry under load would leave an arc out of the Liberty.
     - medium
     - An expiry counts as a worker death: the point runs once more on a
       fresh process, and only a second death fails the arc, which is then
       left out and listed. The watchdog allows 900 s with no output line.
       ``SessionPool.WatchdogFailsASilentPoint``
     - closed, with the caveat that two expiries of 900 s each still leave
       the arc out
   * - DR-22
     - Output line counts vary with timing and cell size
     - Every ``tran`` printed the initial node table, about 140 lines for
       mux2i_2, and progress lines end in a bare carriage return.
     - medium
     - ``.options noinit`` in the session circuit, and only lines ended by a
       newline count toward the limit of 20000.
       ``SessionPool.LineLimitFailsALoudPoint``
     - closed
   * - DR-23
     - A skipped ``alterparam`` shows only on stderr
     - ``alterparam nosuch=3`` prints its error on stderr and the point then
       runs on the old value to a valid marker.
     - medium
     - Both streams are read, stderr is drained once the marker arrives,
       and any error line fails the point and replaces the worker.
       ``SessionPool.UnknownParameterFails``
     - closed
   * - DR-24
     - Session commands are taken as typed
     - In a session ``alterparam lo_A0=1`` failed with "parameter not found",
       because only a deck file is lowered to lower case. A comment line
       holding ``!A&!B`` failed with "event not found" from the line
       editor's history expansion.
     - medium
     - Parameter names of the session circuit are lower case, and no point
       text holds a ``!``.
       ``Leakage.ResistorCellByHand`` runs the leakage template in a session
     - closed
   * - DR-25
     - ``reset`` on every point costs more than the aim allows
     - 15 points spent 2.20 CPU-s for 1.11 s inside ``tran`` with ``reset``,
       and 1.21 CPU-s with ``alter`` and no ``reset``.
     - high
     - Not changed. ``reset`` rebuilds the circuit, so a point's figures do
       not depend on what the worker ran before it, which the byte-equal
       Liberty for any worker count rests on. The benchmark reports the
       ratio that results.
     - open where the points are short: ``reports/bench_characterisation.txt``
       gives the ratio per cell against its aim of 1.3
   * - DR-26
     - A failed measure can shift a value onto another name
     - ``echo RESULT $&q $&qd`` with the first measure failed printed one
       number.
     - high
     - Each result is echoed on its own line with its name, the point must
       print exactly its set of names, and stderr is read to its end.
       ``SessionParse.BadOutputsThrow``, ``SessionPool.FailedMeasureFails``
     - closed
   * - DR-27
     - Saving only supply currents breaks the pin charge
     - With ``.save`` of supply currents only, the charge measure failed
       with "no such vector as i(va0)".
     - medium
     - The session circuit saves every port voltage and the current of every
       source on a port that is not an output.
       ``PinCap.CapacitorAndResistorByHand`` runs on a session
     - closed
   * - DR-28
     - A finite value can still be a wrong one
     - ``slew=0`` ran with only a warning about non-increasing PWL times, and
       a negative load stalled the transient.
     - medium
     - Arc points need a slew above 0, a load of at least 0 and a window
       longer than its ramps, checked before anything is sent, and a warning
       inside a point fails it.
       ``CharzSim.ZeroSlewOrNegativeLoadRefusedBeforeSending``,
       ``SessionPool.WarningFailsThePoint``
     - closed
   * - DR-29
     - ``echo`` prints six significant digits
     - ``meas`` held 1.091085e-10 and ``echo`` printed 1.09109E-10.
     - low
     - Kept, so that session and batch figures equal those of the first
       release. Six digits are about 1 fs at 100 ps, far inside every bound.
       ``SessionPool.TranscriptReplaysInBatch`` compares the printed strings.
     - accepted
   * - DR-30
     - Leakage at ss_n40C_1v60 is set by gmin
     - mux2i_2 with every input low drew 12.8 pW with ngspice's default
       gmin, 8.8 fW with ``gmin=1e-15`` and 24.8 nW with ``gmin=1e-18``.
     - medium
     - Not fixed in this change, which keeps the leakage figures of the
       first release.
     - open: on ``signoff/pending`` as ``leakage:gmin_floor``

6 Findings of the corner review
===============================

Before the corner work was built, its design was worked through against the
kit's sixteen Liberty headers and the kit index of every cell, and the
findings below were raised. Each was checked, and the design was changed where
the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 16 28 6 24 20

   * - Id
     - Title
     - Failing case
     - Severity
     - Fix and covering test
     - Status
   * - DR-31
     - The grid does not cover the kit's index at seven slow corners
     - The kit's slew index ends at 5 ns or 10 ns at seven ss corners, and
       our grid at 1.5 ns and the load where the output slew reaches 1.5 ns.
       About half of the kit's points then lie outside our tables.
     - high
     - Not changed. The grid keeps the architecture's ends, and compare and
       the screen both count only the kit's points inside our tables and
       report the rest as outside. signoff's ``reference`` check judges every
       written cell and corner independently of the project's gate.
     - accepted: the outside counts stand in every kit-median report
   * - DR-32
     - A 3x3 screen adds interpolation error
     - Interpolating the kit's own tables from a 3x3 subset gave medians of
       0.3% to 2.4% for the combinational cells, against the screen's margin
       of 2% over the bound.
     - medium
     - Not changed: the screen is the issue's 3x3 grid over the starting
       grid's ends. A cell screened out stands on the list with its screened
       median, named as screened, and the screen report gives every figure.
       ``Screen.PickBetweenScreenedFullAndWritten``
     - accepted
   * - DR-33
     - The default worker count ignores ``taskset``
     - Under ``taskset -c 0,1`` the hardware count stayed 8.
     - medium
     - The default worker count is the number of cores in the process's
       affinity mask. ``SpicePool.DefaultWorkersFollowAffinity``
     - closed
   * - DR-34
     - Two-core CI may not hold every written corner
     - The first release's 8-core step times scaled to 2 cores allow about
       four written corners within 60 minutes.
     - high
     - Unseen points and leakage and capacitance run on sessions, the sample
       is rebuilt at ``ss_n40C_1v60`` only, and the two-core run is measured
       (DR-16).
     - see DR-16
   * - DR-35
     - The fa_1 study could fit the gate to the kit
     - Taking the side state that tracks the kit best would pass a cell for
       the wrong reason.
     - high
     - The study reports every state beside the slowest one, and compare
       keeps the slowest state. ``Study*`` tests
     - closed
   * - DR-36
     - A new corner has no path through its written cells
     - A path of cells not written at a corner fails there.
     - medium
     - Every path names the corners it serves, a path of an unwritten cell
       fails naming it, and a written corner that no path serves fails.
       ``PathCorners.OnlyServingPathsRunAndNoneFails``,
       ``PathCorners.UnwrittenCellFailsNamingIt``
     - closed
   * - DR-37
     - Corner names that are not corners
     - The two ccsnoise files repeat NLDM corners, and three pairs of corners
       differ only in temperature.
     - low
     - A kit corner's name must be a plain NLDM name whose figures equal its
       header's, and the session circuit holds ``.temp``, so the point cache
       keeps corners apart. ``KitCorner.UnknownOrNoiseNamesThrow``,
       ``KitCorner.SixteenKitCorners``
     - closed
   * - DR-38
     - The screen's cost is mostly model loads
     - 80 jobs with 8 workers each would load the models 640 times.
     - low
     - Each corner's screen runs on two workers (``SCREEN_JOBS``), and the
       corners run side by side under ``make -j``.
     - closed
   * - DR-39
     - The fault build compiles the whole tool again
     - A ``signoff run`` under ``taskset -c 0,1`` with one written corner
       took 404 s, of which 377 s went to the fault build (``make
       fault-when`` in signoff's copy of the project, which compiled every
       source again, there with one make job).
     - medium
     - ccache is installed by ``make deps`` and used when present, with its
       store under ``build/ccache`` and paths taken relative to the project,
       so the copy's build reuses the main build's objects and recompiles
       the patched file. In the two-core run of ``.ci/run`` on a clean clone
       that followed, the fault took 15 s.
     - closed by the two-core run (DR-16)
   * - DR-40
     - A cell within the screen bound may have no full run
     - A corner whose full characterisation of one cell was not run would
       make ``publish`` throw, or, if the cell were dropped from the screen,
       leave no row.
     - medium
     - ``publish --not-run CELL`` names such a cell, which then stands on
       the list with its screened median and the words "full
       characterisation not run". A name that is screened out, compared in
       full or not screened throws. ``Screen.NotRunCellStandsWithItsScreenedMedian``,
       ``Screen.NotRunThatContradictsThrows``
     - closed
   * - DR-41
     - The project's kit median and signoff's reference check read apart
     - At ``ss_n40C_1v35`` our gate read xnor3_1 at 7.7% and a2bb2o_1 at
       6.9%, while signoff's reference check read them at 11.9% and 11.2%
       and the corner at 10.01%, over 10%. Our gate compares the slowest
       written state with each kit group at the kit points inside our
       tables, 320 of the kit's 784 points for a2bb2o_1 there, and counts
       464 as outside (DR-31); signoff's reference CSV holds 2,016 entries
       for the cell. Its per-cell medians run 1 to 4 points above ours at
       the low ss voltages.
     - high
     - Not changed in this release: the gate is the kit median of the
       architecture, and signoff judges the corner. Where signoff's corner
       median is over 10%, the furthest cell is left out and listed with
       both figures (xnor3_1 at ``ss_n40C_1v28`` and ``ss_n40C_1v35``). The
       source of the difference was not studied. With the settled-start
       tables (DR-78), signoff's reference check (``--only reference``, run
       of 2026-12-21) read ``ss_n40C_1v28`` at 9.897% and ``ss_n40C_1v35`` at
       9.734% with xnor3_1 written, xnor3_1 still furthest at 11.1% and
       11.9%, so xnor3_1 is written at both corners.
     - closed for the two cells; the difference between the two medians
       stands and was not studied

7 Findings of the three-state review
====================================

Before the three-state work was built, its design was worked through on
einvn_8 with its own extraction, ngspice runs at ``tt_025C_1v80``,
``ss_n40C_1v60``, ``ss_n40C_1v28`` and ``ff_100C_1v95``, and OpenSTA on a
small Liberty file, and the findings DR-42 to DR-52 were raised. DR-53 to
DR-56 were found while building and running it. Each was checked, and the
design was changed where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 16 28 6 24 20

   * - Id
     - Title
     - Failing case
     - Severity
     - Fix and covering test
     - Status
   * - DR-42
     - A per-state sense would launch three-state arcs on the wrong edge
     - OpenSTA picks the launching edge of a three-state group from its
       sense. An enable group written ``positive_unate`` for the state A
       launched on TE_B rising, with no warning.
     - high
     - Checked: discovery gives every enable group ``negative_unate`` and
       every disable group ``positive_unate``, whatever the data state.
       ``ThreeStateLiberty.OpenStaLaunchesEachGroupOnTheRightEdge`` writes
       einvn_8's groups and reads ``report_edges``: enable on TE_B falling
       and disable on TE_B rising in both states.
     - closed
   * - DR-43
     - The blocking current peaks in the ramps
     - The A ramp couples through the overlap of the A-gated devices into
       the held output: 69.5 uA at a 100 ps slew against a 1% bound of
       3.25 uA at ``tt_025C_1v80``, and more than 1% at every slew up to
       1.5 ns. The settled current is below 0.03 nA.
     - high
     - The blocking run is judged on its current settled before, between
       and after the ramps, against 1% of the weaker enabled current, and
       the peak is reported. ``VerifyJudgeRun.EachSettledCurrentCountsAndThePeakDoesNot``
       and the verify runs of datasheet 5.2.
     - closed
   * - DR-44
     - C_Z by charge depends on its window and state
     - With A low the on A devices tie the stack node to Z, so the charge
       over the ramp alone read 8.4 fF at a 5 ps slew and 19.7 fF at 1.5 ns,
       and 19.9 fF once settled. The kit writes 9.548 fF.
     - high
     - C_Z is the settled charge (50 ps ramp, 2 ns settle), with no load and
       every fixture off at 1 TOhm, averaged over both disabled states per
       edge, and checked against a small-signal second simulation within
       25%. ``ThreeStateSpice.OutputCapAndDisableAgreeWithSecondSimulations``,
       ``ThreeStateOutputCap.*``
     - closed
   * - DR-45
     - Comparing at the kit's index mixes two C_Z
     - With our C_Z near 17 fF against the kit's 8.6 fF, our tables read
       at the kit's index would be about 8 fF of external load light: the
       screen of einvn_8 at ``ss_n40C_1v60`` read 17.4% that way.
     - high
     - compare reads each kit index point of a three-state output at the
       same external load on our axis (kit index less kit C_Z plus ours) and
       reports the C_Z difference as a finding. The same screen read 9.6%.
       ``CompareThreeState.KitPointsReadAtTheSameExternalLoad``
     - closed
   * - DR-46
     - The index shift must use the C_Z that OpenSTA adds
     - OpenSTA adds ``rise_capacitance`` and ``fall_capacitance`` of a
       driver pin per edge where they are written.
     - medium
     - Z carries only ``capacitance``, the mean of rise and fall, and the
       same value moves the index, so OpenSTA adds exactly what the index
       holds. ``ThreeStateLoadAxis.IndexLessCzIsSimulatedAndFirstIndexIsHalfFemtofaradOver``
       and the stage check of path9 (DR-4).
     - closed
   * - DR-47
     - The disable criterion reads far from the kit at ss
     - With a 1.5 ns slew the kit's disable delay at ``ss_n40C_1v60`` is
       -1674 ps against our -436 ps, and the kit's disable transitions are
       scalar 0.
     - medium
     - Stated before the runs: disable delays count in the kit median like
       every other table, and their scalar transitions are not compared.
       The per-cell medians of section 8 of the datasheet include them.
     - accepted
   * - DR-48
     - The resistive-pull check has no bound and depends on R
     - At ``tt_025C_1v80`` and 5 ps the swing delay went from 40 ps to
       572 ps as R went from 5 kOhm to 100 kOhm, against 54 ps by current.
     - medium
     - R is four times VDD/2 over the weaker enabled current, the swing is
       a tenth of the way from the level before the edge to the pull rail,
       and the swing delay must lie between the current delay and that plus
       2 R C_Z ln(1/0.9). ``ThreeStateDisableCheck.RcTimeByHandAndBracketBothWays``
       and the check at every full run.
     - closed
   * - DR-49
     - ``function`` from the on-set would add ``!TE_B``
     - The on-set of Z is ``!A&!TE_B``, the kit writes ``(!A)``.
     - medium
     - Checked: discovery writes ``!A``, the high-impedance set being
       don't-care, and compare evaluates both over every vector.
     - closed
   * - DR-50
     - The disable fixture needs its details stated
     - The held output takes no load and has no slew, the Miller kick lifts
       the current 1.5 to 3.8 times above its DC value, the current's sign
       follows the state, and delays go negative at large slews.
     - medium
     - The disable table borrows the enable arc's load axis and runs once
       per slew, the reference is the current before the edge, the sign is
       checked per state, and no check asks for a positive delay.
       ``ThreeStateDisable.*``, ``ThreeStateCriteria.*``
     - closed
   * - DR-51
     - A late or leaky pull release moves the enable delay
     - Releasing 300 ps after the TE_B 50% point read 380.9 ps against
       302.3 ps, and a 100 kOhm off-resistance moved it 5%.
     - low
     - The pull is released 5 ps before the ramp starts and is 1 TOhm off.
       ``ThreeStateSpice.EnableFromTheWrongRailFails`` also releases 14 ps
       earlier and must read the same delay within 0.1%.
     - closed
   * - DR-52
     - Leakage of a disabled output
     - A held output reads the drive current as leakage.
     - low
     - Every point switches every fixture off first, so leakage states
       leave Z floating. ``ThreeStateFixtures.EveryPointSwitchesThemOff``
     - closed
   * - DR-53
     - The stack node's charge returns the disable current to 10%
     - At ``ss_n40C_1v28`` with A low the current falls to about 10% of
       its enabled value, rises again to 13% as the stack node discharges
       through the on A devices, and falls through 10% for good near
       300 ps. The last crossing jumped 130 ps between slews 7% apart, and
       the first crossing jumps the same way near 30 ps, so TE_B_Z_2 fails
       refinement there.
     - medium
     - The delay runs to the first fall through 10%, the turn-off of the
       driver, and the point fails unless the current ends below 10%. The
       arc stays failed at ``ss_n40C_1v28``, is left out and listed with
       its worst interval.
     - open: TE_B_Z_2 fails at ``ss_n40C_1v28`` and ``ss_n40C_1v35``, where
       einvn_8 also misses the kit median and stands on the list as a cell
   * - DR-54
     - An ideal switch stays off in an AC analysis
     - The first C_Z check read 2e-18 pF, because the switch kept its
       initial off state in the operating point of the AC run.
     - medium
     - The small-signal source sits behind the fixture resistor at 1 Ohm.
       ``ThreeStateSpice.OutputCapAndDisableAgreeWithSecondSimulations``
     - closed
   * - DR-55
     - OpenSTA warns on a disable group without transitions
     - "missing fall_transition" for each disable group, so the read check
       fails.
     - medium
     - Disable groups carry Liberty's scalar 0 transitions.
       ``ThreeStateLiberty.OpenStaLaunchesEachGroupOnTheRightEdge`` requires
       a read with no warning.
     - closed
   * - DR-56
     - einvn_8's A capacitance overstates its load in a path
     - The stage check of einvn_8 driving einvn_8's A (path11) reads OpenSTA
       8% to 12% slow at every corner where einvn_8 is written, while the
       same driver into mux2i_2 A0 (path9) and xnor3_1 A (path10) agrees
       within 2.5%. The written A capacitance is the settled charge with a
       5 fF load, so it holds the full Miller charge of the A devices next to
       Z, which a slower receiver in a path has not drawn by the driver's
       50% point.
     - medium
     - Not changed in this release: the pin-capacitance method is the
       architecture's, and changing it moves every written pin. path11 stays
       in CI with its stage check and ``dcalc_miss``, which prints the miss
       and passes only while the key stands on ``signoff/pending``.
       ``PathSpec.BadDefinitionsThrow`` covers the field.
     - open: ``capacitance:einvn_8_a_in_circuit``
   * - DR-57
     - signoff's ``arcs`` check loads a three-state index as external load
     - signoff's run of 2026-12-21 failed 58 einvn_8 items at the four
       corners where it is written, with ngspice 6% to 61% slower than the
       table (A->Z fall at ``ss_n40C_1v60``, 224 ps and an index of 16.85 fF:
       126.3 ps against 81.0 ps). Read at the index plus C_Z, the same
       external load, the table gives 125.1 ps, and all 58 items agree
       within 5% or 2 ps. signoff also leaves disable groups unsimulated.
     - high
     - Each item stands on ``signoff/pending`` as a 'tool:' row with its
       figures, as the issue provides, and the project's stage checks
       (path9, path10) and unseen points stand in. The next signoff run
       ended ``SIGNOFF OPEN``.
     - open: 'tool:' rows ``peel_arcs:arcs:sky130_fd_sc_hd__einvn_8/...``

8 Findings of the basis, energy and mapping review
==================================================

Before the basis cells, internal energy and the mapping check were built, the
design was worked through by one reviewer with the kit's inv_1, nand2_1,
nor2_1, fa_1 and einvn_8 netlists in ngspice at ``ss_n40C_1v60``,
``tt_025C_1v80`` and ``ff_100C_1v95``, with Yosys 0.69, and with OpenSTA on
a cut-down Liberty file, and the findings DR-58 to DR-70 were raised. DR-71 to
DR-77 were found while building and running the change. Each was checked, and
the design was changed where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 16 28 6 24 20

   * - Id
     - Title
     - Failing case
     - Severity
     - Fix and covering test
     - Status
   * - DR-58
     - The disable fixture cannot measure energy
     - einvn_8 with A low and Z held at VDD/2: VPWR feeds 187 uA into the
       holding source before TE_B rises, so over 1.5 to 11.5 ns it delivers
       94.3 fC, nearly all of it fixture current.
     - high
     - A disable edge moves no output, so its energy is an input pin's: the
       pin-energy deck runs the TE_B edge with every fixture off and the
       output on its 5 fF load. ``PinEnergy.EdgesThatSwitchNothingOfAThreeStateCell``
     - closed
   * - DR-59
     - A relative bound has no meaning where energy crosses zero
     - inv_1's falling-output VPWR charge crosses zero along the 1.5 ns row at
       ``tt_025C_1v80`` (-0.198, +0.364, +0.852 fC at 0.5, 5 and 50 fF), and
       reads -15.7 fC at ``ff_100C_1v95``, from coupling through the pfet's
       overlap to VPWR.
     - high
     - Each edge is judged against the larger of its own magnitude and the
       mean magnitude of both edges at the point, stated before the runs.
       ``EnergyDefinition.ScaleTakesTheLargerInBothOrders``,
       ``EnergyDefinition.BoundJustPastFivePercentBothWays``
     - closed
   * - DR-60
     - OpenSTA's minimum at the low end of a range is a circuit the path never
       makes
     - The low end of nand2_1 A (1.293 fF) comes from B low, where the path
       through A is blocked. On inv_1, nand2_1 A and inv_1 OpenSTA's min and
       max differ by 5.0% and 7.1%, so a min held to the sensitised run loses
       half the 10% budget by construction.
     - high
     - The maximum is held to the sensitised run. The minimum is held to a
       run of its own, with the low end as a capacitor on each net and the
       receiving input driven through an ideal buffer, so that the figure is
       checked for the circuit that it describes; the net capacitance of the
       min report is checked too. ``PathGate.MinJudgedAgainstItsOwnRun``,
       ``PathDeck.MinRunPlacesLowEndsAndBuffers``,
       ``PathHandCheck.ToyRangeMinAtLowEndsMaxAtHighEnds`` and the path runs
       of datasheet 8.4.
     - closed
   * - DR-61
     - The kit splits C·VDD² between the edges
     - The kit's inv_1 tables read about +0.5 C·VDD² on rise and -0.5 C·VDD²
       on fall (+0.418 and -0.4175 pJ at 0.326 pF), so per-edge values differ
       from the architecture's by a factor of 18 or more, while OpenSTA's total
       is the same under either.
     - medium
     - The architecture's convention is kept and stated in datasheet 6.8;
       signoff compares the rise plus fall sum, which both conventions share.
       Energy is not compared with the kit.
     - closed
   * - DR-62
     - Which supplies count, and which capacitance comes off
     - VPB carries +-0.068 fC an edge at ss, 3% to 14% of a falling edge's
       energy. OpenSTA's switching power charges the net's total capacitance,
       C_Z included.
     - medium
     - VPWR and VPB are summed. C·VDD² was first taken off at the table
       index, C_Z included, as the reviewer proposed; signoff's energy items
       of einvn_8's Z then read -8.3 fJ against 37.5 fJ at ``ss_n40C_1v60``,
       because the specification's figure takes off the load's C·VDD² alone.
       The external load is taken off now, so C_Z's energy is internal, and
       OpenSTA's total for einvn_8 counts it twice, once here and once in its
       switching power. The C_Z part has no test of its own; it is read in
       ``rising_load`` of ``energy.cpp``.
     - closed; the double count in OpenSTA's total is a known weakness
   * - DR-63
     - fa_1's remainder depends on the other output's load
     - CIN rising with A high and B low at 100 ps: 5.657, 5.995, 5.986 and
       6.325 fC at COUT and SUM loads of 0.5/0.5, 0.5/50, 50/0.5 and 50/50 fF,
       6% apart and additive to 0.001 fC.
     - medium
     - Each output's runs hold the others at the first index; the first column
       is split equally and each group keeps the rest of its row, so that the
       groups sum to the cell energy at their own loads. One run at mixed loads
       checks every split edge. ``EnergySplit.FullAdderGroupsCloseAndADoubleCountFails``,
       ``EnergySplit.GroupsSumToTheCellEnergyOnceAtTheirOwnLoads``
     - closed
   * - DR-64
     - An input group can count a toggle that an output group counts
     - OpenSTA counts an input pin's group on every toggle whose ``when``
       holds; a group without ``when`` overlaps the states that switch an
       output.
     - medium
     - Input groups are written per state, with the state as ``when``, and
       only for the edges that switch no output. ``PinEnergy.NoInputGroupOverlapsASwitchingEdge``
     - closed
   * - DR-65
     - Pin capacitance has no table to hold unseen points
     - The charge of nand2_1's pins came out equal at 0.5 and 50 fF.
     - medium
     - Each sensitising state is run again at a 0.155 ns slew and must lie
       within 5% of the written rise and fall capacitance, which bounds the
       spread of the states. ``PinCapBound.*``
     - open: ``capacitance:exact_bound``, for the pins whose states spread
       wider (datasheet 8.4)
   * - DR-66
     - The mapping check can pass on degenerate netlists
     - A mixed design gave 14 fa_1, 12 with a constant input and 5 outputs
       driving nothing, and OpenSTA read it silently; plain ``extract_fa``
       tied CIN to 1'h0; buf_1 appeared in no mapped netlist.
     - medium
     - One design per function, ``extract_fa -fa``, and a netlist reader that
       refuses constants, assign statements and escaped names; ``insbuf``
       places buf_1 on port-to-port connections, and the datasheet says so.
       ``Mapping*``, ``shell.test_map``
     - closed
   * - DR-67
     - The check waits on basis cells that ABC may not need
     - Without inv_1 or buf_1 Yosys stops with "ABC failed with status B";
       without nand2_1 or nor2_1 it still maps.
     - medium
     - The check waits for all four basis cells, as the issue asks, and a
       corner without them stands on the list as ``mapping:CORNER``; ``make
       map`` fails when that row is missing or stands at a corner that passes.
     - open: ``mapping:CORNER`` rows, since inv_1 is written nowhere (DR-71)
   * - DR-68
     - The einvn_8 techmap leaves redundant inverters
     - A techmap built of inv_1 instances left four inv_1 beside einvn_8 for a
       design that is exactly einvn_8.
     - low
     - The techmap uses ``$_NOT_``, which ABC maps and cancels. ``map/cells_map.v``
     - closed
   * - DR-69
     - OpenSTA reads a wrong netlist without a warning
     - It warns on a bad pin name (201) and an unknown cell (198), but says
       nothing of a floating or constant input, a dangling output or a loop
       outside ``check_setup``.
     - low
     - The check adds ``check_setup -loops`` and the instance count, and the
       netlist reader refuses constants; the garbled case uses a bad pin name.
       ``shell.test_map``
     - closed
   * - DR-70
     - An energy window must have a fixed end
     - fa_1's supply current still reads 0.31 nA 28 ns after the CIN edge, so
       a window that ends at leakage never ends.
     - low
     - The energy deck keeps the timing point's window; a window whose end
       current over the window exceeds a quarter of the larger of its net
       charge and its own load's charge fails the point. The load's charge was
       added after nor2_1 B at ``ss_100C_1v60`` failed with a net VPWR charge
       of 0.03 aC on its falling edge.
       ``EnergyDefinition.UnsettledCurrentJustPastAQuarterThrows``,
       ``EnergyDefinition.NearZeroChargeIsJudgedOnTheSwitchedLoad``
     - closed
   * - DR-71
     - inv_1 misses the kit median at every corner
     - inv_1's screen reads 15.7% to 28.5% at the sixteen corners, and a full
       run at ``ss_n40C_1v60`` read 15.2%: the rising output is about 30%
       slower than the kit's at the larger loads, with the kit's own device
       sizes. A bin edge at W = 1 um was ruled out (rise time 713.0, 714.0 and
       713.8 ps at W = 1.0, 1.001 and 0.999 um). nand2_1 and nor2_1, with the
       same pfet width, read 11.1% to 27.1%; buf_1 passes at eight corners.
     - high
     - Not changed: the model set and the netlist are the project's, and
       nothing is tuned to the kit. inv_1 stands on the list at every corner
       with its median, and with it every mapping row.
     - open: ``peel_arcs:liberty:sky130_fd_sc_hd__inv_1/CORNER/present``
   * - DR-72
     - The first sweep's window is too short at low supply
     - nor2_1 at ``ss_n40C_1v28`` into 80 fF had not crossed 10 ns after the
       edge ("out of interval"), and its failed screen made the writer throw
       for the whole corner.
     - medium
     - A sweep that fails that way runs once more with four times the settle;
       every cell that settled keeps its cached points. ``FirstSweep.*``. The
       writer still stops a corner's screen when one cell has no arc.
     - closed for the sweep; the corner-wide stop is a weakness named here
   * - DR-73
     - The starting grid is too coarse for energy
     - einvn_8 A to Z at ``tt_025C_1v80`` on the 7x7 starting grid missed its
       energy by 9.2% at the centre of the last slew interval.
     - medium
     - Energy uses the timing tables' axes, refinement included: 3.8%.
     - closed
   * - DR-74
     - The mean capacitance hides the spread of xnor3_1's C
     - xnor3_1's C reads up to 17.7% from its written mean in one sensitising
       state at ``ss_n40C_1v60``.
     - medium
     - Not changed: the mean over sensitising states is the architecture's,
       and the range now carries the spread. The pin stands on the list.
     - open: ``capacitance:exact_bound``
   * - DR-75
     - mux2i_2 misses OpenSTA's minimum at 100 C
     - With capacitance ranges written, path6 (three mux2i_2) at
       ``ss_100C_1v40`` and ``ss_100C_1v60`` meets its maximum (-7.73% and
       -7.02% for a rising input) but its minimum reads -11.31% and -10.24%
       against the run with the low ends in place, over the 10% bound.
     - high
     - mux2i_2 was left out at both corners on the timed-path gate
       (``PATH_LEFT_OUT``, ``publish --path-left-out``, whose row quotes the
       report's failing rows), and path13 (three buf_1) served those corners.
       The tables read the falling-input edge of u2 fast (DR-78). With the
       settled-start tables of the run of 2026-12-21, path6's minimum reads
       -9.70% at ``ss_100C_1v40`` and -8.99% at ``ss_100C_1v60``
       (``reports/timed_path6_CORNER.txt``), so mux2i_2 is written at both
       corners and path6 serves them again. ``PathReport.*``
     - closed
   * - DR-76
     - The energy of an input that moves no output depends on a floating Z
     - signoff's items ``einvn_8/tt_025C_1v80/energy/A`` and
       ``tt_100C_1v80/energy/A`` (A toggling with TE_B high) read 7.21 and
       8.07 fJ against the written 3.41 and 3.68 fJ. At ``tt_025C_1v80`` the
       project's own deck gives 3.95, 3.41, 2.41 and 1.43 fJ on 0.5, 5, 18.39
       and 50 fF with Z floating at its operating point (1.23 V), 2.88 fJ with
       Z pulled high before the edge and -0.05 fJ pulled low. The ss corners
       agree within signoff's factor.
     - medium
     - Not changed: the state leaves Z's level open, so no one figure is right
       for it. Both items stood on the list with these figures. Since each
       edge runs from the operating point of its own initial vector (DR-78),
       Z floats where that operating point puts it for each edge, and the
       written figures are 6.92 fJ (``tt_025C_1v80``) and 6.69 fJ
       (``tt_100C_1v80``) against signoff's 7.21 and 8.08 fJ (signoff run of
       2026-12-21), within its factor. The dependence on Z's floating level
       stands as a weakness of the figure.
     - closed: both items pass and their rows are gone
   * - DR-77
     - signoff's reference check at ``ss_100C_1v60`` with o311ai_4
     - o311ai_4, characterised in full at ``ss_100C_1v60`` for the first time
       (15,528 core-seconds with a2bb2o_1 and xnor3_1), passes the project's
       kit median at 8.1%, but signoff's reference check read the corner at
       13.70% with o311ai_4 furthest at 14.1%.
     - medium
     - Left out as DR-41 leaves xnor3_1 out (``SIGNOFF_LEFT_OUT``).
     - open: ``peel_arcs:liberty:sky130_fd_sc_hd__o311ai_4/ss_100C_1v60/present``

9 Findings of the settled-start repair
======================================

The finding below was raised after the release, with direct runs of the
written Liberty at ``ss_n40C_1v60`` and ``ss_n40C_1v76``. It was checked with
the tests named, and the decks were changed as the table says.

.. list-table::
   :header-rows: 1
   :widths: 6 16 28 6 24 20

   * - Id
     - Title
     - Failing case
     - Severity
     - Fix and covering test
     - Status
   * - DR-78
     - A falling-input edge timed after the rising one reads fast
     - Each point ran both edges in one transient, the fall after a settle of
       0.1 ns + 2 x delay + 4 x slew, about 1 ns for fa_1 at 5 ps and 0.5 fF.
       At -40 C the inner stack nodes are still moving then. Against a run
       from the DC operating point with CIN high (a deck of the test's own,
       0.5 ps step), the released fa_1 CIN->SUM cell_fall (``A&B``) at
       ``ss_n40C_1v76``, 5 ps and 0.5 fF, read 332.7 ps against 364.3 ps
       (-8.69%). Seven of the eight points of the finding missed the
       unseen-point bound in ``SettledStart.*`` on the released tables, from
       -5.23% to -8.69%; o311ai_4 A1->Y at ``ss_n40C_1v60``, 33.5 ps and
       5.61 fF, read -4.75%. With the new decks, ``peel-arcs unseen`` on the
       released tables failed fa_1 CIN_SUM_3 cell_fall at 0.155 ns and
       11.4 fF (5.15%) at ``ss_n40C_1v76`` (288 checks, 1 failed); its fixed
       points, the centres of the inner and last intervals, are not the
       first-interval points of the finding, and o311ai_4 at ``ss_n40C_1v60``
       passed all 204.
     - high
     - Each edge is now a transient of its own from the operating point of
       its initial vector, in ``point_arc.sp``, ``point_energy.sp``,
       ``point_pincap.sp``, ``point_pin_energy.sp`` and the timed path's
       ``path.sp``; the three-state decks already timed one edge from the
       operating point. Every written corner was characterised again from
       empty caches (run of 2026-12-21). On the new tables ``SettledStart.*``
       read -0.09% to +0.05%, the unseen-point gate passed every check at
       all ten written corners, and three cells came in: xnor3_1 at
       ``ss_n40C_1v28`` and ``ss_n40C_1v35`` (DR-41) and mux2i_2 at both
       100 C corners (DR-75). ``SettledStart.*`` (eight points),
       ``CharzWindow.*``, ``StageDeck.MeasuresTheCheckedStageInBothEdgeRuns``
     - closed
