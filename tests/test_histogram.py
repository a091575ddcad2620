"""Kit medians, held-out errors and the corner histograms."""
import hashlib
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dolem import histogram, mle
from dolem.card import read_card
from dolem.histogram import HistogramError, Sources, heldout_errors, kit_medians, medians_table, plot
from dolem.measure import read_csv

CASES = Path(__file__).parent / "cases" / "histogram"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def test_medians_by_hand():
    """|own - kit| / |kit| in %, read off reference_small.csv by hand.

    cell_rise 10, 5, 30 (odd count) gives 10. cell_fall 10, 4, 25, 20 (even count) gives
    (10 + 20) / 2 = 15, and its -3 against -4 is 25 %, relative to the kit's magnitude.
    rise_transition 108 against 100 is 8 % (relative to own it would be 7.41 %).
    fall_transition 80 against 100 and 100 against 80, the same two values in both orders,
    give 20 and 25, median 22.5. All ten sorted are 4 5 8 10 10 20 20 25 25 30, median 15."""
    medians = kit_medians(CASES / "reference_small.csv")
    assert medians == pytest.approx({"cell_rise": 10.0, "cell_fall": 15.0, "rise_transition": 8.0,
                                     "fall_transition": 22.5, "all": 15.0})


def test_one_entry_is_its_own_median(tmp_path):
    path = tmp_path / "one.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,cell_rise,0 0,90,120\n")
    assert kit_medians(path) == pytest.approx({"cell_rise": 25.0, "all": 25.0})


@pytest.mark.parametrize("case, message", [
    ("reference_absent.csv", "reference_absent.csv: no such file"),
    ("reference_empty.csv", "reference_empty.csv: line 1: empty file"),
    ("reference_header_only.csv", "reference_header_only.csv: no entries under the header"),
    ("reference_no_kit_column.csv", "reference_no_kit_column.csv: line 1: no column kit_ps"),
    ("reference_not_a_number.csv", "reference_not_a_number.csv: line 3: kit_ps '1O0' is not a finite number"),
    ("reference_nan.csv", "reference_nan.csv: line 2: own_ps 'nan' is not a finite number"),
    ("reference_kit_zero.csv", "reference_kit_zero.csv: line 4: kit_ps is 0"),
    ("reference_short_row.csv", "reference_short_row.csv: line 2: not the 7 fields of the header"),
    ("reference_unknown_table.csv", "reference_unknown_table.csv: line 2: table 'rise_constraint'"),
])
def test_garbled_reference_fails(case, message):
    with pytest.raises(HistogramError, match=message):
        kit_medians(CASES / case)


def test_heldout_error_by_hand():
    """card_hand.json switches off the ramp, bend and slew terms (a0 = b = d1 = 0, m = m2 = 0),
    so at 4 fF with tau 10 ps and C_in 2 fF the falling arc gives
    D = tau M_f (g h + p + q) = 10 (1 * 2 + 1) = 30 ps and T = tau (s_1 g h + s_0) = 10 (2 + 1) = 30 ps,
    and the rising arc (g 2, M_f 1.5, s_1 0.5, s_0 2) D = 15 (4 + 1) = 75 ps and T = 10 (2 + 2) = 40 ps.
    The measured values of measure_made_up.csv are made up for this test, not ngspice's."""
    card = read_card(CASES / "card_hand.json")
    fall, rise = card["arcs"]
    assert float(mle.delay(fall, 10.0, 50.0, 4.0)) == pytest.approx(30.0)
    assert float(mle.transition(rise, 10.0, 50.0, 4.0)) == pytest.approx(40.0)

    errors = heldout_errors(card, read_csv(CASES / "measure_made_up.csv"), "measure_made_up.csv")

    # check the fit row is left out and each held-out row lands in its table kind
    assert {k: v.size for k, v in errors.items()} == {"cell_rise": 1, "cell_fall": 2, "rise_transition": 1,
                                                      "fall_transition": 2}

    # check the signed error in % of |ngspice|, a negative delay included
    assert errors["cell_fall"] == pytest.approx([(30 - 25) / 25 * 100, (30 + 10) / 10 * 100])  # 20, 400
    assert errors["fall_transition"] == pytest.approx([(30 - 40) / 40 * 100, 0.0])  # -25, 0
    assert errors["cell_rise"] == pytest.approx([(75 - 60) / 60 * 100])  # 25
    assert errors["rise_transition"] == pytest.approx([(40 - 50) / 50 * 100])  # -20


