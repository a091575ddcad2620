"""Committed measurement stamps."""
import dataclasses
import json
import re
import shutil
from pathlib import Path

import pytest

from dolem import measure, runs, stamp
from dolem.cell import cell_kit, corner_kit
from dolem.stamp import StampError

CASES = Path(__file__).parent / "cases" / "stamp"
KIT = "pdk/fakekit"
OSDI = bytes(range(256)) * 4


def tree(where: Path) -> Path:
    """A copy of the fake kit, code and rows, with the fake OSDI binary."""
    shutil.copytree(CASES, where)
    (where / KIT / "osdi").mkdir(exist_ok=True)
    (where / KIT / "osdi" / "fake.osdi").write_bytes(OSDI)
    return where


def inputs(where: Path) -> stamp.Inputs:
    root = str(where / "pdk")
    return stamp.Inputs(
        deck=(where / "deck.sp").read_text().replace("{root}", root), deck_dir=where,
        netlist=where / KIT / "cells" / "cells.spice", subckt="fake_inv",
        spiceinit=(where / "spiceinit").read_text().replace("{root}", root), env={},
        ngspice=(where / "ngspice.txt").read_text(),
        code=stamp.sim_sources(where / "code" / "Makefile", where / "code"), rows=where / "rows")


def take(where: Path, monkeypatch) -> dict:
    monkeypatch.setenv("PDK_ROOT", str(where / "pdk"))
    return stamp.take(inputs(where))


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


@pytest.fixture
def base(tmp_path, monkeypatch):
    return take(tree(tmp_path / "base"), monkeypatch)


# pair each input's change with the part it must move and the file it must name
CHANGES = {
    "deck text": ("deck", None, lambda where: edit(where / "deck.sp", ".temp 25.0", ".temp 26.0")),
    "subcircuit": ("subckt", None, lambda where: edit(where / KIT / "cells/cells.spice", "w=1.0u", "w=1.1u")),
    "model file": ("models", "top.lib", lambda where: edit(where / KIT / "models/top.lib", "corner_factor=1\n",
                                                          "corner_factor=1.01\n")),
    "included model file": ("models", "corner/params.spice",
                            lambda where: edit(where / KIT / "models/corner/params.spice", "4.1e-9", "4.2e-9")),
    "OSDI binary": ("spiceinit", "osdi/fake.osdi",
                    lambda where: (where / KIT / "osdi/fake.osdi").write_bytes(OSDI[::-1])),
    ".spiceinit": ("spiceinit", ".spiceinit", lambda where: edit(where / "spiceinit", "hsa", "spice3")),
    "ngspice -v": ("ngspice", None, lambda where: edit(where / "ngspice.txt", "1970", "1971")),
    "measurement code": ("code", "src/two.py", lambda where: edit(where / "code/src/two.py", "8.0", "8.5")),
    "committed row": ("rows", "measure.csv", lambda where: edit(where / "rows/measure.csv", "47.91", "47.92")),
}


@pytest.mark.parametrize("change", list(CHANGES))
def test_each_input_moves_its_part(base, tmp_path, monkeypatch, change):
    part, named, apply = CHANGES[change]
    copy = tree(tmp_path / "copy")
    apply(copy)
    now = take(copy, monkeypatch)
    moved = stamp.differences(base, now)
    print(f"{change}: {moved}")
    assert len(moved) == 1 and moved[0].startswith(f"the {part} part differs")
    if named:
        assert named in moved[0]
    assert now["combined"] != base["combined"]


def test_another_cell_of_the_netlist_moves_nothing(base, tmp_path, monkeypatch):
    copy = tree(tmp_path / "copy")
    edit(copy / KIT / "cells/cells.spice", "M3 Y B VPWR VPWR fake_p w=1.0u", "M3 Y B VPWR VPWR fake_p w=2.0u")
    assert take(copy, monkeypatch) == base


def test_moved_kit_keeps_the_stamp(base, tmp_path, monkeypatch):
    """The same tree under another root, given as it is and through a link, stamps the same."""
    moved = tree(tmp_path / "elsewhere" / "deeper")
    now = take(moved, monkeypatch)
    assert now == base
    assert all(name.startswith("${PDK_ROOT}/fakekit/") for name in now["files"]["models"])
    link = tmp_path / "link"
    link.symlink_to(moved / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(link))
    deck = (moved / "deck.sp").read_text().replace("{root}", str(link))
    assert stamp.take(dataclasses.replace(inputs(moved), deck=deck)) == base


