"""Path deck, its measures and one real run."""
import dataclasses
import math
import re
from pathlib import Path

import pytest

from dolem import spice
from dolem.cell import corner_kit
from dolem.measure import T0_PS, spiceinit
from dolem.path import deck
from dolem.path.calc import PathTiming, StageTiming
from dolem.path.deck import Job, Measured, StageMeasured, read_csv, run_corner, write_csv, write_deck
from dolem.path.read import HIGH, Instance, PathError, PathNetlist, Pin, Stage

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "paths" / "test_path_deck"
KIT = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")
NAN = math.nan  # calculator figures the deck does not read


def stage_timing(instance, cell, node, in_edge, out_edge, t_out_ps, side=None, pin="A"):
    return StageTiming(instance=instance, cell=cell, kind="cell", arc=f"{pin}-Y-{out_edge}", pin=pin,
                       side=side or {}, node=node, in_edge=in_edge, out_edge=out_edge, g=NAN, C_in_fF=NAN,
                       C_on_fF=NAN, C_off_fF=NAN, b=NAN, h=NAN, M_f=NAN, theta=NAN, t_in_ps=NAN,
                       t_out_ps=t_out_ps, delay_ps=NAN, slew_inside=True, load_inside=True)


def path_timing(name, stages, slew_ps, load_fF, delay_ps):
    return PathTiming(name=name, library="sky130_fd_sc_hd", corner="tt_025C_1v80", in_edge=stages[0].in_edge,
                      out_edge=stages[-1].out_edge, slew_ps=slew_ps, load_fF=load_fF, tau_ps=NAN,
                      stages=tuple(stages), G=NAN, B=NAN, M=NAN, H=NAN, F=NAN, f=NAN, N=len(stages),
                      theta_M=NAN, D_min=NAN, D=NAN, delay_ps=delay_ps, transition_ps=NAN)


def flip(edge):
    return "fall" if edge == "rise" else "rise"


# Two inv_1 in series (module inv2: A -> n1 -> Y)
INV2 = PathNetlist(
    source=Path("inv2.v"), library="sky130_fd_sc_hd", module="inv2", input="A", output="Y",
    stages=(Stage("u1", "inv_1", "A", "Y", "A", "n1", {}, ()), Stage("u2", "inv_1", "A", "Y", "n1", "Y", {}, ())),
    instances={"u1": Instance("u1", "inv_1", {"A": "A"}, {"Y": "n1"}),
               "u2": Instance("u2", "inv_1", {"A": "n1"}, {"Y": "Y"})},
    constants={}, free_inputs=())


def inv2_job(in_edge, load_fF=20.0, name="inv2"):
    """t_out of each stage sets only the time step and stop (an inv_1 load, then the port's)."""
    mid = flip(in_edge)
    stages = [stage_timing("u1", "inv_1", "n1", in_edge, mid, 30.0),
              stage_timing("u2", "inv_1", "Y", mid, in_edge, 150.0)]
    return Job(name, INV2, path_timing(name, stages, 50.0, load_fF, 120.0))


# A path with a side input on the rail, an off-path gate fed by a tie cell, and a side input that a
# free input sets through an inverter: A -u1-> n1 -u2(B=1'b1)-> n2 -u4(B=n4)-> Y; u3 loads n1;
# u5 drives n4 from the free input B; u6 (conb_1) ties u3's B high and leaves LO open.
SIDE = PathNetlist(
    source=Path("side.v"), library="sky130_fd_sc_hd", module="side", input="A", output="Y",
    stages=(Stage("u1", "inv_1", "A", "Y", "A", "n1", {}, (Pin("u3", "nand2_1", "A"),)),
            Stage("u2", "nand2_1", "A", "Y", "n1", "n2", {"B": 1}, ()),
            Stage("u4", "nand2_1", "A", "Y", "n2", "Y", {"B": None}, ())),
    instances={"u1": Instance("u1", "inv_1", {"A": "A"}, {"Y": "n1"}),
               "u2": Instance("u2", "nand2_1", {"A": "n1", "B": HIGH}, {"Y": "n2"}),
               "u3": Instance("u3", "nand2_1", {"A": "n1", "B": "t1"}, {"Y": "n3"}),
               "u4": Instance("u4", "nand2_1", {"A": "n2", "B": "n4"}, {"Y": "Y"}),
               "u5": Instance("u5", "inv_1", {"A": "B"}, {"Y": "n4"}),
               "u6": Instance("u6", "conb_1", {}, {"HI": "t1"})},
    constants={"t1": 1}, free_inputs=("B",))