def test_heldout_zero_or_foreign_fails():
    card = read_card(CASES / "card_hand.json")
    with pytest.raises(HistogramError, match="measure_zero_delay.csv: line 3: ngspice delay is 0 ps"):
        heldout_errors(card, read_csv(CASES / "measure_zero_delay.csv"), CASES / "measure_zero_delay.csv")
    one_arc = dict(card, arcs=card["arcs"][:1])
    with pytest.raises(HistogramError, match="line 4: arc A-Y-rise-none"):
        heldout_errors(one_arc, read_csv(CASES / "measure_made_up.csv"), "measure_made_up.csv")
    rows = [r for r in read_csv(CASES / "measure_made_up.csv") if r.arc == "A-Y-fall-none"]
    with pytest.raises(HistogramError, match="no held-out point of A-Y-rise-none"):
        heldout_errors(card, rows, "measure_made_up.csv")


def corner(tmp_path, **changes) -> Sources:
    """A corner of one cell in the library (inv_1, read from card_hand.json) and one left out."""
    src = Sources(
        library="sky130_fd_sc_hd", variant="plain", corner="tt_025C_1v80", temperature_C=25.0,
        kit_ships_corner=True, judged=True, prefix="sky130_fd_sc_hd__", reference=CASES / "reference_inv_1.csv",
        report=tmp_path / "report.json", merged=CASES / "merged_inv_1.lib",
        cell_libraries={"inv_1": CASES / "merged_inv_1.lib", "xnor2_1": tmp_path / "xnor2_1.lib"}, models=CASES,
        passed={"inv_1": True, "xnor2_1": False}, cards={"inv_1": CASES / "card_hand.json"},
        measurements={"inv_1": CASES / "measure_made_up.csv"})
    return replace(src, **changes)


def report(tmp_path, value=8.93, library=CASES / "merged_inv_1.lib") -> Path:
    """A signoff report of one figure that read `library` (a stand-in for signoff's report.json)."""
    path = tmp_path / "report.json"
    inputs = {"tests/cases/histogram/merged_inv_1.lib": hashlib.sha256(library.read_bytes()).hexdigest()}
    path.write_text(json.dumps({"figures": {"kit_median_error_tt_025C_1v80_plain_pct": value}, "inputs": inputs}))
    return path


def written_png(path: Path) -> bool:
    data = path.read_bytes()
    print(f"test_histogram: wrote {path} ({len(data)} bytes)")
    return len(data) > 1000 and data[:8] == PNG_MAGIC


def test_png_with_kit_table(tmp_path):
    report(tmp_path)
    out = tmp_path / "tt.png"
    drawn = plot(corner(tmp_path), out, 25.0, (5.0, 2.0), "0123abc")
    assert written_png(out)
    assert drawn == dict(cells=["inv_1"], left_out=["xnor2_1"], kit_entries=16, heldout_points=3)


def test_png_without_kit_table(tmp_path):
    out = tmp_path / "ss_125C.png"
    src = corner(tmp_path, corner="ss_125C_1v60", temperature_C=125.0, kit_ships_corner=False,
                 reference=tmp_path / "reference.ss_125C_1v60.csv")
    drawn = plot(src, out, 25.0, (5.0, 2.0), "0123abc")
    assert written_png(out)
    assert drawn["kit_entries"] is None and drawn["heldout_points"] == 3


def test_png_and_medians_of_a_corner_left_out_of_signoff(tmp_path):
    """A corner whose library the configuration does not hand to signoff draws no kit panel and
    its medians table names the pending row; no reference file is read."""
    src = corner(tmp_path, judged=False, reference=tmp_path / "absent.csv", merged=tmp_path / "none.lib")
    drawn = plot(src, tmp_path / "tt.png", 25.0, (5.0, 2.0), "0123abc")
    assert written_png(tmp_path / "tt.png") and drawn["kit_entries"] is None
    table, problems = medians_table(src, (25.0, "limits"))
    assert problems == [] and "left out of sign-off (signoff/pending row " \
        "sky130hd:liberty:tt_025C_1v80/present)" in table


def test_signoff_of_another_library_fails(tmp_path):
    report(tmp_path, library=CASES / "card_hand.json")
    with pytest.raises(HistogramError, match="signoff read another tests/cases/histogram/merged_inv_1.lib"):
        plot(corner(tmp_path), tmp_path / "tt.png", 25.0, (5.0, 2.0), "0123abc")
    (tmp_path / "report.json").write_text(json.dumps({"figures": {}, "inputs": {}}))
    with pytest.raises(HistogramError, match="signoff did not read tests/cases/histogram/merged_inv_1.lib"):
        plot(corner(tmp_path), tmp_path / "tt.png", 25.0, (5.0, 2.0), "0123abc")


def test_missing_reference_where_the_kit_ships_fails(tmp_path):
    src = corner(tmp_path, reference=tmp_path / "reference.tt_025C_1v80.csv")
    with pytest.raises(HistogramError, match="no such file, though the kit ships tt_025C_1v80; run signoff"):
        plot(src, tmp_path / "tt.png", 25.0, (5.0, 2.0), "0123abc")
    assert not (tmp_path / "tt.png").exists()


