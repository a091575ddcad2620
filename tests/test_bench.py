"""Simulation cost benchmark: counts, CPU and projection."""
import json
import resource
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from dolem import bench, measure
from dolem.bench import BenchError, Counts, count_run, cpu_seconds, model_load_deck

CASES = Path(__file__).parent / "cases"

RC_DECK = """* RC step
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 20n
meas tran t50 when v(out)=0.5 rise=1
echo "DOLEM done"
.endc
.end
"""


def run_copy(tmp_path):
    folder = tmp_path / "inv_1"
    shutil.copytree(CASES / "bench_run", folder)
    return folder


def test_release_count():
    # 33 x 4 x 2 + 19 x 3
    assert bench.release_targets() == 264 + 57 == 321


def test_projection_by_hand():
    deck, load, states = [20.0, 60.0], [8.0, 8.0], [2, 6]

    # mean 40 s per cell-corner, 321 of them: 12840 s, 107.0 min on 2 cores
    cpu = bench.by_cell_corner(deck, 321)
    assert cpu == pytest.approx(12840.0)
    assert bench.wall_min(cpu, 2) == pytest.approx(107.0)

    # (80 - 16) / 8 = 8 s per arc-edge-state; 321 x 8 + 1640 x 8 = 15688 s, 130.73 min on 2 cores
    cpu = bench.by_arc_edge_state(deck, load, states, 321, 1640)
    assert cpu == pytest.approx(15688.0)
    assert bench.wall_min(cpu, 2) == pytest.approx(130.733, abs=1e-3)


def test_projection_needs_transient_time():
    with pytest.raises(BenchError, match="model loads"):
        bench.transient_s_per_state([8.0], [8.0], [2])


def test_counts_of_a_run_folder():
    assert count_run(CASES / "bench_run", "inv_1") == Counts(
        cell="inv_1", arc_edge_states=2, fit=(3, 3), heldout=(2, 2), halfstep=4, caps=2, transients=18,
        probe=(1, 1))
    assert count_run(CASES / "bench_run", "inv_1").per_state == 9.0


def test_uneven_fit_points(tmp_path):
    folder = run_copy(tmp_path)
    lines = (folder / "measure.csv").read_text().splitlines(keepends=True)
    (folder / "measure.csv").write_text("".join(lines[:1] + lines[2:]))
    (folder / "plan.json").write_text(json.dumps({"cell": "inv_1", "transients": 17}))
    assert count_run(folder, "inv_1").fit == (2, 3)


def test_an_arc_without_probes_fails(tmp_path):
    folder = run_copy(tmp_path)
    text = (folder / "measure.csv").read_text()
    (folder / "measure.csv").write_text("".join(line for line in text.splitlines(keepends=True)
                                                if not line.startswith("A-Y-rise-none,A,Y,rise,fall,,probe")))
    (folder / "plan.json").write_text(json.dumps({"cell": "inv_1", "transients": 17}))
    with pytest.raises(BenchError, match="arc A-Y-rise-none has no probe points"):
        count_run(folder, "inv_1")


def test_missing_inputs(tmp_path):
    with pytest.raises(BenchError, match="no run folder"):
        count_run(tmp_path / "nothing", "inv_1")
    folder = run_copy(tmp_path)
    (folder / "caps.csv").unlink()
    with pytest.raises(BenchError, match="caps.csv: no measurements"):
        count_run(folder, "inv_1")
    (folder / "plan.json").unlink()
    with pytest.raises(BenchError, match="plan.json: no plan"):
        count_run(folder, "inv_1")


