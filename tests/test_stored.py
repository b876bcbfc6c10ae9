import json

import pytest

from reflop.characterise import results, runner, stored

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture
def kept(tmp_path, monkeypatch):
    """A stored result of dfrtp_4 in a work folder, kept in a folder of its own."""
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "dfrtp_4.sp"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B Q\n.ends\n")
    result = results.Characterisation(CELL, CORNER, str(netlist), 2.754, [], [], True, 1.0, 1, "abc", [], [],
                                      sources=stored.sources_digest())
    work = tmp_path / "work"
    results.save(result, work)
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


def test_a_grid_that_still_misses_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "n.sp"
    netlist.write_text("* n\n")
    results.save(results.Characterisation(CELL, CORNER, str(netlist), 1.0, [], [], False, 1.0, 1, "abc", [], [],
                                          sources=stored.sources_digest()), tmp_path / "work")
    with pytest.raises(stored.StoredError, match="not kept"):
        stored.save(["dfrtp_4"], CORNER, tmp_path / "work", tmp_path / "kept")


def test_results_of_older_code_are_not_kept(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "n.sp"
    netlist.write_text("* n\n")
    results.save(results.Characterisation(CELL, CORNER, str(netlist), 1.0, [], [], True, 1.0, 1, "abc", [], [],
                                          sources="0" * 64), tmp_path / "work")
    with pytest.raises(stored.StoredError, match="other code than today's"):
        stored.save(["dfrtp_4"], CORNER, tmp_path / "work", tmp_path / "kept")


def test_the_digest_follows_a_source(tmp_path):
    package = tmp_path / "reflop"
    (package / "decks").mkdir(parents=True)
    (package / "decks" / "arcs.sp").write_text("* deck\n")
    first = stored.sources_digest(package)
    (package / "decks" / "arcs.sp").write_text("* deck \n")
    assert stored.sources_digest(package) != first
    with pytest.raises(stored.StoredError):
        stored.sources_digest(tmp_path / "empty")