def side_job(in_edge, name="side", u2_side=1):
    e1, e2 = flip(in_edge), in_edge
    stages = [stage_timing("u1", "inv_1", "n1", in_edge, e1, 30.0),
              stage_timing("u2", "nand2_1", "n2", e1, e2, 40.0, {"B": u2_side}),
              stage_timing("u4", "nand2_1", "Y", e2, flip(e2), 150.0, {"B": 1})]
    return Job(name, SIDE, path_timing(name, stages, 50.0, 20.0, 150.0))


class Justify:
    """A stand-in for read.justify: on SIDE, n4 = not B; other paths have no free input."""

    def __init__(self, answer=None):
        self.asked = []
        self.answer = answer

    def __call__(self, path, wanted):
        self.asked.append(dict(wanted))
        if self.answer is not None:
            return self.answer
        return {port: 1 - wanted["n4"] for port in path.free_inputs}


def element_lines(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "V", "C")]


def test_deck_text(tmp_path):
    justify = Justify()
    jobs = [side_job("rise"), side_job("fall"), side_job("rise", name="twin")]
    text = write_deck(KIT, jobs, tmp_path, justify).read_text()
    print(f"test_path_deck: wrote {len(text.splitlines())} lines for {len(jobs)} jobs")
    assert text.startswith("* DOLEM path deck: 2 paths at tt_025C_1v80 (sky130_fd_sc_hd, plain), 3 transients\n")
    assert f'.include "{KIT.lib.spice()}"' in text and '.lib "' in text and ".temp 25" in text

    # supply, bodies and side inputs on the rails
    assert "Vsupply VPWR 0 1.8\nVground VGND 0 0\n" in text
    assert "Xside_u1 side_A VGND VGND VPWR VPWR side_n1 sky130_fd_sc_hd__inv_1" in text.splitlines()
    assert "Xside_u2 side_n1 VPWR VGND VGND VPWR VPWR side_n2 sky130_fd_sc_hd__nand2_1" in text.splitlines()

    # off-path gate and tie cell present, the tie cell's open side on its own net
    assert "Xside_u3 side_n1 side_t1 VGND VGND VPWR VPWR side_n3 sky130_fd_sc_hd__nand2_1" in text.splitlines()
    assert "Xside_u6 VGND VGND VPWR VPWR side_t1 side_u6_LO sky130_fd_sc_hd__conb_1" in text.splitlines()

    # the free input at its justified level: u4's side B = 1 wants n4 = 1, so B = 0
    assert justify.asked == [{"n4": 1}] * 3
    assert "Vside_B side_B 0 dc 0" in text.splitlines()
    assert "alter @Vside_B[dc] = 0" in text and "Cside_load side_Y 0 1f" in text

    # no signal net shared between the two paths
    nets = {}
    for words in element_lines(text):
        if words[0] in ("Vsupply", "Vground"):
            continue
        owner = words[0][1:].split("_")[0]
        ends = words[1:-1] if words[0][0] == "X" else words[1:3]
        nets.setdefault(owner, set()).update(n for n in ends if n not in ("VPWR", "VGND", "0"))
    assert set(nets) == {"side", "twin"} and len(nets["side"]) == 9
    assert not nets["side"] & nets["twin"]
    assert all(n.startswith("side_") for n in nets["side"]) and all(n.startswith("twin_") for n in nets["twin"])

    # one begin and one end per job, in job order
    begins = re.findall(r'^echo "DOLEM begin (\S+)"$', text, re.M)
    assert begins == [job.id for job in jobs] == ["side_rise_50_20", "side_fall_50_20", "twin_rise_50_20"]
    assert re.findall(r'^echo "DOLEM end (\S+)"$', text, re.M) == begins

    # the active path's ramp from T0 (20-80 % of 50 ps: 83.33 ps from 0 to 100 %), the other at 0
    first = text[text.index("DOLEM begin side_rise_50_20"):text.index("DOLEM end side_rise_50_20")]
    assert f"alter @Vside_A[pwl] = [ 0 0 {T0_PS:g}p 0 93.3333333p 1.8 ]" in first
    assert "alter @Vtwin_A[pwl] = [ 0 0 1 0 ]" in first
    second = text[text.index("DOLEM begin side_fall_50_20"):text.index("DOLEM end side_fall_50_20")]
    assert "alter @Vside_A[pwl] = [ 0 1.8 10p 1.8 93.3333333p 0 ]" in second

    # time step a 20th of the fastest stage (30 ps), stop past ramp, 1.5 delays and 4 slowest transitions
    assert "tran 1.5p 918.333333p 0 1.5p" in first
    assert "save v(side_A) v(side_Y) v(side_n1) v(side_n2)" in first
    assert "meas tran tin when v(side_A)=0.9 rise=1" in first
    assert "meas tran ts1 when v(side_n2)=0.9 rise=1" in first
    assert "meas tran los2 when v(side_Y)=0.36 fall=1" in first
    assert "meas tran vend find v(side_Y) at=916.833333p" in first


