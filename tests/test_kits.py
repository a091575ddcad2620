"""Libraries, variants and corners."""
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
        kits.library("sg13g2_stdcell").resistance("tt")
    with pytest.raises(KitError, match="no model section for process fs"):
        sky.model_lines(kits.Corner("x", "fs", 1.8, 25.0))


def test_kit_files():
    sg = kits.library("sg13g2_stdcell")
    assert sg.shipped_liberty("slow_1p08V_125C").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert kits.library("sky130_fd_sc_hd").shipped_liberty("ss_125C_1v60").name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert [line.split("/")[-1] for line in sg.spiceinit_lines()] == ["psp103.osdi'", "psp103_nqs.osdi'"]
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