def test_garbled_inputs(tmp_path):
    folder = run_copy(tmp_path)
    with pytest.raises(BenchError, match="not the plan of nand3_1"):
        count_run(folder, "nand3_1")

    # a cut row
    text = (folder / "measure.csv").read_text()
    (folder / "measure.csv").write_text(text.replace(",4.49,4.6e-09,0.153,100.03", ",4.49"))
    with pytest.raises(BenchError, match="measure.csv: line 2"):
        count_run(folder, "inv_1")

    # a plan that is not JSON, and one whose count the files miss
    (folder / "measure.csv").write_text(text)
    (folder / "plan.json").write_text('{"cell": "inv_1", "transients": ')
    with pytest.raises(BenchError, match="not a plan"):
        count_run(folder, "inv_1")
    (folder / "plan.json").write_text(json.dumps({"cell": "inv_1", "transients": 19}))
    with pytest.raises(BenchError, match="plan.json has 19 transients, measure.csv and caps.csv hold 18"):
        count_run(folder, "inv_1")
    (folder / "plan.json").write_text(json.dumps({"cell": "inv_1", "transients": "18"}))
    with pytest.raises(BenchError, match="not a positive count"):
        count_run(folder, "inv_1")


def test_stray_role(tmp_path):
    folder = run_copy(tmp_path)
    text = (folder / "measure.csv").read_text()
    (folder / "measure.csv").write_text(text.replace(",heldout,415.068,49.379,420.6", ",sweep,415.068,49.379,420.6"))
    with pytest.raises(BenchError, match="role sweep does not belong"):
        count_run(folder, "inv_1")


