"""Libraries, variants and corners."""
from pathlib import Path

import pytest

from dolem import kits
from dolem.kits import KitError


def test_unknown_library_fails():
    with pytest.raises(KitError, match="nokit: not a library of this project"):
        kits.library("nokit")


def test_variants():
    sky = kits.library("sky130_fd_sc_hd")
    assert kits.config_name(sky, "plain") == "sky130hd"
    assert kits.config_name(sky, "extracted") == "sky130hd_extracted"
    with pytest.raises(KitError, match="nokit: not a variant"):
        kits.config_name(sky, "nokit")


def test_unknown_corner_and_process_fail():
    sky = kits.library("sky130_fd_sc_hd")
    with pytest.raises(KitError, match="nokit_025C_1v80: not a locked corner"):
        kits.corner(sky, "nokit_025C_1v80")
    with pytest.raises(KitError, match="no on-resistance figure"):
        kits.library("sg13g2_stdcell").resistance("fs")
    with pytest.raises(KitError, match="no model section for process fs"):
        sky.model_lines(kits.Corner("x", "fs", 1.8, 25.0))


def test_kit_files():
    sg = kits.library("sg13g2_stdcell")
    assert sg.shipped_liberty("slow_1p08V_125C").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert kits.library("sky130_fd_sc_hd").shipped_liberty("ss_125C_1v60").name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    # the kit's own .spiceinit, as it is
    assert sg.spiceinit_lines() == (sg.root() / "libs.tech/ngspice/.spiceinit").read_text().splitlines()
    assert sg.env() == {"PDK_ROOT": str(sg.root().parent), "PDK": "ihp-sg13g2"}
    with pytest.raises(KitError, match="no such kit file"):
        sg.shipped_liberty("nokit_1p20V_25C")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no such kit folder"):
        kits.library("sky130_fd_sc_hd").spice()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kits.library("sky130_fd_sc_hd").spice()


def test_garbled_limits_fail(tmp_path):
    sky = kits.library("sky130_fd_sc_hd")
    (tmp_path / "bad.toml").write_text("[[corner]\nname = 1\n")
    with pytest.raises(KitError, match="bad.toml"):
        kits.corners(sky, path=tmp_path / "bad.toml")
    (tmp_path / "none.toml").write_text("kind = \"models\"\n")
    with pytest.raises(KitError, match="no \\[\\[corner\\]\\]"):
        kits.corners(sky, path=tmp_path / "none.toml")
    (tmp_path / "short.toml").write_text("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\n")
    with pytest.raises(KitError, match="corner tt lacks 'temp'"):
        kits.corners(sky, path=tmp_path / "short.toml")


