import os
from collections import Counter

import pytest

from reflop.kit import extract as extraction
from reflop.kit.extract import extract, tidy
from reflop.kit.paths import KitError, spice_path
from reflop.netlist.spice import read_subckt

CELLS = ["dfxtp_1", "inv_2"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("extracted")
    return {cell: extract(cell, out_dir) for cell in CELLS}


def signature(device):
    return device.model, device.w, device.l, device.gate, device.channel


# against the kit netlist

@pytest.mark.parametrize("cell", CELLS)
def test_devices_match_kit(extracted, cell):
    name = f"sky130_fd_sc_hd__{cell}"
    path = extracted[cell]
    assert path.name == f"{name}.spice"

    layout = read_subckt(path, name)
    kit = read_subckt(spice_path(), name)
    assert layout.ports == kit.ports
    assert Counter(map(signature, layout.devices)) == Counter(map(signature, kit.devices))
    assert sum(capacitor.farads for capacitor in layout.capacitors) > 0


def test_one_device_off_is_noticed(extracted):
    name = "sky130_fd_sc_hd__inv_2"
    layout = read_subckt(extracted["inv_2"], name)
    kit = read_subckt(spice_path(), name)
    resized = layout.text().replace(" w=1 ", " w=1.01 ", 1)
    assert Counter(map(signature, read_subckt(resized, name).devices)) != Counter(map(signature, kit.devices))


def test_round_trip(extracted):
    name = "sky130_fd_sc_hd__dfxtp_1"
    first = read_subckt(extracted["dfxtp_1"], name)
    second = read_subckt(first.text(), name)
    assert (second.devices, second.capacitors) == (first.devices, first.capacitors)


# cache

def test_rerun_gives_same_bytes(extracted, tmp_path):
    again = extract("dfxtp_1", tmp_path)
    assert again.read_bytes() == extracted["dfxtp_1"].read_bytes()
    assert not list(tmp_path.glob("*.ext"))
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "sky130_fd_sc_hd__dfxtp_1.spice",
        "sky130_fd_sc_hd__dfxtp_1.spice.key",
    ]


def test_key_sits_beside_netlist(extracted):
    key = extracted["dfxtp_1"].with_name("sky130_fd_sc_hd__dfxtp_1.spice.key").read_text()
    assert key.splitlines()[0].startswith("mag ")
    assert "mag " not in extracted["dfxtp_1"].read_text()


def test_reuses_file_while_key_holds(tmp_path):
    path = extract("inv_2", tmp_path)
    key = path.with_name(path.name + ".key")
    os.utime(path, ns=(0, 0))
    assert extract("inv_2", tmp_path) == path
    assert path.stat().st_mtime_ns == 0

    # a key one character off must force a new run
    key.write_text(key.read_text().replace("magic ", "magic 0"))
    extract("inv_2", tmp_path)
    assert path.stat().st_mtime_ns != 0
    assert "magic 0" not in key.read_text()


# failures

def test_unknown_cell(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        extract("nokit", tmp_path)
    assert not list(tmp_path.iterdir())


def run_with_script(monkeypatch, tmp_path, script):
    path = tmp_path / "script.tcl"
    path.write_text(script)
    monkeypatch.setattr(extraction, "SCRIPT", path)
    out_dir = tmp_path / "out"
    with pytest.raises(KitError) as failure:
        extract("inv_2", out_dir)
    assert not list(out_dir.iterdir())
    return str(failure.value)


def test_magic_failure_shows_log(monkeypatch, tmp_path):
    message = run_with_script(monkeypatch, tmp_path, 'puts stderr "tech file unreadable"\nexit 1\n')
    assert "exit 1" in message
    assert "tech file unreadable" in message


def test_magic_writes_nothing(monkeypatch, tmp_path):
    message = run_with_script(monkeypatch, tmp_path, "quit -noprompt\n")
    assert "wrote no netlist" in message


def test_script_stopping_early_does_not_hang(monkeypatch, tmp_path):
    message = run_with_script(monkeypatch, tmp_path, "error {stopped}\n")
    assert "wrote no netlist" in message


# port order

def magic_text(ports):
    return "\n".join([
        "* NGSPICE file created from /home/somewhere/cell.ext - technology: sky130A",
        "",
        f".subckt cell {' '.join(ports)}",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15",
        "C1 Y VGND 0.0769f",
        "C0 A VGND 0.01f",
        ".ends",
    ])


def test_tidy_reorders_ports_and_capacitors():
    ports = ("A", "VGND", "VNB", "Y")
    text = tidy(magic_text(("Y", "A", "VGND", "VNB")), "cell", "8.3", ports)
    lines = text.splitlines()
    assert lines[0] == "* cell extracted by magic 8.3, capacitance only"
    assert lines[2] == ".subckt cell A VGND VNB Y"
    assert lines[4:6] == ["C0 A VGND 0.01f", "C1 Y VGND 0.0769f"]


def test_tidy_rejects_other_ports():
    with pytest.raises(KitError, match="differ from the kit"):
        tidy(magic_text(("A", "VGND", "VNB")), "cell", "8.3", ("A", "VGND", "VNB", "Y"))


def test_tidy_rejects_empty_cell():
    text = "\n".join([".subckt cell A", ".ends"])
    with pytest.raises(KitError, match="no devices"):
        tidy(text, "cell", "8.3", ("A",))
