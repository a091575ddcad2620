Second design review: cases that held for the plan
===================================================

Cases from the second review of the plan (a person's reading of the plan and the
specification; nothing was simulated by the reviewer). Each entry says what the
project did with the case and which run or test shows it.

1. Paths timed in one side-input state, Liberty in the slowest
---------------------------------------------------------------

A stage entered on a pin with several sensitising side states (a21oi_2 B1: A1 A2 =
00, 01, 10) has a different logical effort in each (g_rise 1.5 with A1 = A2 = 0,
2.0 with A1 = 1, A2 = 0; `tests/test_netlist.py` holds these hand values). A path
timed and sized in one state can meet its required time there and miss it in
another, while OpenSTA reads the slowest-state table, so the calculator and OpenSTA
would disagree with both working as planned.

Status: not built yet (paths, sizing and OpenSTA come in later issues). The rule
for that part, written into its pending row (`dolem:build:paths`): the calculator,
the sizer and the path deck take, per stage, the slowest side-input state that
sensitises it. The per-state models it needs exist now: every sensitising state
of every arc is its own model in the card (`build/models/.../a21oi_2.json`).

2. Load range tied to input capacitance
---------------------------------------

With the top load at the larger of 300 fF and 60 times the input capacitance, a
cell with a small input and a strong output stage (sg13g2 buf_8) would be tabled
far short of its drive, and no max_capacitance would warn a user who drives past it.

Status: fixed in `dolem/points.py` (`load_top_fF`): the top load is the largest of
300 fF, 60 times the largest input capacitance, and 300 fF times the cell's drive
over the reference inverter's (the widest conducting network per output edge over
inv_1's, from the netlist). The cell is characterised to that load, and the top
load is written as the output pin's `max_capacitance`. On this release's cells the
case shows on sky130_fd_sc_hd inv_8 (drive 8 times inv_1's): its index runs to
2400 fF (the shipped table stops at 1035 fF), `max_capacitance : 2.4` (pF) is
written (`tests/test_points.py` holds both), and its last held-out point lies in
the last interval of both axes, at 1409.6 ps and 2165.6 fF, where the model gives
1413.9 ps against ngspice's 1416.0 ps (A to Y fall; 0.03 of the bound) and
2670.3 ps against 2662.9 ps (rise; 0.06 of the bound) in the `make` run of the
tt_025C_1v80 report. The sg13g2 buf_8 is not built yet (it has an inner stage).
