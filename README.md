# DOLEM: Delay Of Logical Effort Models

DOLEM fits Modified Logical Effort (MLE) models (g, p, q, r, theta = r + q + p, M_f,
C = alpha * W) to standard cells from its own ngspice runs, writes Liberty from the fitted
models, and holds every figure to fresh transistor-level runs, the kits' shipped tables and
OpenSTA. The method is that of "Logical Path Delay Distribution And Transistor Sizing"
(Kabbani, Al-Khalili, Al-Khalili). The user guide, "Characterising cells with DOLEM"
(under `doc/`), describes how DOLEM applies it.

This release characterises two libraries:

| library | cells | corners |
|---|---|---|
| sky130_fd_sc_hd | `inv_1` (the reference inverter), `nand3_1`, `a21oi_2`, `inv_8`, `o211ai_1`, `mux2i_1`, `xnor2_1` | tt_025C_1v80, ff_n40C_1v95 (-40 C), ss_100C_1v60, ss_125C_1v60 (125 C, which the kit ships no Liberty for) |
| sg13g2_stdcell | `inv_1` (the reference inverter), `a21oi_1`, `nor3_1`, `mux2_1`, `xnor2_1`, `buf_8` | typ_1p20V_25C, fast_1p32V_m40C (-40 C), slow_1p08V_125C (125 C) |

sky130_fd_sc_hd is built twice: on the kit's plain netlists, and on each cell's Magic
extraction of the kit layout (C only) that `signoff extract` writes under `build/`. A cell
that misses a gate at a corner is left out of that corner's library, and a corner whose
library misses the median against the kit's tables is left out of sign-off and gets no merged
library (its cards, per-cell Liberty and report are still built). Everything
else that is planned stands in `signoff/pending`, one row each with its reason.

## Two commands

    make          # characterise (ngspice), fit, gate, write and merge Liberty per corner, signoff, reports under build/
    make check    # unit tests, the build from a fresh sample and the committed measurements, gates, paths, report check; prints signoff/pending

Each builds every library and variant side by side, one `make LIB=... VARIANT=...` per
build. To work on one, name it: `make LIB=sg13g2_stdcell CORNERS=typ_1p20V_25C gates` or
`make LIB=sky130_fd_sc_hd VARIANT=extracted`.

Both make their own virtual environment (`.venv`, Python 3.11, the pinned packages of
`pyproject.toml`). `.ci/run` installs what they use and runs `make check`.

To time a path of your own, give the library, the corner, a Yosys-mapped gate-level Verilog module
of the kit's cells, the output load (fF) and the input transition (ps) once `make` has built that
corner:

    .venv/bin/dolem path sky130_fd_sc_hd tt_025C_1v80 paths/sky130_fd_sc_hd/chain.v --load 150 --slew 50

It prints every stage (cell, arc, side state, edges, g, C_on, C_off, b, h, M_f, theta, t_in, t_out,
delay, and whether the stage lies inside its card's characterised range) and the path figures (G,
B, M, H, F, f, N, the minimum delay and the delay), for both input edges unless `--edge` names one.

Other targets:

| target | what it does |
|---|---|
| `make reports` | copies the built corner reports and path reports to `reports/` (the committed copies) |
| `make histograms` | writes each corner's error histograms (against the kit's tables and at the held-out points) to `reports/` |
| `make freeze` | rewrites the committed measurement files under `measurements/`, with their stamps, from the build |
| `make samples` | copies the built per-cell Liberty files of tt_025C_1v80 (plain and extracted) and typ_1p20V_25C to `liberty/` (the committed samples) |
| `make forms` | reruns the form study (dense ngspice sweeps) and writes `reports/forms.md` |
| `make bench` | measures transients, ngspice CPU and model load of the sky130_fd_sc_hd cells, and `.ci/run` on 2 cores and on all, and writes `reports/bench.md` |
| `make paths` | times every path of `paths/<library>/` at every load, edge and corner with the calculator and with one ngspice process per corner, writes the path report and holds each path to the specification's 10 % (part of `make check`) |

Only `make reports`, `make histograms`, `make freeze`, `make samples`, `make forms` and `make bench` rewrite committed files. `make check`
holds the committed reports to the build (`make rebuilt`), and signoff holds the samples.

## Tools the project needs

- ngspice 45 (one thread per run), Yosys (reads the kits' Verilog), OpenSTA (`sta`)
- `signoff`, the machine's sign-off command: `signoff run signoff/sky130hd.toml`,
  `signoff run signoff/sky130hd_extracted.toml` and `signoff run signoff/sg13g2.toml`
  (and `signoff extract`, which writes the extracted netlists). Its last line is the verdict, and only `SIGNOFF PASS`
  is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- the kits under `$PDK_ROOT` (default `/opt/pdk`): sky130A and ihp-sg13g2. ngspice runs
  sg13g2 with the kit's own `.spiceinit` (its PSP OSDI models), with `PDK_ROOT` and
  `PDK=ihp-sg13g2` set for the run.

## Where things are

| folder | contents |
|---|---|
| `dolem/` | the package: kits, cell, header, netlist, logic, lef, decks, spice, measure, points, runs, mle, fit, card, gates, table, liberty, flow, report, histogram, study, sta, bench, pending, cli |
| `dolem/path/` | paths: the reader (Yosys JSON), the calculator, the path deck and the path flow |
| `paths/` | the path set of each library (`paths.toml` and the Verilog of each path) |
| `decks/` | ngspice deck templates (Jinja2): `arc.sp.j2` for cells, `path.sp.j2` for paths |
| `sta/` | OpenSTA Tcl: the slew and load limit check |
| `spec/` | acceptance.toml, the specification's bounds (locked) |
| `signoff/` | configurations, locked limits, the pending list |
| `liberty/` | committed Liberty samples (written by `make samples`) |
| `measurements/` | committed measured points of every cell and corner with their stamps (written by `make freeze`), which `make check` refits |
| `reports/` | committed reports (written by `make reports`, `make histograms`, `make forms` and `make bench`) |
| `doc/` | method.rst, the user guide; design_review.rst, the design review's findings and what became of each |
| `tests/` | pytest; `cases/` holds inputs the project writes (`cases/runs/` copies of its own runs, with the script that makes them), `fixtures/` files taken from elsewhere (a netlist written by `signoff extract`), `faults/` deliberate test bugs |

Build products go under `build/` (runs, model cards, per-cell and merged Liberty, reports).
