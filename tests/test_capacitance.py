"""Pin capacitance per side state against the committed ngspice runs."""
import os
from dataclasses import asdict
from pathlib import Path

import pytest

from dolem import card as cards
from dolem import flow, gates, kits, measure
from dolem.cell import cell_kit, corner_kit

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
MEASUREMENTS = Path(__file__).resolve().parents[1] / "measurements"
CORNERS = [("sky130_fd_sc_hd", corner) for corner in ("tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v60", "ss_125C_1v60")]
CORNERS += [("sg13g2_stdcell", corner) for corner in ("typ_1p20V_25C", "fast_1p32V_m40C", "slow_1p08V_125C")]
# xnor2_1 B's isolated width per state of A, um, read by hand (tests/test_netlist.py names the devices)
B_ISOLATED = {"sky130_fd_sc_hd": {"A=0": 0.65, "A=1": 1.0}, "sg13g2_stdcell": {"A=0": 0.64, "A=1": 1.12}}
B_WIDTH = {"sky130_fd_sc_hd": 3.3, "sg13g2_stdcell": 3.34}


def corner_caps(library: str, corner: str):
    """The corner kit and {(cell, pin, state): (W, W_iso, C)} from the committed caps.csv of every
    cell of the corner (measurements/<library>/plain/<corner>/)."""
    kit = corner_kit(library, "plain", corner)
    caps = {}
    for folder in sorted((MEASUREMENTS / library / "plain" / corner).iterdir()):
        cell = cell_kit(kit, folder.name)
        where = folder / "caps.csv"
        found = flow.pin_capacitances(measure.read_csv(where, measure.CapResult), flow.state_widths(cell),
                                      kit.corner.vdd, where)
        caps.update({(folder.name, pin, state): value for (pin, state), value in found.items()})
    return kit, caps


@pytest.mark.parametrize("library, corner", CORNERS)
def test_xnor2_1_per_state_against_ngspice(library, corner):
    """xnor2_1's modelled capacitance in each state, with the alpha and alpha_iso fitted from the
    corner's committed runs, is within the bound of its ngspice figure. B's model is worked by hand
    from the hand-read isolated widths; alpha * W alone misses the bound in B's A = 1 state."""
    kit, caps = corner_caps(library, corner)
    bound = kits.acceptance()["input_capacitance"][kit.lib.capacitance_key]
    alpha = gates.alpha(caps)
    alpha_iso = gates.alpha_iso(caps, alpha)
    assert alpha_iso is not None and 0 < alpha_iso < alpha
    gate = gates.capacitance(caps, alpha, alpha_iso, bound)
    entries = {(p["pin"], p["state"]): p for p in gate["pins"] if p["cell"] == "xnor2_1"}
    assert sorted(entries) == [("A", "B=0"), ("A", "B=1"), ("B", "A=0"), ("B", "A=1")]
    for (pin, state), p in entries.items():
        print(f"{library} {corner} xnor2_1 {pin} ({state}): ngspice {p['C_ngspice_fF']:.3f} fF, model "
              f"{p['C_model_fF']:.3f} fF, error {p['error_fF']:+.3f} fF (bound {bound} fF)")
        assert abs(p["error_fF"]) <= bound and p["pass"]
    width = B_WIDTH[library]
    for state, w_iso in B_ISOLATED[library].items():
        p = entries[("B", state)]
        assert (p["W_um"], p["W_iso_um"]) == (pytest.approx(width), pytest.approx(w_iso))
        assert p["C_model_fF"] == pytest.approx(alpha * (width - w_iso) + alpha_iso * w_iso, rel=1e-12)
    assert abs(alpha * width - entries[("B", "A=1")]["C_ngspice_fF"]) > bound


def xnor2_1_card(library: str, corner: str):
    """xnor2_1's model card at the corner, fitted from its committed runs (stage runs included)."""
    kit, caps = corner_caps(library, corner)
    cell = cell_kit(kit, "xnor2_1")
    rows = measure.read_csv(MEASUREMENTS / library / "plain" / corner / "xnor2_1" / "measure.csv")
    fitted = flow.fit_cell_arcs(rows, "xnor2_1", 5.0, 2.0)
    alpha = gates.alpha(caps)
    alpha_iso = gates.alpha_iso(caps, alpha)
    plan = dict(index=asdict(cell.index), load_top_fF=cell.load_top_fF, deck="cell.sp", deck_temp=25.0)
    card = cards.model_card(cell, fitted, 10.0, alpha, 0.5, caps, plan, alpha_iso)
    return kit, card, caps, alpha, alpha_iso


def test_card_and_liberty_carry_the_states():
    """Each arc's C_in is its own state's model; the card lists each pin's measured and modelled
    figure per state; the Liberty capacitance of a pin is its largest state (sky130 tt)."""
    kit, card, caps, alpha, alpha_iso = xnor2_1_card("sky130_fd_sc_hd", "tt_025C_1v80")
    assert card["alpha_iso_fF_per_um"] == alpha_iso
    model = {"B=0": alpha * 3.3, "B=1": alpha * 3.3, "A=0": alpha * 2.65 + alpha_iso * 0.65,
             "A=1": alpha * 2.3 + alpha_iso * 1.0}
    for a in card["arcs"]:
        assert a["C_in_fF"] == pytest.approx(model[a["state"]], rel=1e-12), a["key"]
    listed = {(pin, entry["state"]): entry for pin, states in card["pin_capacitance_fF"].items() for entry in states}
    assert sorted(listed) == [("A", "B=0"), ("A", "B=1"), ("B", "A=0"), ("B", "A=1")]
    for (pin, state), entry in listed.items():
        assert entry["ngspice"] == caps[("xnor2_1", pin, state)][2]
        assert entry["model"] == pytest.approx(model[state], rel=1e-12)
    view = flow.cell_view(kit, card, flow.corner_tables(card))
    written = {pin.name: pin for pin in view.pins if pin.direction == "input"}
    cap_unit = kit.header.cap_scale_fF()
    assert model["A=0"] > model["A=1"]  # B's largest state is A = 0
    for name, largest in (("A", model["B=0"]), ("B", model["A=0"])):
        for field in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert getattr(written[name], field) == pytest.approx(largest / cap_unit, rel=1e-12)


def test_card_refuses_a_state_with_no_capacitance():
    kit, caps = corner_caps("sky130_fd_sc_hd", "tt_025C_1v80")
    cell = cell_kit(kit, "xnor2_1")
    short = {k: v for k, v in caps.items() if k != ("xnor2_1", "B", "A=1")}
    # the arc that lacks its capacitance first, so that the card stops before it needs a fit
    fitted = [dict(key=arc.key, pin=arc.pin, out=arc.out, out_edge=arc.out_edge, in_edge=arc.in_edge,
                   state=measure.state_text(arc.state)) for arc in cell.arcs if arc.pin == "B"][::-1]
    plan = dict(index=asdict(cell.index), load_top_fF=cell.load_top_fF, deck="cell.sp", deck_temp=25.0)
    with pytest.raises(cards.CardError, match="no capacitance of B with A=1"):
        cards.model_card(cell, fitted, 10.0, 1.2, 0.5, short, plan, 0.4)
    with pytest.raises(gates.GateError, match="no alpha_iso fitted"):
        cards.model_card(cell, fitted, 10.0, 1.2, 0.5, caps, plan, None)