def test_model_closure_follows_every_section(tmp_path, monkeypatch):
    """ngspice reads a library file whole, so the ss section's file is in a tt deck's closure."""
    where = tree(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(where / "pdk"))
    ins = inputs(where)
    files = stamp.model_files(ins.deck, ins.deck_dir, ins.netlist, stamp.Reader())
    models = where / KIT / "models"
    assert files == [(models / name).resolve() for name in
                     ("top.lib", "corner/typical.spice", "corner/params.spice", "corner/slow.spice")]


def test_missing_model_include_fails(tmp_path, monkeypatch):
    where = tree(tmp_path / "kit")
    (where / KIT / "models/corner/params.spice").unlink()
    with pytest.raises(StampError, match=r"typical.spice: loads params.spice, and .*params.spice is no such file"):
        take(where, monkeypatch)


def test_missing_section_fails(tmp_path, monkeypatch):
    where = tree(tmp_path / "kit")
    edit(where / "deck.sp", "top.lib\" tt", "top.lib\" ff")
    with pytest.raises(StampError, match=r"deck: loads section ff of .*top.lib, which has no such section"):
        take(where, monkeypatch)


def test_missing_binary_and_unknown_command_fail(tmp_path, monkeypatch):
    where = tree(tmp_path / "kit")
    (where / KIT / "osdi/fake.osdi").unlink()
    with pytest.raises(StampError, match=r".spiceinit line 3: .*fake.osdi: no such file"):
        take(where, monkeypatch)
    with pytest.raises(StampError, match=r"line 1: can't tell what 'source' loads"):
        stamp.spiceinit_files("source /somewhere/init.sp\n")


def test_spiceinit_variables_from_the_run(tmp_path):
    """A .spiceinit that names $PDK_ROOT and $PDK (sg13g2's) is read with the run's variables;
    a variable the run does not set fails."""
    osdi = tmp_path / "kit" / "osdi" / "fake.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(OSDI)
    text = "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK )\nosdi '$PDK_ROOT/$PDK/osdi/fake.osdi'\n"
    assert stamp.spiceinit_files(text, {"PDK_ROOT": str(tmp_path), "PDK": "kit"}) == [osdi]
    with pytest.raises(StampError, match=r"line 2: .*\$PDK is not set"):
        stamp.spiceinit_files(text, {"PDK_ROOT": str(tmp_path)})


