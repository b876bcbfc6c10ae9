import fnmatch
import json
import subprocess
import sys
from pathlib import Path

import pytest

from reflop.characterise import results, runner, stored

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A stand-in kit with one device-model file in the tt section and a Liberty of the corner."""
    root = tmp_path / "pdk" / "sky130A"
    combined = root / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text('.lib tt\n.include "fets.spice"\n.include "all.spice"\n.endl\n')
    (combined / "fets.spice").write_text(".model nfet nmos level=54\n")
    liberty = root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{CORNER}.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text('library (sky130_fd_sc_hd__tt_025C_1v80) { slew_derate_from_library : 1.0; }\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.delenv("PDK", raising=False)
    return combined / "fets.spice", liberty


def characterised(netlist, work, checked=True, sources=None, inputs=None):
    result = results.Characterisation(CELL, CORNER, str(netlist), 2.754, [], [], checked, 1.0, 1, "abc", [], [],
                                      sources=sources or stored.sources_digest(),
                                      inputs=inputs or stored.inputs_digest(CORNER, work))
    results.save(result, work)


@pytest.fixture
def kept(tmp_path, monkeypatch, kit):
    """A stored result of dfrtp_4 in a work folder, kept in a folder of its own."""
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "dfrtp_4.sp"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B Q\n.ends\n")
    work = tmp_path / "work"
    characterised(netlist, work)
    folder = stored.save(["dfrtp_4"], CORNER, work, tmp_path / "kept")
    return work, folder, netlist


def test_kept_results_come_back_when_nothing_changed(kept, tmp_path):
    _, folder, netlist = kept
    other = tmp_path / "other"
    (path,) = stored.restore(["dfrtp_4"], CORNER, other, folder, lambda cell: netlist)
    assert results.load("dfrtp_4", CORNER, other).area == 2.754
    assert path == results.path_of("dfrtp_4", CORNER, other)


def test_a_changed_source_refuses_them(kept, tmp_path, monkeypatch):
    _, folder, netlist = kept
    monkeypatch.setattr(stored, "sources_digest", lambda: "0" * 64)
    with pytest.raises(stored.StoredError, match="characteriser changed"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_another_ngspice_refuses_them(kept, tmp_path, monkeypatch):
    _, folder, netlist = kept
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-0")
    with pytest.raises(stored.StoredError, match="ngspice-0"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_a_changed_netlist_refuses_them(kept, tmp_path):
    _, folder, netlist = kept
    netlist.write_text(netlist.read_text().replace(".ends", "C0 Q 0 1f\n.ends"))
    with pytest.raises(stored.StoredError, match="netlist of sky130_fd_sc_hd__dfrtp_4 differs"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_a_cell_not_kept_or_a_garbled_provenance_fails(kept, tmp_path):
    _, folder, netlist = kept
    with pytest.raises(stored.StoredError, match="no stored results of sky130_fd_sc_hd__edfxtp_1"):
        stored.restore(["edfxtp_1"], CORNER, tmp_path / "other", folder, lambda cell: netlist)
    provenance = folder / stored.PROVENANCE
    provenance.write_text(json.dumps(dict(json.loads(provenance.read_text()), corner="ss_100C_1v60")))
    with pytest.raises(stored.StoredError, match="not tt_025C_1v80"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)
    provenance.write_text("{")
    with pytest.raises(stored.StoredError, match="unreadable"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_a_grid_that_still_misses_is_not_kept(tmp_path, monkeypatch, kit):
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "n.sp"
    netlist.write_text("* n\n")
    characterised(netlist, tmp_path / "work", checked=False)
    with pytest.raises(stored.StoredError, match="not kept"):
        stored.save(["dfrtp_4"], CORNER, tmp_path / "work", tmp_path / "kept")


def test_results_of_older_code_are_not_kept(tmp_path, monkeypatch, kit):
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "n.sp"
    netlist.write_text("* n\n")
    characterised(netlist, tmp_path / "work", sources="0" * 64)
    with pytest.raises(stored.StoredError, match="other code than today's"):
        stored.save(["dfrtp_4"], CORNER, tmp_path / "work", tmp_path / "kept")


@pytest.mark.parametrize("key, what", [("models", "device models"), ("liberty", "kit Liberty")])
def test_results_made_with_other_kit_files_are_not_kept(tmp_path, monkeypatch, kit, key, what):
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "n.sp"
    netlist.write_text("* n\n")
    work = tmp_path / "work"
    characterised(netlist, work, inputs=dict(stored.inputs_digest(CORNER, work), **{key: "0" * 64}))
    with pytest.raises(stored.StoredError, match=f"{what}.* changed since it was characterised"):
        stored.save(["dfrtp_4"], CORNER, work, tmp_path / "kept")

    # results of older code carry no inputs at all
    characterised(netlist, work, inputs={"none": ""})
    with pytest.raises(stored.StoredError, match="changed since it was characterised"):
        stored.save(["dfrtp_4"], CORNER, work, tmp_path / "kept")


def test_a_changed_device_model_refuses_them(kept, kit, tmp_path):
    _, folder, netlist = kept
    fets, _ = kit
    # the same size, so that only the bytes tell
    fets.write_text(fets.read_text().replace("level=54", "level=49"))
    with pytest.raises(stored.StoredError, match="device models that the decks include changed"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_a_model_file_included_in_another_order_refuses_them(kept, kit, tmp_path):
    _, folder, netlist = kept
    fets, _ = kit
    (fets.parent / "more.spice").write_text(".model pfet pmos level=54\n")
    library = fets.parent / "sky130.lib.spice"
    library.write_text(library.read_text().replace('.include "all.spice"', '.include "more.spice"\n.include "all.spice"'))
    with pytest.raises(stored.StoredError, match="device models"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_a_changed_kit_liberty_refuses_them(kept, kit, tmp_path):
    _, folder, netlist = kept
    _, liberty = kit
    liberty.write_text(liberty.read_text().replace("1.0", "0.5"))
    with pytest.raises(stored.StoredError, match="kit Liberty of the corner changed"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_a_provenance_without_the_kit_files_refuses_them(kept, tmp_path):
    _, folder, netlist = kept
    provenance = folder / stored.PROVENANCE
    made = json.loads(provenance.read_text())
    del made["liberty"]
    provenance.write_text(json.dumps(made))
    with pytest.raises(stored.StoredError, match="kit Liberty"):
        stored.restore(["dfrtp_4"], CORNER, tmp_path / "other", folder, lambda cell: netlist)


def test_a_changed_deck_renderer_changes_the_digest(tmp_path):
    package = tmp_path / "reflop"
    (package / "decks").mkdir(parents=True)
    (package / "decks" / "__init__.py").write_text("FIELD = 1\n")
    first = stored.sources_digest(package)
    (package / "decks" / "__init__.py").write_text("FIELD = 2\n")
    assert stored.sources_digest(package) != first


def test_every_module_the_characteriser_imports_is_a_source():
    # a fresh interpreter, so that no other test's imports count
    found = subprocess.run([sys.executable, "-c", "import sys, reflop.characterise.cell\n"
                            "print('\\n'.join(getattr(module, '__file__', '') or '' for name, module in "
                            "sys.modules.items() if name == 'reflop' or name.startswith('reflop.')))"],
                           capture_output=True, text=True, check=True).stdout.split()
    package = stored.PACKAGE
    modules = [Path(path).resolve().relative_to(package).as_posix() for path in found]
    assert "characterise/cell.py" in modules and "decks/__init__.py" in modules
    unmatched = [module for module in modules if not any(fnmatch.fnmatch(module, pattern) for pattern in stored.SOURCES)]
    assert unmatched == []
    # and every pattern names a file that exists
    assert all(list(package.glob(pattern)) for pattern in stored.SOURCES)


def test_the_digest_follows_a_source(tmp_path):
    package = tmp_path / "reflop"
    (package / "decks").mkdir(parents=True)
    (package / "decks" / "arcs.sp").write_text("* deck\n")
    first = stored.sources_digest(package)
    (package / "decks" / "arcs.sp").write_text("* deck \n")
    assert stored.sources_digest(package) != first
    with pytest.raises(stored.StoredError):
        stored.sources_digest(tmp_path / "empty")
