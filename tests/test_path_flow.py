"""Path gate, worst picks and the path report."""
import copy

import pytest

from dolem.path import flow

BOUND = 10.0


def stage(instance, delay, kind="cell"):
    return dict(instance=instance, cell="inv_1", kind=kind, delay_ps=delay, slew_inside=True, load_inside=True)


def job(edge, load, calc_delay, spice_delay, stages=None):
    stages = stages or [(calc_delay / 2, spice_delay / 2), (calc_delay / 2, spice_delay / 2)]
    calculated = dict(delay_ps=calc_delay, transition_ps=30.0,
                      stages=[stage(f"u{i}", c) for i, (c, _) in enumerate(stages)])
    measured = dict(delay_ps=spice_delay, transition_ps=31.0,
                    stages=[dict(delay_ps=m, transition_ps=30.0) for _, m in stages])
    out = dict(in_edge=edge, load_fF=load, calc=calculated, ngspice=measured)
    out.update(flow.compare_job(calculated, measured))
    return out


def corner(paths, corner_name="tt_025C_1v80"):
    return dict(library="sky130_fd_sc_hd", corner=corner_name, slew_ps=50.0, bound_pct=BOUND,
                loads_fF=[20.0, 150.0, 300.0], paths=paths)


def timed(name, errors):
    """A path timed at the three loads; errors {(edge, load): %} against an ngspice delay of 100 ps."""
    jobs = [job(edge, load, 100.0 * (1 + errors.get((edge, load), 0.0) / 100), 100.0)
            for load in (20.0, 150.0, 300.0) for edge in ("rise", "fall")]
    return dict(name=name, kind="chain", verilog=f"paths/{name}.v", cells=["inv_1", "inv_1"], absent={}, jobs=jobs)


@pytest.mark.parametrize("error, fails", [(10.01, True), (9.99, False), (-10.01, True), (-9.99, False)])
def test_path_bound_on_each_side(error, fails):
    problems = flow.gate([corner([timed("chain", {("fall", 150.0): error})])], {})
    print(f"path error {error:+.2f} %: {problems}")
    assert bool(problems) == fails
    if fails:
        assert "chain at 150 fF" in problems[0] and f"{abs(error):.2f} %" in problems[0]


def test_worst_edge_either_order():
    for first, second in ((("rise", 3.0), ("fall", -7.0)), (("fall", -7.0), ("rise", 3.0))):
        record = timed("chain", {})
        jobs = [job(first[0], 20.0, 100 + first[1], 100.0), job(second[0], 20.0, 100 + second[1], 100.0)]
        record["jobs"] = jobs + [j for j in record["jobs"] if j["load_fF"] != 20.0]
        load, error, worse = flow.path_errors(record)[0]
        assert (load, worse["in_edge"]) == (20.0, "fall") and error == pytest.approx(7.0)


def test_worst_path_and_load_in_the_summary():
    """The report's summary takes each path's worst load, whichever order the loads come in."""
    for order in (1, -1):
        record = timed("chain", {("rise", 20.0): 2.0, ("rise", 300.0): -4.0})
        record["jobs"] = record["jobs"][::order]
        text = flow.render([corner([record])], "sky130_fd_sc_hd")
        assert "| chain | tt_025C_1v80 | 4.00 | 300 | pass |" in text


def test_worst_path_either_order():
    first = corner([timed("chain", {("rise", 20.0): 3.0}), timed("branch", {("fall", 150.0): -6.0})])
    second = corner([timed("branch", {("fall", 150.0): -6.0}), timed("chain", {("rise", 20.0): 3.0})], "ff_n40C_1v95")
    for corners in ([first, second], [second, first]):
        name, corner_name, load, error = flow.worst_path(corners)
        assert (name, load) == ("branch", 150.0) and error == pytest.approx(6.0)
        assert corner_name == corners[0]["corner"]
    assert flow.worst_path([corner([copy.deepcopy(ABSENT)], "ss_100C_1v60")]) is None


def test_worst_stage_either_order():
    for stages, worst in (([(40.0, 45.0), (60.0, 58.0)], 0), ([(60.0, 58.0), (40.0, 45.0)], 1)):
        j = job("rise", 20.0, 100.0, 103.0, stages)
        assert j["worst_stage"] == worst and j["worst_stage_error_ps"] == pytest.approx(-5.0)