BUF = PathNetlist(
    source=Path("buf.v"), library="sky130_fd_sc_hd", module="buf", input="A", output="X",
    stages=(Stage("u1", "buf_1", "A", "X", "A", "X", {}, ()),),
    instances={"u1": Instance("u1", "buf_1", {"A": "A"}, {"X": "X"})}, constants={}, free_inputs=())


def test_inner_stage_is_read_inside_its_instance(tmp_path):
    stages = [dataclasses.replace(stage_timing("u1", "buf_1", "a_27_47#", "rise", "fall", 30.0), kind="inner"),
              dataclasses.replace(stage_timing("u1", "buf_1", "X", "fall", "rise", 150.0), kind="output")]
    job = Job("buf", BUF, path_timing("buf", stages, 50.0, 20.0, 120.0))
    text = write_deck(KIT, [job], tmp_path, Justify()).read_text()
    assert "Xbuf_u1 buf_A VGND VGND VPWR VPWR buf_X sky130_fd_sc_hd__buf_1" in text.splitlines()
    assert "meas tran ts0 when v(xbuf_u1.a_27_47#)=0.9 fall=1" in text
    assert "meas tran ts1 when v(buf_X)=0.9 rise=1" in text


def retimed(job, index, **change):
    """The job with one stage's timing changed."""
    stages = list(job.timing.stages)
    stages[index] = dataclasses.replace(stages[index], **change)
    return Job(job.name, job.path, dataclasses.replace(job.timing, stages=tuple(stages)))


@pytest.mark.parametrize("change, says", [
    (lambda: [side_job("rise", u2_side=0)], "u2 side B timed at 0, but net 1'b1 is tied to 1"),
    (lambda: [side_job("rise"), side_job("rise")], "side_rise_50_20: two jobs"),
    (lambda: [side_job("rise"), Job("side", INV2, inv2_job("fall", name="side").timing)], "given two netlists"),
    (lambda: [inv2_job("rise", name="in-v2")], "path name 'in-v2'"),
    (lambda: [retimed(inv2_job("rise"), 1, in_edge="rise")], "u2 is timed rise to rise after a fall edge"),
    (lambda: [retimed(inv2_job("rise"), 1, node="n1")], "the last stage drives n1 rise, the path ends at Y rise"),
    (lambda: [retimed(inv2_job("rise"), 0, t_out_ps=0.0)], "u1 t_out 0.0 ps"),
])
def test_bad_jobs_fail(tmp_path, change, says):
    with pytest.raises(PathError, match=re.escape(says)):
        write_deck(KIT, change(), tmp_path, Justify())


