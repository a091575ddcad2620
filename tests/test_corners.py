"""One corner planted past the held-out bound, two inside."""
import pytest

from dolem import gates, kits, mle
from dolem.cli import cell_problems
from dolem.measure import Result
from dolem.pending import cell_key

LIB = kits.library("sky130_fd_sc_hd")
CORNERS = ("ff_n40C_1v95", "tt_025C_1v80", "ss_100C_1v60")
HELD = [(15.0, 5.0), (30.0, 50.0), (80.0, 5.0), (150.0, 5.0), (150.0, 50.0)]
ARC = dict(key="A-Y-rise-none", pin="A", out_edge="rise", sense="negative_unate", g=1.0, M_f=1.0, C_in_fF=1.0,
           p=50.0, q=50.0, r=dict(a0=0.0, b=0.0, ln_k=0.0, m=0.5, ln_cp=0.0, d1=0.0), s_1=1.0, s_0=20.0,
           s_r=dict(ln_x0=0.0, m=0.0, m2=0.0, ln_cx=0.0, follow=0.0, n=3.0))
CARD = dict(cell="inv_1", tau_ps=1.0, arcs=[ARC])  # delay 100 + c ps: 5 % rules over 2 ps


def rows(share):
    """Held-out runs whose delay puts the model `share` of 5 % off: above ngspice for share > 0,
    below it for share < 0; transitions equal to the model."""
    out = []
    for s, c in HELD:
        model = float(mle.delay(ARC, 1.0, s, c))
        out.append(Result(arc=ARC["key"], pin="A", out="Y", out_edge="rise", in_edge="fall", state="", role="heldout",
                          slew_ps=s, load_fF=c, delay_ps=model / (1 + 0.05 * share),
                          transition_ps=float(mle.transition(ARC, 1.0, s, c)), v_end=1.8, tmax_ps=1.0,
                          tstop_ps=100.0))
    return out


def judge(share):
    arcs = gates.heldout(CARD, rows(share), 5.0, 2.0)
    result = dict(worst_heldout=max(arcs, key=lambda a: a["worst_ratio"]), heldout_tables=[], unsettled=[],
                  half_step=[], density=[], worst_fit=dict(arc="-", worst_ratio=0.0),
                  worst_probe=dict(arc="-", worst_ratio=0.0, worst_at=(0.0, 0.0)), probe_tables=[])
    result["passed"] = result["worst_heldout"]["worst_ratio"] <= 1
    result["miss"] = gates.miss_text(result, [])
    return result


@pytest.mark.parametrize("failing", range(3))
@pytest.mark.parametrize("past, inside", [(1.01, 0.99), (-1.01, -0.99), (1.01, -0.99), (-1.01, 0.99)])
def test_only_the_planted_corner_fails(failing, past, inside):
    results = {k: judge(past if i == failing else inside) for i, k in enumerate(CORNERS)}
    bad = CORNERS[failing]
    assert [k for k, r in results.items() if not r["passed"]] == [bad]
    assert results[bad]["miss"] == "held-out A-Y-rise-none 1.01 of the bound"
    for k, r in results.items():
        assert r["worst_heldout"]["worst_ratio"] == pytest.approx(1.01 if k == bad else 0.99, abs=1e-9)

    # the cell leaves that corner's library only, and its row names the corner and the error
    rows_ = {cell_key("sky130hd", LIB.cell("inv_1"), bad): f"left out: {results[bad]['miss']}"}
    for k, r in results.items():
        in_library = {LIB.cell("inv_1")} if r["passed"] else set()
        assert cell_problems(LIB, "sky130hd", k, ["inv_1"], {"inv_1": r}, in_library, rows_,
                             {LIB.cell("inv_1")}) == []
    other = CORNERS[(failing + 1) % 3]
    moved = {cell_key("sky130hd", LIB.cell("inv_1"), other): f"left out: {results[bad]['miss']}"}
    assert cell_problems(LIB, "sky130hd", bad, ["inv_1"], {"inv_1": results[bad]}, set(), moved,
                         {LIB.cell("inv_1")})