def test_worst_index_picks_the_greatest_and_the_first_of_equals():
    assert flow.worst_index([1.0, 3.0, 2.0]) == 1
    assert flow.worst_index([3.0, 1.0, 2.0]) == 0
    assert flow.worst_index([2.0, 3.0, 3.0]) == 1
    with pytest.raises(flow.FlowError):
        flow.worst_index([])


def test_compare_refuses_mismatched_or_empty_runs():
    calculated = dict(delay_ps=100.0, stages=[dict(delay_ps=100.0)])
    with pytest.raises(flow.FlowError, match="stages"):
        flow.compare_job(calculated, dict(delay_ps=100.0, stages=[]))
    with pytest.raises(flow.FlowError, match="not positive"):
        flow.compare_job(calculated, dict(delay_ps=0.0, stages=[dict(delay_ps=0.0)]))


def test_a_path_missing_an_edge_or_load_fails():
    record = timed("chain", {})
    record["jobs"] = [j for j in record["jobs"] if not (j["load_fF"] == 150.0 and j["in_edge"] == "rise")]
    with pytest.raises(flow.FlowError, match="not both"):
        flow.gate([corner([record])], {})
    record = timed("chain", {})
    record["jobs"] = [j for j in record["jobs"] if j["load_fF"] != 300.0]
    assert any("not the specification's" in p for p in flow.gate([corner([record])], {}))


ABSENT = dict(name="chain", kind="chain", verilog="paths/chain.v", cells=["inv_1", "inv_8"],
              absent={"inv_8": "probe 1.08 of the bound"}, jobs=[])
KEY = "dolem:absent:sky130_fd_sc_hd:chain/ss_100C_1v60"


def test_untimed_path_needs_its_row():
    result = corner([copy.deepcopy(ABSENT)], "ss_100C_1v60")
    assert any(f"no row {KEY}" in p for p in flow.gate([result], {}))
    reason = "not timed: inv_8 absent at ss_100C_1v60: probe 1.08 of the bound"
    assert flow.gate([result], {KEY: reason}) == []
    assert flow.gate([result], {KEY: "not timed: inv_8 absent"})
    # a timed path's row must go
    timed_result = corner([timed("chain", {})], "ss_100C_1v60")
    assert any("remove the row" in p for p in flow.gate([timed_result], {KEY: reason}))


def test_report_names_the_untimed_extracted_variant_and_absent_cells():
    """The path report says that the extracted variant is not timed, and names each absent cell."""
    text = flow.render([corner([timed("branch", {})]), corner([copy.deepcopy(ABSENT)], "ss_100C_1v60")],
                       "sky130_fd_sc_hd")
    assert "The extracted variant is not timed." in text
    assert "| chain | ss_100C_1v60 | inv_8 | probe 1.08 of the bound |" in text


def test_read_set(tmp_path):
    (tmp_path / "paths.toml").write_text('slew_ps = 50.0\n[[path]]\nname = "a"\nkind = "chain"\nverilog = "a.v"\n')
    got = flow.read_set("sky130_fd_sc_hd", tmp_path)
    assert got["slew_ps"] == 50.0 and got["paths"][0]["verilog"] == tmp_path / "a.v"
    (tmp_path / "paths.toml").write_text('slew_ps = 50.0\n[[path]]\nname = "a"\nverilog = "a.v"\n')
    with pytest.raises(flow.FlowError, match="kind"):
        flow.read_set("sky130_fd_sc_hd", tmp_path)
    (tmp_path / "paths.toml").write_text("slew_ps = [")
    with pytest.raises(flow.FlowError):
        flow.read_set("sky130_fd_sc_hd", tmp_path)
    with pytest.raises(flow.FlowError, match="no path set"):
        flow.read_set("sky130_fd_sc_hd", tmp_path / "none")


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(flow.PathError, match="no path results; make paths writes them"):
        flow.read_corner(tmp_path / "results.json")
    (tmp_path / "results.json").write_text("{")
    with pytest.raises(flow.PathError, match="garbled"):
        flow.read_corner(tmp_path / "results.json")