@pytest.mark.parametrize("answer, says", [
    ({}, "free input B has no level 0 or 1 from justify (None)"),
    ({"B": 0, "C": 1}, "justify set C, which are not free inputs of side"),
])
def test_justify_must_set_every_free_input(tmp_path, answer, says):
    with pytest.raises(PathError, match=re.escape(says)):
        write_deck(KIT, [side_job("rise")], tmp_path, Justify(answer))


def test_nets_that_fold_to_one_deck_name_fail(tmp_path):
    instances = dict(INV2.instances, u2=Instance("u2", "inv_1", {"A": "n1"}, {"Y": "N1"}))
    folded = dataclasses.replace(INV2, instances=instances, output="N1")
    stages = [stage_timing("u1", "inv_1", "n1", "rise", "fall", 30.0), stage_timing("u2", "inv_1", "N1", "fall", "rise", 150.0)]
    job = Job("inv2", folded, path_timing("inv2", stages, 50.0, 20.0, 120.0))
    with pytest.raises(PathError, match="inv2 net 'N1' and inv2 net 'n1' share the deck name inv2_N1"):
        write_deck(KIT, [job], tmp_path, Justify())


def test_extracted_variant_fails(tmp_path):
    with pytest.raises(PathError, match="sky130hd_extracted: paths are run on the kit's plain netlists only"):
        write_deck(dataclasses.replace(KIT, variant="extracted"), [inv2_job("rise")], tmp_path, Justify())


def test_timing_of_another_corner_fails(tmp_path):
    job = inv2_job("rise")
    other = Job("inv2", INV2, dataclasses.replace(job.timing, corner="ff_n40C_1v95"))
    with pytest.raises(PathError, match="timing of sky130_fd_sc_hd ff_n40C_1v95; the deck is sky130_fd_sc_hd tt_025C_1v80"):
        write_deck(KIT, [other], tmp_path, Justify())


PS = 1e-12


def output_of(jobs, values):
    """ngspice's output as the deck prints it, with `values` {job id: {measure: value}}."""
    lines = ["", "Note: Compatibility modes selected: hs a", "", "Circuit: * DOLEM path deck", ""]
    for job in jobs:
        lines += [f"DOLEM begin {job.id}", "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000", "",
                  "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 1234"]
        lines += [f"{k:<20}=  {v:e}" for k, v in values[job.id].items()]
        lines += [f"DOLEM end {job.id}"]
    return "\n".join(lines + ["Note: Simulation executed from .control section", "DOLEM done", ""])


def inv2_values(vs0=0.0, vend=1.8):
    """A rising input: n1 falls, Y rises."""
    return dict(tin=35 * PS, tout=120 * PS, tlo=90 * PS, thi=150 * PS, vend=vend,
                ts0=50 * PS, los0=60 * PS, his0=45 * PS, vs0=vs0,
                ts1=120 * PS, los1=90 * PS, his1=150 * PS, vs1=vend)


def run_with(monkeypatch, tmp_path, text, jobs):
    monkeypatch.setattr(deck.spice, "run", lambda deck, init, progress=None, env=None: text)
    return run_corner(KIT, jobs, tmp_path, justify=Justify())


def test_measures_by_hand(monkeypatch, tmp_path):
    job = inv2_job("rise")
    (got,) = run_with(monkeypatch, tmp_path, output_of([job], {job.id: inv2_values()}), [job])
    # 120 - 35 ps; 20-80 % of Y from 90 to 150 ps; n1 falls 80-20 % from 45 to 60 ps
    assert got.delay_ps == pytest.approx(85.0) and got.transition_ps == pytest.approx(60.0)
    assert [s.delay_ps for s in got.stages] == pytest.approx([15.0, 70.0])
    assert [s.transition_ps for s in got.stages] == pytest.approx([15.0, 60.0])
    assert (got.name, got.in_edge, got.slew_ps, got.load_fF) == ("inv2", "rise", 50.0, 20.0)