def fake_sg13g2(tmp_path, monkeypatch, spiceinit=None, drop_section=None):
    """A kit root under tmp_path with the kit's cornerMOSlv.lib (less one section) and a .spiceinit."""
    sg = kits.library("sg13g2_stdcell")
    real = sg.root()
    models = tmp_path / sg.pdk / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    text = (real / sg.model_file).read_text()
    if drop_section:
        text = text.replace(f".LIB {drop_section}", ".LIB nokit_section").replace(
            f".lib {drop_section}", ".lib nokit_section")
    (models / "cornerMOSlv.lib").write_text(text)
    if spiceinit is not None:
        (models.parent / ".spiceinit").write_text(spiceinit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return sg


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    sg = fake_sg13g2(tmp_path, monkeypatch)
    with pytest.raises(KitError, match=r"ihp-sg13g2/libs.tech/ngspice/.spiceinit: the kit's .spiceinit is missing"):
        sg.spiceinit_lines()


def test_spiceinit_osdi_paths(tmp_path, monkeypatch):
    """Each OSDI file the kit's .spiceinit loads must exist with $PDK_ROOT and $PDK set; an unset
    variable fails."""
    sg = fake_sg13g2(tmp_path, monkeypatch, "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    with pytest.raises(KitError, match=rf"{tmp_path}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi: no such kit file"):
        sg.spiceinit_lines()
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi").mkdir()
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi").write_bytes(b"")
    assert sg.spiceinit_lines() == ["osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'"]
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").write_text("osdi '$NOKIT_ROOT/psp103.osdi'\n")
    with pytest.raises(KitError, match=r"\$NOKIT_ROOT is not set"):
        sg.spiceinit_lines()


def test_model_section_must_exist(tmp_path, monkeypatch):
    sg = kits.library("sg13g2_stdcell")
    slow = kits.corner(sg, "slow_1p08V_125C")
    assert sg.model_lines(slow) == [f'.lib "{sg.root() / sg.model_file}" mos_ss']
    fake = fake_sg13g2(tmp_path, monkeypatch, drop_section="mos_ss")
    with pytest.raises(KitError, match="cornerMOSlv.lib: no section mos_ss for process ss"):
        fake.model_lines(slow)
    assert fake.model_lines(kits.corner(sg, "typ_1p20V_25C"))[0].endswith(" mos_tt")


def test_netlist_of_each_variant(tmp_path, monkeypatch):
    """The plain variant reads the kit's netlist, the extracted one the cell's own extraction under
    build/extracted; a missing extraction fails with the cell's name, and a variant the lock does
    not know, or one without locked limits for the library, fails."""
    from dolem.cell import cell_kit, corner_kit
    from dolem.netlist import NetlistError

    sky = kits.library("sky130_fd_sc_hd")
    assert kits.netlist_path(sky, "plain", "sky130_fd_sc_hd__inv_1") == sky.spice()
    monkeypatch.setattr(kits, "EXTRACTED", tmp_path)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_1: no extracted netlist"):
        kits.netlist_path(sky, "extracted", "sky130_fd_sc_hd__inv_1")
    with pytest.raises(KitError, match="nokit: not a variant"):
        kits.netlist_path(sky, "nokit", "sky130_fd_sc_hd__inv_1")
    with pytest.raises(KitError, match="sg13g2_stdcell has no locked limits for the extracted variant"):
        kits.netlist_path(kits.library("sg13g2_stdcell"), "extracted", "sg13g2_inv_1")

    # the extraction read and used, then garbled
    folder = tmp_path / "sky130_fd_sc_hd"
    folder.mkdir()
    fixture = Path(__file__).parent / "fixtures" / "extracted_sky130_fd_sc_hd__inv_1.spice"
    (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(fixture.read_text())
    kit = corner_kit("sky130_fd_sc_hd", "extracted", "tt_025C_1v80")
    inv = cell_kit(kit, "inv_1")
    assert inv.netlist == folder / "sky130_fd_sc_hd__inv_1.spice" and len(inv.sub.capacitors) == 15
    (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(fixture.read_text().replace("w=0.65", "w=wide"))
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__inv_1"):
        corner_kit("sky130_fd_sc_hd", "extracted", "tt_025C_1v80")


def test_acceptance_missing_or_garbled_fails(tmp_path):
    assert kits.acceptance()["arcs"]["heldout_error_pct"] > 0
    with pytest.raises(KitError, match="nokit.toml: specification missing"):
        kits.acceptance(tmp_path / "nokit.toml")
    (tmp_path / "garbled.toml").write_text("[arcs]\nheldout_error_pct = \n")
    with pytest.raises(KitError, match="garbled.toml: Invalid value"):
        kits.acceptance(tmp_path / "garbled.toml")


# pg pins of a cell from its netlist

SKY_BODIES = {"p": {"VPB"}, "n": {"VNB"}}


def test_cell_pg_pins_with_and_without_wells():
    sky, sg = kits.library("sky130_fd_sc_hd"), kits.library("sg13g2_stdcell")
    assert sky.cell_pg_pins(("A", "VGND", "VNB", "VPB", "VPWR", "Y"), SKY_BODIES) == (
        ("VPWR", "VPWR", "primary_power", "VPB"), ("VGND", "VGND", "primary_ground", "VNB"),
        ("VPB", "VPB", "nwell", None), ("VNB", "VNB", "pwell", None))
    assert sg.cell_pg_pins(("Y", "A", "VDD", "VSS"), {"p": {"VDD"}, "n": {"VSS"}}) == (
        ("VDD", "VDD", "primary_power", None), ("VSS", "VSS", "primary_ground", None))
    # bodies on the rails of a kit that has well pins: the wells are pg pins with no bias relation
    assert sky.cell_pg_pins(("A", "VGND", "VNB", "VPB", "VPWR", "Y"), {"p": {"VPWR"}, "n": {"VGND"}})[:2] == (
        ("VPWR", "VPWR", "primary_power", None), ("VGND", "VGND", "primary_ground", None))


@pytest.mark.parametrize("ports, bodies, says", [
    (("A", "VGND", "VNB", "VPB", "Y"), SKY_BODIES, "lack the primary_power pin VPWR"),
    (("A", "VNB", "VPB", "VPWR", "Y"), SKY_BODIES, "lack the primary_ground pin VGND"),
    (("A", "VGND", "VNB", "VPB", "VPWR", "VPWR", "Y"), SKY_BODIES, "name a pin twice"),
    (("A", "VGND", "VNB", "VPWR", "Y"), SKY_BODIES, "p device bodies on VPB, which is neither VPWR nor a nwell pin"),
    (("A", "VGND", "VNB", "VPB", "VPWR", "Y"), {"p": {"VNB"}, "n": {"VNB"}}, "p device bodies on VNB"),
    (("A", "VGND", "VNB", "VPB", "VPWR", "Y"), {"p": {"VPB"}, "n": {"VNB", "VGND"}}, "n device bodies on 2 nets"),
    (("A", "VGND", "VNB", "VPB", "VPWR", "Y"), {"p": {"Y"}, "n": {"VNB"}}, "p device bodies on Y"),
])
def test_cell_pg_pins_garbled_fail(ports, bodies, says):
    with pytest.raises(KitError, match=says):
        kits.library("sky130_fd_sc_hd").cell_pg_pins(ports, bodies)


@pytest.mark.parametrize("library, cell", [("sky130_fd_sc_hd", "inv_1"), ("sky130_fd_sc_hd", "a21oi_2"),
                                           ("sky130_fd_sc_hd", "mux2i_1"), ("sg13g2_stdcell", "inv_1"),
                                           ("sg13g2_stdcell", "mux2_1")])
def test_cell_pg_pins_as_the_kit_writes_them(library, cell):
    """The pg pins read from the kit's netlist carry the pg_type and related_bias_pin of the kit's
    own Liberty cell (sg13g2's cells have no pg_pin group, so there it is the rails alone)."""
    from liberty.parser import parse_liberty

    from dolem.header import _cell_text
    from dolem.liberty import text
    from dolem.netlist import read_subckt

    lib = kits.library(library)
    name = lib.cell(cell)
    sub = read_subckt(lib.spice(), name)
    bodies = {kind: {d.b for d in sub.devices if d.kind == kind} for kind in ("n", "p")}
    ours = {pin: (pg_type, bias) for pin, _, pg_type, bias in lib.cell_pg_pins(sub.ports, bodies)}
    path = lib.shipped_liberty(next(iter(kits.corners(lib))))
    group = parse_liberty(f"library (kit) {{\n{_cell_text(path.read_text(), path, name)}\n}}\n").get_groups("cell")[0]
    kit = {text(g.args[0]): (text(g["pg_type"]), text(g["related_bias_pin"]) if g.get_attributes("related_bias_pin")
                             else None) for g in group.get_groups("pg_pin")}
    print(f"{name}: ours {ours}, the kit's {kit or 'none'}")
    if library == "sg13g2_stdcell":
        assert kit == {} and ours == {"VDD": ("primary_power", None), "VSS": ("primary_ground", None)}
    else:
        assert ours == kit
