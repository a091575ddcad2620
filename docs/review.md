# Design review: findings, and the test or run that covers each

The design review (DOLEM design review, findings R1 to R12) asked for a test or
run per finding. This table names it, gives its result, or names the part of the
plan still to build it (each such part stands in `signoff/pending`). Runs named
here are `make` at the commit of the tt_025C_1v80 report
(`reports/sky130_fd_sc_hd/plain/tt_025C_1v80.md`), unless said otherwise.

| id | finding | test or run | result | still to build |
|---|---|---|---|---|
| R1 | slew model has no load term | forms of r and s_r chosen on 2-D ngspice sweeps (16 x 16 index plus 15 x 15 midpoints, every arc, edge and state) of inv_1, nand3_1, a21oi_2 at tt, ss_100C and ff_n40C and inv_8 at tt: `make forms`, `reports/forms.md`; the slew form's term fades with load through x = s/(S1 (C + cx)). Held-out points of the tt run: report, 'Cells' | tt run: every arc within 0.51 of the bound at its five held-out points (worst a21oi_2 B1 rise with A1 = 1, A2 = 0). Study (`make forms`): 56 arc-edge-states, worst 1.23 of the bound, 2 above 1.0, both a21oi_2 B1 transitions at 0.5 to 1 fF at ss_100C and ff_n40C, corners not built yet (pending `dolem:forms:a21oi_2-B1-transition`) | the ss and ff corners (build order step 3) |
| R2 | ss_125C_1v60 built as 100 C | `tests/test_header.py` (header, deck and locked temperature equal; 100 C against 125 C planted in each of the three places fails); `dolem merge` runs the same check on every merged library against each cell's deck `.temp` | passes at tt_025C_1v80 | ss_125C_1v60 itself (pending `sky130hd:liberty:ss_125C_1v60/present`) |
| R3 | OpenSTA steps report no path | not built | - | `dolem:build:sta` |
| R4 | branching effort unguarded; sizer drops C_off | not built | - | `dolem:build:paths`, `dolem:build:sizing`, `dolem:build:fault:branching` |
| R5 | g absorbed by M_f | `tests/test_netlist.py`: g of a21oi_2 per arc, edge and state against the hand values (A1 2.0/2.0; B1 with A1 = 1, A2 = 0: rise 2.0, fall 1.0; B1 with A1 = A2 = 0: rise 1.5); the card's g and M_f drive every evaluated delay (`dolem/mle.py`, `delay`), and the gates and Liberty read the card as written (`flow.read_card`) | passes; the tt report lists the same g values from the run | the g-swap fault (`dolem:build:fault:g-swap`) |
| R6 | slowest side state flips (mux2i_1) | every sensitising state is its own model (`dolem/points.py`, `arcs`); tables are the pointwise maximum (`tests/test_flow.py`, two states that cross, both orders); held-out tables judged against the slowest state (`tests/test_gates.py`) | passes; a21oi_2 B1's three states each within 0.51 of the bound at tt | mux2i_1 at its two points (`dolem:build:cells:sky130_fd_sc_hd:brief`) |
| R7 | one alpha against the largest drive strengths | per-pin gate `alpha*W` against the ngspice charge, every pin, worst pin named (`dolem/gates.py`, `capacitance`; tests in `tests/test_gates.py`); alpha held to a hand least squares (`tests/test_handcalc.py`) | tt: alpha 1.243 fF/um, worst pin a21oi_2 A2 +0.135 fF against 0.5 fF | inv_16 and the other path families (`dolem:build:cells:sky130_fd_sc_hd:paths`) |
| R8 | a cell dropped at one corner | `make gates`: a cell that missed is not in the merged library nor in the configuration's `[library] cells`, and stands in `signoff/pending` by name | every cell passed at tt | paths and sizer (`dolem:build:paths`, `dolem:build:sizing`) |
| R9 | fit points not identifiable | `dolem/points.py` `check_design` (at least 11 points on 5 levels per axis; `tests/test_fit.py` plants a 3 x 3 grid spanning the table, which fails); the Jacobian rank check (`dolem/fit.py`, `tests/test_fit.py` on a 3-level set of a 4-unknown form). The forms in use keep full numerical rank on a 3 x 3 grid, so the level count is the check that refuses it | passes; design in use: 28 points on 9 levels per axis | - |
| R10 | interpolation eats the bound | index of 40 points per axis, chosen by the density check (bilinear interpolation of the model within 1 %, 0.4 ps floor, at every cell midpoint; 16 failed on all four cells, up to 4.7 times that bound, and 32 on inv_8); the held-out gate reads the written table, interpolated, at the midpoints; `tests/test_table.py` (off the grid in both axes, last interval, corners all differ) | tt: interpolation worst 1.01 % / 0.32 ps (inv_8 cell_fall); tables within 0.51 of the bound at held-out points | - |
| R11 | time step tied to the input ramp | tmax from the expected output transition, ramp corners as breakpoints, stop 8 expected transitions after the ramp (`dolem/measure.py`); every run checked settled within 1 % of its rail; half-step runs per pin and output edge at (slowest slew, smallest load), (fastest slew, largest load) and the five held-out points. The plan's 1/20 of the transition was too coarse: against runs at 1/200, nand3_1 and a21oi_2 at tt differed by up to 0.68 % (nand3_1 C rise, 10 ps, 13.3 fF), a point the first half-step placement (two table corners) did not reach; at 1/60 by at most 0.14 %, so the step is 1/60 and the half-step runs now include the held-out points | tt: no unsettled run; half-step worst 0.23 of the 0.5 % bound (nand3_1 A fall) | the RC-limit hand calculation (`dolem:build:measure:rc-limit`) |
| R12 | CI past its budget on 2 cores | not measured yet | - | `make bench` (`dolem:build:bench`) |