def test_kit_root_must_be_set(tmp_path, monkeypatch):
    where = tree(tmp_path / "kit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StampError, match="PDK_ROOT is not set"):
        stamp.take(inputs(where))


def test_garbled_stamp_fails(base, tmp_path):
    identity = dict(library="fake", variant="plain", corner="tt", cell="fake_inv")
    path = tmp_path / "stamp.json"
    good = dict(format=stamp.STAMP_FORMAT, **identity, **base)
    path.write_text(json.dumps(good))
    assert stamp.read_stamp(path, identity)["combined"] == base["combined"]
    garbled = {
        "not JSON": path.read_text()[:-20],
        "a part edited": json.dumps({**good, "parts": {**base["parts"], "code": "0" * 64}}),
        "a part missing": json.dumps({**good, "parts": {k: v for k, v in base["parts"].items() if k != "rows"}}),
        "no format": json.dumps({k: v for k, v in good.items() if k != "format"}),
    }
    for label, text in garbled.items():
        path.write_text(text)
        with pytest.raises(StampError, match="garbled stamp"):
            stamp.read_stamp(path, identity)
        print(f"garbled stamp, {label}: fails")
    path.write_text(json.dumps(good))
    with pytest.raises(StampError, match="the stamp is of cell 'fake_inv', not 'fake_nand'"):
        stamp.read_stamp(path, {**identity, "cell": "fake_nand"})
    with pytest.raises(StampError, match="no stamp; freeze the set first"):
        stamp.read_stamp(tmp_path / "none.json", identity)


def test_sim_sources_from_the_makefile(tmp_path):
    names = list(stamp.sim_sources())
    assert names[0] == "dolem/kits.py" and "dolem/measure.py" in names and "dolem/liberty.py" in names
    assert "decks/arc.sp.j2" in names and "signoff/sky130hd.limits.toml" in names and "signoff/sg13g2.limits.toml" in names
    # the probe pass chooses its points from the fit of the first pass's rows against the specification's bound
    assert {"dolem/points.py", "dolem/fit.py", "dolem/mle.py", "spec/acceptance.toml"} <= set(names)
    makefile = tmp_path / "Makefile"
    makefile.write_text("SOURCES := $(wildcard dolem/*.py)\n")
    with pytest.raises(StampError, match="0 SIM_SOURCES assignments"):
        stamp.sim_sources(makefile)
    makefile.write_text("SIM_SOURCES := $(shell ls dolem)\n")
    with pytest.raises(StampError, match=r"can't expand \$\(shell ls dolem\)"):
        stamp.sim_sources(makefile)
    makefile.write_text("SIM_SOURCES := dolem/gone.py\n")
    with pytest.raises(StampError, match="names dolem/gone.py, which does not exist"):
        stamp.sim_sources(makefile)


def test_ngspice_version():
    assert "ngspice" in stamp.ngspice_version()
    with pytest.raises(StampError, match="can't run no-such-ngspice -v"):
        stamp.ngspice_version("no-such-ngspice")
    said = stamp.ngspice_version()
    assert re.search(r"^binary [0-9a-f]{64}$", said, re.M) and re.search(r"^spinit [0-9a-f]{64}$", said, re.M)
    assert re.search(r"^codemodel analog\.cm [0-9a-f]{64}$", said, re.M)


def fake_ngspice(root, codemodel):
    """An install tree with a script for ngspice and a spinit naming `codemodel`."""
    (root / "bin").mkdir(parents=True)
    (root / "share" / "ngspice" / "scripts").mkdir(parents=True)
    binary = root / "bin" / "ngspice"
    binary.write_text("#!/bin/sh\necho 'ngspice-45 : fake'\n")
    binary.chmod(0o755)
    (root / "share" / "ngspice" / "scripts" / "spinit").write_text(f"if $?xspice_enabled\n codemodel {codemodel}\nend\n")
    return binary


def test_ngspice_binary_and_code_models_pinned(tmp_path):
    model = tmp_path / "analog.cm"
    model.write_bytes(b"model one")
    binary = fake_ngspice(tmp_path / "install", model)
    first = stamp.ngspice_version(str(binary))
    model.write_bytes(b"model two")
    second = stamp.ngspice_version(str(binary))
    binary.write_text(binary.read_text() + "# rebuilt\n")
    third = stamp.ngspice_version(str(binary))
    assert len({first, second, third}) == 3
    assert first.splitlines()[0] == "ngspice-45 : fake"


def test_ngspice_without_spinit_or_code_model_fails(tmp_path):
    binary = fake_ngspice(tmp_path / "install", tmp_path / "absent.cm")
    with pytest.raises(StampError, match="code model .*absent.cm: no such file"):
        stamp.ngspice_version(str(binary))
    (tmp_path / "install" / "share" / "ngspice" / "scripts" / "spinit").unlink()
    with pytest.raises(StampError, match="no spinit beside"):
        stamp.ngspice_version(str(binary))


TT = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")


def test_sky130_model_closure(tmp_path):
    cell = cell_kit(TT, "inv_1")
    deck = measure.write_deck(cell, runs.plan_points(cell), tmp_path)
    files = stamp.model_files(deck.read_text(), tmp_path, TT.lib.spice(), stamp.Reader())
    print(f"sky130 tt closure of inv_1: {len(files)} files")
    assert len(files) > 1 and all(f.is_file() for f in files)
    assert files[0] == (TT.lib.root() / TT.lib.model_file).resolve()
    assert TT.lib.spice().resolve() not in files


def test_freeze_thaw_compare(tmp_path, monkeypatch, capsys):
    """A run folder frozen, thawed back and compared; a moved part or row fails by name."""
    monkeypatch.setattr(runs, "BUILD", tmp_path / "build")
    monkeypatch.setattr(stamp, "MEASUREMENTS", tmp_path / "measurements")
    monkeypatch.setattr(stamp, "ngspice_version", lambda: (CASES / "ngspice.txt").read_text())
    args = ["sky130_fd_sc_hd", "plain", "tt_025C_1v80", "inv_1"]
    built = runs.run_dir(TT, "inv_1")
    cell = cell_kit(TT, "inv_1")
    deck = measure.write_deck(cell, runs.plan_points(cell), built).read_text()
    for name in runs.RUN_FILES:
        shutil.copyfile(CASES / "rows" / name, built / name)

    # freeze, then thaw into an emptied build
    assert stamp.main(["freeze", *args]) == 0
    frozen = tmp_path / "measurements/sky130_fd_sc_hd/plain/tt_025C_1v80/inv_1"
    assert sorted(p.name for p in frozen.iterdir()) == sorted([*runs.RUN_FILES, "stamp.json"])
    shutil.rmtree(tmp_path / "build")
    assert stamp.main(["thaw", *args]) == 0
    assert (built / "cell.sp").read_text() == deck
    assert all((built / n).read_bytes() == (CASES / "rows" / n).read_bytes() for n in runs.RUN_FILES)

    # compare the thawed folder, then as if simulated, then with one row changed
    assert stamp.main(["compare", *args]) == 1
    assert "no cell.out; the folder was thawed, not simulated" in capsys.readouterr().err
    (built / "cell.out").write_text("DOLEM done\n")
    assert stamp.main(["compare", *args]) == 0
    edit(built / "measure.csv", "59.6", "59.61")
    capsys.readouterr()
    assert stamp.main(["compare", *args]) == 1
    err = capsys.readouterr().err
    assert "FAIL compare sky130_fd_sc_hd plain tt_025C_1v80 inv_1: measure.csv: first differing row, line 3" in err
    assert "transition_ps 59.6 committed, 59.61 simulated" in err

    # thaw with another ngspice
    monkeypatch.setattr(stamp, "ngspice_version", lambda: "ngspice-46\n")
    assert stamp.main(["thaw", *args]) == 1
    err = capsys.readouterr().err
    assert "FAIL thaw sky130_fd_sc_hd plain tt_025C_1v80 inv_1: the ngspice part differs" in err
    assert not (built / "measure.csv").exists()

    # freeze a stale run folder
    (built / "cell.sp").write_text(deck.replace(".temp 25.0", ".temp 26.0"))
    for name in runs.RUN_FILES:
        shutil.copyfile(CASES / "rows" / name, built / name)
    assert stamp.main(["freeze", *args]) == 1
    assert "cell.sp: not the deck the code writes now; the build is stale" in capsys.readouterr().err


def test_project_root_replaced_by_its_token(tmp_path, monkeypatch):
    """A deck that includes an extracted netlist names a file under the project's build/; its
    stamp is taken with the project root replaced, so a clone elsewhere gives the same hash."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    deck = f'.include "{stamp.ROOT}/build/extracted/sky130_fd_sc_hd/sky130_fd_sc_hd__inv_1.spice"\n'
    assert stamp.normalise(deck, stamp.kit_roots()) == (
        '.include "${DOLEM_ROOT}/build/extracted/sky130_fd_sc_hd/sky130_fd_sc_hd__inv_1.spice"\n')
    assert stamp.normalise(f"{tmp_path}/pdk/sky130A/x.lib", stamp.kit_roots()) == "${PDK_ROOT}/sky130A/x.lib"
    # a path that merely starts with the root's text is left alone
    assert stamp.normalise(f"{stamp.ROOT}2/x", stamp.kit_roots()) == f"{stamp.ROOT}2/x"


def test_section_inside_a_section_fails():
    calls, defined = stamp.load_lines(".lib tt\n.include \"tt.spice\"\n.endl\n.lib ff\n.endl ff\n", "models.lib")
    assert calls == [("tt", "tt.spice", None)] and defined == {"tt", "ff"}
    with pytest.raises(StampError, match="models.lib:2: section ff opens inside section tt"):
        stamp.load_lines(".lib tt\n.lib ff\n.endl\n", "models.lib")