def test_cpu_of_a_small_deck(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    cpu, text = cpu_seconds(tmp_path / "rc.sp")
    assert cpu > 0
    assert "t50" in text and (tmp_path / "rc.out").read_text() == text


def test_deck_ngspice_rejects(tmp_path):
    (tmp_path / "bad.sp").write_text(RC_DECK.replace("R1 in out 1k", "Q9 in out"))
    with pytest.raises(BenchError, match="ngspice exited 1"):
        cpu_seconds(tmp_path / "bad.sp")


def test_deck_without_done(tmp_path):
    (tmp_path / "quiet.sp").write_text(RC_DECK.replace('echo "DOLEM done"\n', ""))
    with pytest.raises(BenchError, match="no 'DOLEM done' line"):
        cpu_seconds(tmp_path / "quiet.sp")


def test_model_load_deck(tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* models\n")
    deck = RC_DECK.replace("* RC step\n", f'* RC step\n.include "{model}"\n.temp 25\n.option noinit\n')
    text = model_load_deck(deck, tmp_path / "rc.sp")
    assert text.splitlines() == [
        "* RC step", f'.include "{model}"', ".temp 25", ".option noinit", "V1 in 0 pwl(0 0 1n 1)",
        "R1 in out 1k", "C1 out 0 1p", ".control", "set num_threads=1", "op", 'echo "DOLEM done"', "quit",
        ".endc", ".end"]

    # it runs
    (tmp_path / "load.sp").write_text(text)
    assert cpu_seconds(tmp_path / "load.sp")[0] > 0


@pytest.mark.parametrize("change, says", [
    (lambda d: d.replace(".control\n", ""), "no .control line"),
    (lambda d: d.replace(".temp 25\n", ""), "no .temp line"),
    (lambda d: d.replace('.include "MODEL"\n', ""), "no .lib or .include line"),
    (lambda d: d.replace('"MODEL"', '"models.spice"'), "does not name an absolute path"),
])
def test_model_load_deck_fails(tmp_path, change, says):
    model = tmp_path / "models.spice"
    model.write_text("* models\n")
    deck = RC_DECK.replace("* RC step\n", '* RC step\n.include "MODEL"\n.temp 25\n')
    with pytest.raises(BenchError, match=says):
        model_load_deck(change(deck).replace("MODEL", str(model)), tmp_path / "rc.sp")


def test_report_says_whether_it_fits():
    counts = [replace(count_run(CASES / "bench_run", "inv_1"), corner="tt_025C_1v80")]
    builds = {"sky130_fd_sc_hd.plain": 1, "sg13g2_stdcell.plain": 3}
    ci = [bench.CiRun("2 cores", "0123abc", builds, "-c 0,1", "-j2", 2, 20.0, 0, Path("two.log")),
          bench.CiRun("all cores", "0123abc", builds, "none", "unset", 8, 9.0, 2, Path("all.log"))]

    # 321 x 8 s + 1640 x (20 - 8) / 2 s = 12408 s: 103.4 min on 2 cores
    text = bench.render("run", "sky130_fd_sc_hd", "plain", ["tt_025C_1v80"], counts,
                        [bench.Cpu("inv_1", 20.0, 8.0, "tt_025C_1v80")], "ngspice-45", "0123abc", ci)
    assert "at commit 0123abc" in text
    assert "| all cores | none | unset | 8 | 9.0 | 2 | FAILED |" in text
    assert ("take 103.4 min on 2 cores. That fits within 110 minutes on 2 cores and does not fit within the "
            "CI limit of 60 minutes.") in text
    # the sample-mode run: 20 min for the Makefile's 4 cell-corners, scaled to 321: 1605 min
    assert "sky130_fd_sc_hd.plain (1 cell-corners), sg13g2_stdcell.plain (3 cell-corners)" in text
    assert "run for 4 cell-corner targets. Scaled whole to the release's 321 targets it takes 1605.0 min" in text


def test_report_needs_every_corner_measured():
    counts = [replace(count_run(CASES / "bench_run", "inv_1"), corner="tt_025C_1v80")]
    with pytest.raises(BenchError, match="no CPU measured at ff_n40C_1v95"):
        bench.render("counts", "sky130_fd_sc_hd", "plain", ["tt_025C_1v80", "ff_n40C_1v95"], counts,
                     [bench.Cpu("inv_1", 20.0, 8.0, "tt_025C_1v80")], "ngspice-45", "0123abc")


def test_sample_mode_by_hand():
    # 10.0 min for 28 cell-corners, scaled to 321: 114.6 min
    assert bench.sample_mode_min(10.0, 28, 321) == pytest.approx(114.643, abs=1e-3)
    with pytest.raises(BenchError, match="no cell-corner target"):
        bench.sample_mode_min(10.0, 0, 321)


def test_builds_of_the_makefile(tmp_path):
    """Cell-corner targets per build from BUILDS, CELLS_<library> and CORNERS_<library>; the project's
    own Makefile gives 28, 28 and 18; a Makefile without one of the lines fails."""
    got = bench.makefile_builds(Path(__file__).resolve().parents[1] / "Makefile")
    assert got == {"sky130_fd_sc_hd.plain": 28, "sky130_fd_sc_hd.extracted": 28, "sg13g2_stdcell.plain": 18}
    made = tmp_path / "Makefile"
    made.write_text("BUILDS := a.plain\nCELLS_a := x y\n")
    with pytest.raises(BenchError, match="no CORNERS_a line"):
        bench.makefile_builds(made)


def children_cpu() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def test_cpu_of_a_cell_deck_against_the_kernels_count(tmp_path, monkeypatch):
    """measure_cpu on a real two-transient deck of sg13g2 inv_1: each figure equals the CPU that
    the kernel adds to this process's reaped children over that ngspice run, to 10 us (each count
    truncates user and system time to 1 us, so the two can differ by a few us)."""
    from dolem.cell import cell_kit, corner_kit

    monkeypatch.setattr(bench.flow, "BUILD", tmp_path / "build")
    monkeypatch.setattr(bench, "ROOT", tmp_path)

    # write the run folder as the flow does
    kit = corner_kit("sg13g2_stdcell", "plain", "typ_1p20V_25C")
    cell = cell_kit(kit, "inv_1")
    folder = bench.run_folder("sg13g2_stdcell", "plain", "typ_1p20V_25C", "inv_1")
    measure.write_deck(cell, [measure.point(cell, arc, 20.0, 5.0, "fit") for arc in cell.arcs], folder)
    measure.write_deck(cell, [measure.point(cell, arc, 25.0, 6.0, "probe") for arc in cell.arcs], folder, "probe")
    (folder / ".spiceinit").write_text(measure.spiceinit(kit))
    counts = Counts(cell="inv_1", arc_edge_states=2, fit=(1, 1), heldout=(0, 0), halfstep=0, caps=0, transients=4,
                    probe=(1, 1))

    # count each ngspice run's CPU apart from the bench
    runs = []
    measured = bench.cpu_seconds

    def counted(deck, kit_env=None):
        before = children_cpu()
        got = measured(deck, kit_env)
        runs.append((Path(deck).name, children_cpu() - before))
        return got

    monkeypatch.setattr(bench, "cpu_seconds", counted)
    cpu = bench.measure_cpu("sg13g2_stdcell", "plain", "typ_1p20V_25C", counts)
    assert [name for name, _ in runs] == ["cell.sp", "probe.sp", "load.sp"]
    assert cpu.deck_s == pytest.approx(runs[0][1] + runs[1][1], abs=2e-5)
    assert cpu.load_s == pytest.approx(runs[2][1], abs=1e-5)
    assert 0 < cpu.load_s < cpu.deck_s
    bench_copy = bench.bench_folder("sg13g2_stdcell", "plain", "typ_1p20V_25C", "inv_1")
    assert (bench_copy / "cell.sp").read_text() == (folder / "cell.sp").read_text()

    # a count the deck does not end fails
    with pytest.raises(BenchError, match="ngspice ended 4 points in its 2 decks, the run folder holds 5"):
        bench.measure_cpu("sg13g2_stdcell", "plain", "typ_1p20V_25C", replace(counts, transients=5))


def test_copy_deck_needs_every_file(tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* models\n")
    source = tmp_path / "run"
    source.mkdir()
    (source / "cell.sp").write_text(f'* deck\n.include "{model}"\n.end\n')
    with pytest.raises(BenchError, match="run/probe.sp: missing"):
        bench.copy_deck(source, tmp_path / "bench")
    (source / "probe.sp").write_text(f'* probes\n.include "{model}"\n.end\n')
    with pytest.raises(BenchError, match="run/.spiceinit: missing"):
        bench.copy_deck(source, tmp_path / "bench")
    (source / ".spiceinit").write_text("set ngbehavior=hsa\n")

    # a stale bench folder is replaced
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "stale.out").write_text("old")
    assert bench.copy_deck(source, tmp_path / "bench") == [tmp_path / "bench" / "cell.sp",
                                                          tmp_path / "bench" / "probe.sp"]
    assert sorted(p.name for p in (tmp_path / "bench").iterdir()) == [".spiceinit", "cell.sp", "probe.sp"]


def test_path_decks_need_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.flow, "BUILD", tmp_path)
    folder = tmp_path / "paths" / "sg13g2_stdcell" / "plain" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "paths.sp").write_text("* deck\n")
    with pytest.raises(bench.BenchError, match=r"\.spiceinit: missing; make paths writes it"):
        bench.measure_path_decks(["sg13g2_stdcell"])
    (folder / "paths.sp").unlink()
    with pytest.raises(bench.BenchError, match=r"paths\.sp: missing"):
        bench.measure_path_decks(["sg13g2_stdcell"])


def test_path_decks_by_hand():
    rows = [bench.PathCpu("sky130_fd_sc_hd", "tt_025C_1v80", 24, 70.0, 10.0),
            bench.PathCpu("sg13g2_stdcell", "typ_1p20V_25C", 18, 50.0, 14.0)]
    text = "\n".join(bench.render_paths(rows))
    print(text)
    assert "| sky130_fd_sc_hd | tt_025C_1v80 | 24 | 70.00 | 10.00 | 2.50 |" in text
    assert "| sg13g2_stdcell | typ_1p20V_25C | 18 | 50.00 | 14.00 | 2.00 |" in text
    assert "| all | | 42 | 120.00 | 24.00 | |" in text
    # 120 s over 2 cores is one minute
    assert "the path decks add 1.0 min of ngspice" in text