def test_library_and_summary_must_agree(tmp_path):
    report(tmp_path)
    with pytest.raises(HistogramError, match="holds inv_1, but none passed"):
        plot(corner(tmp_path, passed={"inv_1": False}), tmp_path / "x.png", 25.0, (5.0, 2.0), "0123abc")
    with pytest.raises(HistogramError, match="compares sky130_fd_sc_hd__inv_1, but the library holds"):
        histogram.kit_figures(corner(tmp_path, prefix="sky130_fd_sc_hs__"), ["inv_1"])


def test_medians_table(tmp_path):
    errors = np.abs(histogram.kit_errors(histogram.read_reference(CASES / "reference_inv_1.csv"))["cell_rise"])
    figure = histogram.kit_medians(CASES / "reference_inv_1.csv")["all"]
    report(tmp_path, figure + 0.0001)
    table, problems = medians_table(corner(tmp_path), (25.0, "signoff/sky130hd.limits.toml"))
    print(table)
    assert problems == []
    assert f"| cell_rise | 4 | {np.median(errors):.4f} | 25 | - |" in table
    assert f"| all | 16 | {figure:.4f} | 25 | {figure + 0.0001:.4f} |" in table

    # flag a figure from another run
    report(tmp_path, figure + 0.5)
    _, problems = medians_table(corner(tmp_path), (25.0, "signoff/sky130hd.limits.toml"))
    assert len(problems) == 1 and "from different runs" in problems[0]


def test_medians_without_kit_table(tmp_path):
    src = corner(tmp_path, corner="ss_125C_1v60", kit_ships_corner=False, reference=tmp_path / "absent.csv")
    table, problems = medians_table(src, (25.0, "signoff/sky130hd.limits.toml"))
    assert table.count("\n") == 1 and table.startswith("signoff has no kit table at ss_125C_1v60")
    assert problems == []


def test_signoff_figure(tmp_path):
    assert histogram.signoff_figure(report(tmp_path, 8.93), "tt_025C_1v80", "plain") == 8.93
    with pytest.raises(HistogramError, match="no figure kit_median_error_ff_n40C_1v95_plain_pct"):
        histogram.signoff_figure(tmp_path / "report.json", "ff_n40C_1v95", "plain")
    with pytest.raises(HistogramError, match="absent.json: no signoff report"):
        histogram.signoff_figure(tmp_path / "absent.json", "tt_025C_1v80", "plain")


def test_reference_bound(tmp_path):
    limits, spec = tmp_path / "limits.toml", tmp_path / "spec.toml"
    spec.write_text("[reference]\nplain_median_pct = 25.0\n")

    # read the locked limits first, the specification where they say nothing
    limits.write_text("[limits]\nreference_plain_pct = 25\n")
    assert histogram.reference_bound("plain", limits, spec) == (25.0, f"{limits} [limits] reference_plain_pct")
    limits.write_text("[limits]\narc_error_pct = 5\n")
    assert histogram.reference_bound("plain", limits, spec)[0] == 25.0

    # fail where the two differ or neither gives it
    limits.write_text("[limits]\nreference_plain_pct = 20\n")
    with pytest.raises(HistogramError, match="reference bounds differ"):
        histogram.reference_bound("plain", limits, spec)
    with pytest.raises(HistogramError, match="no reference bound for extracted"):
        histogram.reference_bound("extracted", limits, spec)


def test_usage():
    assert histogram.main(["plot"]) == 2


def test_kit_panel_counts_entries_past_the_range():
    """Entries beyond ±50 % are drawn in the end bins and counted in the note: -50 and 50 sit on
    the range and are not counted, -50.01, 50.5 and -60 are."""
    from matplotlib.figure import Figure

    ax = Figure().subplots()
    errors = {"cell_rise": np.array([-50.0, 50.0, 50.5, -60.0, 10.0]), "cell_fall": np.array([49.9, -50.01])}
    histogram._kit_panel(ax, errors, ("cell_rise", "cell_fall"), {"cell_rise": 50.0, "cell_fall": 25.0}, 10.0)
    note = ax.texts[0].get_text().splitlines()
    assert note == ["median |error| of cell_rise 50.00 %", "median |error| of cell_fall 25.00 %",
                    "bound on the median of all entries 10 %",
                    "entries beyond ±50 % (drawn in the end bins): 3"]


def test_left_out_corner_reads_the_cell_libraries(tmp_path):
    """A corner left out of sign-off has no merged library: the cells come from the per-cell files,
    and a merged file written there fails."""
    from dolem.histogram import library_cells

    src = corner(tmp_path, judged=False, merged=tmp_path / "merged.lib")
    assert library_cells(src) == ["inv_1"]
    src.merged.write_text((CASES / "merged_inv_1.lib").read_text())
    with pytest.raises(HistogramError, match="left out of sign-off, but its merged library was written"):
        library_cells(src)