def test_garbled_or_incomplete_output_fails(monkeypatch, tmp_path):
    job = inv2_job("rise")
    good = output_of([job], {job.id: inv2_values()})
    cases = [
        (good.replace("No. of Data Rows : 1234", "Warning: singular matrix"), "unparsed ngspice output"),
        (good.replace("his1                =  1.500000e-10\n", ""), f"point {job.id}: measure his1 failed"),
        (good.replace(f"DOLEM end {job.id}\n", ""), f"point {job.id} has no end"),
        (good[:good.index(f"DOLEM begin {job.id}")] + "DOLEM done\n", f"point {job.id} was not run"),
        (good.replace("DOLEM done\n", ""), "the .control block did not finish"),
    ]
    for text, says in cases:
        with pytest.raises(spice.SpiceError, match=re.escape(says)):
            run_with(monkeypatch, tmp_path, text, [job])


@pytest.mark.parametrize("vs0, vend, settled", [
    (0.0179, 1.8, True), (0.0181, 1.8, False),  # n1 falls; 1 % of 1.8 V is 18 mV
    (0.0, 1.7821, True), (0.0, 1.7819, False),  # Y rises
])
def test_node_settled(monkeypatch, tmp_path, vs0, vend, settled):
    job = inv2_job("rise")
    text = output_of([job], {job.id: inv2_values(vs0, vend)})
    if settled:
        run_with(monkeypatch, tmp_path, text, [job])
        return
    node = "n1" if vs0 else "Y"
    with pytest.raises(PathError, match=f"inv2_rise_50_20: node {node} not settled"):
        run_with(monkeypatch, tmp_path, text, [job])


def test_slew_points_out_of_order_fail(monkeypatch, tmp_path):
    job = inv2_job("rise")
    values = inv2_values() | dict(los0=45 * PS, his0=60 * PS)
    with pytest.raises(PathError, match="node n1 crosses its slew thresholds out of order"):
        run_with(monkeypatch, tmp_path, output_of([job], {job.id: values}), [job])


ROW = Measured("inv2", "fall", 50.0, 20.0, 101.25, 140.5, (StageMeasured(20.125, 25.0), StageMeasured(81.125, 140.5)))


def test_csv_round_trip(tmp_path):
    write_csv(tmp_path / "paths.csv", [ROW, ROW])
    assert read_csv(tmp_path / "paths.csv") == [ROW, ROW]


@pytest.mark.parametrize("text, says", [
    (None, "no path measurements"),
    ("", "no path measurements"),
    ("name,in_edge,slew_ps,load_fF,delay_ps,transition_ps,stage_delay_ps,stage_transition_ps\n", "no path measurements"),
    ("name,in_edge,slew_ps,load_fF,delay_ps,transition_ps,stage_delay_ps\ninv2,fall,50,20,1,2,3\n", "columns"),
    ("name,in_edge,slew_ps,load_fF,delay_ps,transition_ps,stage_delay_ps,stage_transition_ps\n"
     "inv2,fall,50,20,1,x,3 4,5 6\n", "line 2: could not convert"),
    ("name,in_edge,slew_ps,load_fF,delay_ps,transition_ps,stage_delay_ps,stage_transition_ps\n"
     "inv2,fall,50,20,1,2,3 4,5\n", "unequal or no length"),
    ("name,in_edge,slew_ps,load_fF,delay_ps,transition_ps,stage_delay_ps,stage_transition_ps\n"
     "inv2,fall,50,20,nan,2,3 4,5 6\n", "not finite"),
    ("name,in_edge,slew_ps,load_fF,delay_ps,transition_ps,stage_delay_ps,stage_transition_ps\n"
     "inv2,up,50,20,1,2,3 4,5 6\n", "edge 'up'"),
])
def test_bad_csv_fails(tmp_path, text, says):
    path = tmp_path / "paths.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PathError, match=re.escape(says)):
        read_csv(path)


