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
     - mapping check on a design that needs every written cell
     - open: basis cells and mapping not built yet, on signoff/pending as
       ``basis:cells`` and ``mapping:yosys``
   * - DR-3
     - einvn_8's floating output
     - With TE_B high, Z settles at a leakage-set level, so an enable run may
       never cross 10%. The A->Z blocking run couples Z by 0.6 V, and a
       disable run into a capacitor has no current crossing.
     - high
     - Enable runs release a pull to the opposite rail before the edge.
       Blocking and disable runs hold Z at VDD/2 and are judged by current.
       One disable point is checked with a resistive pull.
     - verify and characterisation of einvn_8, and the disable cross-check
     - open: three-state arcs and blocking by current not built yet, on
       signoff/pending as ``threestate:arcs`` and
       ``threestate:verify_blocking``
   * - DR-4
     - Three-state load axis counts C_Z twice
     - OpenSTA adds the driver's own pin capacitance to the net, and the kit
       indexes einvn_8 by total capacitance. Tables indexed by external load
       would read about 84 ps where the circuit gives about 57 ps.
     - high
     - Index three-state tables by total net capacitance and simulate at the
       index less C_Z.
     - OpenSTA ``report_dcalc`` on einvn_8 driving inv_1 against ngspice
     - open: load index and C_Z not built yet, on signoff/pending as
       ``threestate:load_index`` and ``threestate:output_capacitance``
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
``tt_025C_1v80`` every characterised cell reads 12.7% to 15.4%
(``reports/kit_median_tt_025C_1v80.txt``), so the corner is left out whole.
``make model-study`` characterised mux2i_2 and a2bb2o_1 on the same extracted
netlists with the kit's ngspice model set and read 6.8% for both
(``reports/model_study_tt_025C_1v80.txt``), so the miss follows the model
set that the kit's tables track rather than the netlists or the method. At
``ss_n40C_1v60`` mux2i_2, a2bb2o_1, o311ai_4 and xnor3_1 pass (6.0% to 7.4%)
and fa_1 misses at 12.5% (``reports/kit_median_ss_n40C_1v60.txt``). The bound
was not eased, and the misses stand on ``signoff/pending`` with their medians.
