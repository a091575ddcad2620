Design review
=============

This table holds what became of each finding of the DOLEM design review (R1 to
R18, R21, R22), of the second review's cases 1 and 2, which were found by reading the
plan and the specification, and of case 3. Severity is high where the finding would let a wrong
figure pass a gate, and medium where it costs time or leaves a part unguarded. A
run named here is ``make`` at tt_025C_1v80 as the committed report under
``reports/`` records it. Parts not built stand in ``signoff/pending`` under the
key given.

.. list-table::
   :header-rows: 1
   :widths: 18 8 37 37

   * - Case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1 slew model has no load term
     - high
     - The ramp terms ``r(t_in, h)`` and ``s_r(t_in, h)``, whose slew term fades with load, were
       chosen on 2-D ngspice sweeps of inv_1, nand3_1 and a21oi_2 (and inv_8 at tt).
     - ``make forms`` and the form study report; the held-out gate of every ``make``. On each
       cell's own slew span (to 5 ns at ss) all 72 models of those cells and of the extracted
       o211ai_1 at tt meet the bound, worst 0.98 (delay) and 0.96 (transition). The transition form
       gained a load-independent slow-input term; without it 4 a21oi_2 transitions missed, worst
       1.71.
   * - R2 ss_125C_1v60 built as a 100 C corner
     - high
     - Process, voltage and temperature come from the locked limits. Only thresholds, units,
       derate, ``voltage_map`` and ``default_max_transition`` are read from ss_100C_1v60.
     - ``tests/test_header.py`` plants 100 C against 125 C in each of header, deck and lock.
       ``dolem merge`` checks every merged library. The corner is built; its Liberty comment and
       report say in one sentence where its header came from (``tests/test_flow.py``), and the
       report quotes signoff's note that the kit has no table to compare there.
   * - R3 OpenSTA steps report no path
     - high
     - ``report_checks -unconstrained`` per input edge with ``-digits 4``, and "No paths found."
       failing, are the rule for the path flow.
     - Not built (``dolem:build:sta``). ``tests/test_liberty.py`` already holds OpenSTA's delay
       and slew of a written table to the project's interpolation at two points.
   * - R4 branching effort unguarded, sizer drops C_off
     - high
     - The calculator reports ``b = (C_on + C_off) / C_on`` per stage and ``B``, ``F``, ``f`` and
       ``N F^(1/N) + theta_M`` per path, held to a hand calculation on a branching inverter whose
       on-path and off-path loads are equal. The sizer's ``C_i = b_i C_{i+1} / h_iR`` is not
       built (``dolem:build:sizing``), and ``tree`` waits for the path families
       (``dolem:build:paths``).
     - ``tests/test_path_calc.py::test_branching_inverter_by_hand`` (b = 2, B = 2, F, f, the
       minimum delay and D by hand from the inv_1 cards of sky130_fd_sc_hd tt_025C_1v80 and
       sg13g2_stdcell typ_1p20V_25C). The ``branching`` fault (``tests/faults/branching.patch``,
       b = C_off/C_on) fails it on b; signoff's faults check runs it in both plain
       configurations.
   * - R5 g absorbed by M_f
     - high
     - g, M_f, p and q are reported figures held to hand calculations from the widths, and every
       delay is evaluated through the card's g and M_f. The report gives each M_f with a
       tolerance of two standard errors of its fitted slope.
     - ``tests/test_handcalc.py::test_a21oi_2_card_g_by_hand`` holds the g of all ten a21oi_2
       arc, edge and state models, as ``card.model_card`` writes them, to the hand values;
       ``tests/test_netlist.py`` does the same for the widths, xnor2_1 and mux2i_1 included.
       The ``g_swap`` fault (``tests/faults/g_swap.patch``) fails ``make gates`` on B1 and that
       test; the ``mf_one`` fault fails ``make gates`` (signoff's faults check runs both).
   * - R6 slowest side state flips along the slew axis
     - high
     - Every sensitising state is its own model. A table is the pointwise maximum over the
       states of its timing group (R21), and held-out points are judged against the slowest of
       them there.
     - ``tests/test_states.py`` runs mux2i_1 S to Y rise in both states at (10 ps, 0.5 fF) and
       (1.5 ns, 0.5 fF): 84.6 ps through the inner inverter against 69.0 ps direct, then 111.0
       against 397.2 ps. The two states are of opposite sense, and the committed ``cell_rise``
       of each of S's groups is held within 5 % or 2 ps of its own state at each point.
       ``tests/test_gates.py`` and ``tests/test_report.py`` test the maximum and the setting
       state where two states cross, in both orders. The tt report's Side states section lists
       each table whose setting state changes across the index.
   * - R7 one alpha against the largest drive strengths
     - medium
     - The 0.5 fF and 0.6 fF bounds hold at every pin, and the worst pin is named.
     - ``tests/test_gates.py``, ``tests/test_handcalc.py``. tt run: xnor2_1 B misses at
       +0.607 fF (its series devices over an off device), so xnor2_1 is left out and listed
       (``sky130hd:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present``); the worst pin in
       the library is inv_8 A, -0.213 fF. inv_16 is not built
       (``dolem:build:cells:sky130_fd_sc_hd:paths``).
   * - R8 a cell dropped at one corner
     - medium
     - A cell that misses leaves that corner's library and stands in the pending list with its
       cell, corner and measured error. The calculator and sizer will load only cells present.
     - ``make gates`` with ``tests/test_pending.py`` (a row without the error fails). Paths are
       not built (``dolem:build:paths``).
   * - R9 fit points not identifiable
     - high
     - At least 11 fit points on at least 5 levels per axis, and a Jacobian rank check. The
       design in use has 28 points on 9 levels.
     - ``tests/test_fit.py`` and ``tests/test_points.py`` (a planted 3-level design fails).
   * - R10 interpolation eats the bound
     - high
     - The written table's index is the first of 40, 48, 56, 64 and 80 points per axis that
       meets the density check, apart from the 40-point characterisation index. The held-out
       gate also reads the written table, interpolated.
     - ``tests/test_table.py`` (off the grid in both axes and in the last interval) and
       ``tests/test_flow.py`` (the size picked for tables worked by hand). Runs of every corner:
       40 points sufficed at tt and ff; at ss_100C_1v60 inv_1 and a21oi_2 took 56 and inv_8 64.
   * - R11 time step tied to the input ramp
     - medium
     - tmax is 1/60 of the expected output transition, the ramp's corners are breakpoints, and
       every run is checked settled. Half-step runs sit at two table corners and every
       held-out point.
     - ``tests/test_measure.py`` (the ln 4 R C estimate by hand, step and stop) and
       ``tests/test_gates.py`` (an unsettled run fails a cell through ``judge_cell``). tt run:
       half-step worst 0.24 of its bound. The RC-limit hand calculation is not built
       (``dolem:build:measure:rc-limit``).
   * - R12 CI past its budget on 2 cores
     - high
     - The step rule above, ``make -j``, and ``make bench``, which runs ``.ci/run`` on a clean
       clone under ``taskset -c 0,1`` and on all cores and projects the release from the
       measured ngspice CPU.
     - ``make bench`` at 4a088ac (the simulation cost report), all four sky130_fd_sc_hd plain
       corners: the sample-mode ``.ci/run`` of the three builds (74 cell-corners) took 16.9 min
       on 2 cores and 7.9 min on 8. ngspice CPU is 23.6 s per cell-corner, of which 6.1 s is the
       model load. For 321 cell-corner targets the full rebuild's ngspice projects to 46.2 to
       63.1 min on 2 cores; the sample-mode run, scaled whole, to 73.4 min, an upper bound that
       is listed (``dolem:budget:ci-release``).
   * - R13 limits looser than the kit at ss
     - high
     - ``default_max_transition`` is the kit header's, apart from the index top.
       ``max_capacitance`` is the load where the slowest modelled transition, at that input
       slew, reaches it. The slew index is each kit cell's own table span (5 ns at ss).
     - ``tests/test_limits.py`` (the rule on cards worked by hand; OpenSTA on the written inv_1
       reports 290 fF on the first stage, and 1 % either side of ``max_capacitance``),
       ``tests/test_points.py`` (slew span per kit and corner). The sky130_fd_sc_hd plain
       tt_025C_1v80 corner report at 7506d8c, Limits section, gives inv_1 139.58 against the
       kit's 181.28 fF and nand3_1 137.76 against 146.49 fF. The ss
       corners are built, each with its own report and limits.
   * - R14 sg13g2's own convention differs
     - medium
     - The same rule for both kits, with the deviation and its reason in the Liberty comment
       and the report.
     - ``tests/test_points.py`` and ``tests/test_header.py`` read sg13g2's 18.6 ps to 2.507 ns
       span and 2.5074 ns limit, and ``tests/test_header.py`` the kit's own transition at its
       last slew and load. ``tests/test_limits.py`` writes a21oi_1 at slow_1p08V_125C from its
       card: 191.5 fF against the kit's 300 fF, the kit's own 3926.8 ps named in the comment.
       The slow report lists a21oi_1, nor3_1 (125.3 fF) and xnor2_1 (191.0 fF) below the kit.
   * - R15 acceptance paths past max_capacitance
     - medium
     - Every path run prints ``report_check_types -max_slew -max_capacitance -violators``, and
       the sizer takes only drives whose ``max_capacitance`` covers the load.
     - ``sta/limits.tcl`` with ``tests/test_sta.py`` and ``tests/test_limits.py``. Paths and
       sizing are not built (``dolem:build:paths``, ``dolem:build:sizing``).
   * - R16 a stamp that misses what moves results
     - medium
     - Each committed measurement set carries a sha256 per part: the deck as written with the
       kit root replaced by a token, the subcircuit text, every model file the deck loads
       (followed through all sections' includes, 194 files for sky130), the ``.spiceinit`` and
       its binaries, ``ngspice -v`` with the binary, its ``spinit`` and code models, the files of
       ``SIM_SOURCES`` and the set's own rows.
     - ``tests/test_stamp.py``: each input changed in a copy moves only its own part, and a kit
       tree moved to another root moves none. ``make check`` thaws every set but the sample
       only after its stamp matches.
   * - R17 the budget trigger measures the wrong run
     - medium
     - Sample mode as the normal CI (``make check``), with a fixed sample of one cell per
       corner simulated afresh and compared with its committed set. The bench times that run and
       scales it to the release.
     - ``make bench`` (the simulation cost report, its Sample mode section).
   * - R18 an inner stage's M_f and q cannot be fitted
     - high
     - Stage runs: a copy of the subcircuit with the inner node as a port, at the smallest slew
       and load, with 0 and two added loads on the node. The two loaded runs give ``M_f1`` by its
       definition, the unloaded run anchors stage 1's delay, and ``q_1`` follows from its step
       intercept. Only stage 1's ramp term and transition are fitted on the arc's points.
     - ``tests/test_handcalc.py::test_buf_8_stage_1_M_f_by_hand`` (sg13g2_stdcell buf_8 at
       typ_1p20V_25C, both edges, from the committed stage runs) and
       ``::test_staged_delay_is_stage_1_plus_stage_2_by_hand``; ``tests/test_stages.py``.
   * - R21 one ``non_unate`` group per pin times tied paths 87 % high
     - high
     - A ``non_unate`` pin is written as one ``positive_unate`` and one ``negative_unate``
       timing group, as the kit writes xnor2_1. An arc belongs to the ``positive_unate`` group
       where its output edge is its input edge. Each group's tables are the pointwise maximum
       over its own states, and the held-out, probe and density gates read each group against
       its own states. ``when`` groups for states of one sense are not built
       (``dolem:build:arcs:state-dependent``).
     - ``tests/test_senses.py``: a made-up xnor2_1 card gives A and B exactly one group of
       each sense, each table its own state's model within 1 fs; two ``positive_unate`` states
       give their larger in every order of the card's arcs; every pin of a21oi_2 keeps one
       group; a garbled or missing ``timing_sense``, and ``read_tables`` of a ``non_unate``
       pin without the sense, fail. ``signoff run`` of ``signoff/sky130hd.toml`` and
       ``signoff/sky130hd_extracted.toml`` on the libraries of a ``make`` at 3297553 (liberty,
       logic, arcs and reference checks) judges each group as an arc of its own (``S-Y~pos``
       and ``S-Y~neg``) against its own state's ngspice run and compares it with the kit's
       group of the same sense. Every item of mux2i_1 (plain tt and ff, extracted tt and
       ss_125C_1v60) and of xnor2_1 (extracted tt) passes. The OpenSTA run of a tied path
       against the calculator is not built (``dolem:build:sta``).
   * - R22 paths on the extracted variant
     - medium
     - Paths run on the plain netlists only (``make paths`` builds the plain variant of each
       library), and the path report says that the extracted variant is not timed.
     - ``tests/test_path_flow.py::test_report_names_the_untimed_extracted_variant_and_absent_cells``;
       the path reports "Paths of sky130_fd_sc_hd" and "Paths of sg13g2_stdcell", opening section.
   * - Case 1 paths timed in one side state, Liberty in the slowest
     - medium
     - The calculator takes each stage in the state its tied side inputs set, and where logic
       or another input port drives a side input, the slowest sensitising state at the stage's
       own input transition and load. The path deck sets the other input ports so that the
       side inputs take the states the calculator chose. The sizer is not built
       (``dolem:build:sizing``).
     - ``tests/test_path_calc.py::test_open_side_input_takes_the_slowest_state`` (a21oi_2 B1
       with A1 and A2 open, its three states in both orders of the card);
       ``tests/test_path_read.py`` (justify on both kits); ``tests/test_path_deck.py``
       (the free input at its justified level in the deck).
   * - Case 2 load range tied to input capacitance
     - medium
     - The load index tops at the largest of 300 fF, 60 times the input capacitance and 300 fF
       times the drive over inv_1's. ``max_capacitance`` follows the limit rule of R13.
     - ``tests/test_points.py`` (tops of 300, 300, 600 and 2400 fF). tt run: inv_8's
       last-interval held-out point within 0.06 of the bound.
   * - Case 3 ramp ending inside the output window
     - high
     - Transition knee power fitted on ramp-driven arcs; a check point holds the case.
     - Extracted o211ai_1 tt A2 rise_transition at (415.068 ps, 0.5 fF): 1.11 of the bound
       before, 0.16 after.