# Written out by hand: ground is node 0, bodies on the rails, 0.1 ps step, 2 ns stop
HAND = """* two sky130_fd_sc_hd__inv_1 in series into 20 fF
{models}
.include "{netlist}"
.temp 25
.option seed=1
.option noinit
Vdd vdd 0 1.8
Va a 0 pwl(0 0 1 0)
X1 a 0 0 vdd vdd mid sky130_fd_sc_hd__inv_1
X2 mid 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cy y 0 20f
.control
set num_threads=1
echo "DOLEM begin rise"
alter @Va[pwl] = [ 0 0 10p 0 93.3333333p 1.8 ]
tran 0.1p 2000p 0 0.1p
meas tran tin when v(a)=0.9 rise=1
meas tran tout when v(y)=0.9 rise=1
meas tran lomid when v(mid)=0.36 fall=1
meas tran himid when v(mid)=1.44 fall=1
meas tran loy when v(y)=0.36 rise=1
meas tran hiy when v(y)=1.44 rise=1
echo "DOLEM end rise"
destroy all
echo "DOLEM begin fall"
alter @Va[pwl] = [ 0 1.8 10p 1.8 93.3333333p 0 ]
tran 0.1p 2000p 0 0.1p
meas tran tin when v(a)=0.9 fall=1
meas tran tout when v(y)=0.9 fall=1
meas tran lomid when v(mid)=0.36 rise=1
meas tran himid when v(mid)=1.44 rise=1
meas tran loy when v(y)=0.36 fall=1
meas tran hiy when v(y)=1.44 fall=1
echo "DOLEM end fall"
destroy all
echo "DOLEM done"
.endc
.end
"""


def test_two_inverters_against_a_deck_by_hand():
    """sky130_fd_sc_hd inv_1 into inv_1 into 20 fF at tt_025C_1v80, 50 ps, both edges: the stage
    delays sum to the path delay within 0.01 ps, and the path delay and each stage's transition
    are within 0.5 % of a deck written out by hand at a finer step."""
    jobs = [inv2_job("rise"), inv2_job("fall")]
    rows = run_corner(KIT, jobs, RUNS / "template", progress=lambda pid: print(f"test_path_deck: ran {pid}"),
                      justify=Justify())
    hand_deck = RUNS / "hand" / "hand.sp"
    hand_deck.parent.mkdir(parents=True, exist_ok=True)
    hand_deck.write_text(HAND.format(models="\n".join(KIT.lib.model_lines(KIT.corner)), netlist=KIT.lib.spice()))
    names = ("tin", "tout", "lomid", "himid", "loy", "hiy")
    out = spice.run(hand_deck, spiceinit(KIT), env=KIT.lib.env(),
                    progress=lambda pid: print(f"test_path_deck: ran {pid} by hand"))
    hand = spice.parse(out, hand_deck, {"rise": names, "fall": names})
    for row in rows:
        m = hand[row.in_edge]
        delay = (m["tout"] - m["tin"]) / PS
        transitions = [abs(m["himid"] - m["lomid"]) / PS, abs(m["hiy"] - m["loy"]) / PS]
        print(f"test_path_deck: {row.in_edge} input, delay {row.delay_ps:.3f} ps (by hand {delay:.3f}), stages "
              f"{', '.join(f'{s.delay_ps:.3f}' for s in row.stages)} ps, transitions "
              f"{', '.join(f'{s.transition_ps:.3f}' for s in row.stages)} ps "
              f"(by hand {', '.join(f'{t:.3f}' for t in transitions)})")
        assert sum(s.delay_ps for s in row.stages) == pytest.approx(row.delay_ps, abs=0.01)
        assert row.delay_ps == pytest.approx(delay, rel=0.005)
        assert [s.transition_ps for s in row.stages] == pytest.approx(transitions, rel=0.005)
        assert row.transition_ps == row.stages[-1].transition_ps
