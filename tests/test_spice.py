import pytest

from reflop.kit.paths import spice_path
from reflop.netlist.spice import Capacitor, Device, NetlistError, parse_value, read_subckt

MAGIC_STYLE = """\
* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 Y VGND 0.0769f
C1 A VPWR 0
.ends
"""


def subckt_text(*body):
    return "\n".join([".subckt cell A Y VGND VNB VPB VPWR", *body, ".ends", ""])


# values

@pytest.mark.parametrize(
    "text, value",
    [
        ("1e+06u", 1.0),
        ("650000u", 0.65),
        ("0.0769f", 7.69e-17),
        ("2.5meg", 2.5e6),
        ("2.5MEG", 2.5e6),
        ("0.65", 0.65),
        ("3k", 3000.0),
        ("1m", 1e-3),
        ("-4.2p", -4.2e-12),
        ("0", 0.0),
    ],
)
def test_parse_value(text, value):
    assert parse_value(text) == value


def test_kit_and_magic_widths_agree():
    assert parse_value("650000u") == parse_value("0.65")
    assert parse_value("420000u") == parse_value("0.42")


@pytest.mark.parametrize("text", ["2.5q", "2.5megx", "1uu", "1e", "0.65.1", "u", "", "w"])
def test_parse_value_rejects(text):
    with pytest.raises(NetlistError):
        parse_value(text)


# reading

def test_kit_cell():
    subckt = read_subckt(spice_path(), "sky130_fd_sc_hd__dfxtp_1")
    assert subckt.ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert len(subckt.devices) == 24
    assert subckt.capacitors == []

    output = [device for device in subckt.devices if device.name == "X11"][0]
    assert output.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert (output.w, output.l) == (1.0, 0.15)
    assert output.gate == "a_1059_315#"
    assert output.channel == frozenset({"VPWR", "Q"})
    assert output.bulk == "VPB"


def test_magic_cell():
    subckt = read_subckt(MAGIC_STYLE, "sky130_fd_sc_hd__inv_1")
    assert subckt.devices[1] == Device(
        "X1", "sky130_fd_pr__nfet_01v8", "VGND", "A", "Y", "VNB",
        {"ad": 0.169, "pd": 1.82, "as": 0.169, "ps": 1.82, "w": 0.65, "l": 0.15},
    )
    assert subckt.capacitors == [Capacitor("C0", "Y", "VGND", 7.69e-17), Capacitor("C1", "A", "VPWR", 0.0)]


def test_channel_is_unordered():
    forward = read_subckt(subckt_text("X0 Y A VGND VNB nfet w=0.65 l=0.15"), "cell").devices[0]
    reverse = read_subckt(subckt_text("X0 VGND A Y VNB nfet w=0.65 l=0.15"), "cell").devices[0]
    assert forward.channel == reverse.channel


def test_continuation_comments_and_case():
    text = "\n".join([
        "* title",
        ".SUBCKT cell A Y",
        "+ VGND VNB VPB VPWR",
        "* between",
        "XM0 Y A VGND VNB",
        "* inside a continuation",
        "+ sky130_fd_pr__nfet_01v8 W=650000u $ kit style",
        "+ L=150000u",
        "C0 Y VGND 1.5F ; trailing",
        ".Ends",
    ])
    subckt = read_subckt(text, "cell")
    assert subckt.ports == ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
    assert subckt.devices[0].params == {"w": 0.65, "l": 0.15}
    assert subckt.capacitors[0].farads == 1.5e-15


def test_picks_the_named_cell():
    text = subckt_text("X0 Y A VGND VNB nfet w=1 l=0.15") + subckt_text("X0 Y A VPWR VPB pfet w=2 l=0.15").replace("cell", "other")
    assert read_subckt(text, "other").devices[0].w == 2.0


# failures

@pytest.mark.parametrize(
    "line",
    [
        "X0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "X0 Y A VGND VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65q l=0.15",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=0.15",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 extra",
        "C0 Y VGND",
        "C0 Y VGND 1x",
        "R0 Y VGND 100",
    ],
)
def test_garbled_line(line):
    with pytest.raises(NetlistError, match=r"<text>:2"):
        read_subckt(subckt_text(line), "cell")


def test_garbled_line_names_the_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(subckt_text("X0 Y A VGND VNB nfet w=0.65 l=0.15", "X1 Y A VPWR pfet w=1 l=0.15"))
    with pytest.raises(NetlistError, match=rf"{path}:3"):
        read_subckt(path, "cell")


def test_missing_ends():
    text = subckt_text("X0 Y A VGND VNB nfet w=0.65 l=0.15")
    read_subckt(text, "cell")
    with pytest.raises(NetlistError, match="no .ends"):
        read_subckt(text.replace(".ends", ""), "cell")
    with pytest.raises(NetlistError, match="no .ends"):
        read_subckt(text.replace(".ends", ".end"), "cell")


def test_stray_continuation():
    with pytest.raises(NetlistError, match="<text>:1"):
        read_subckt("+ A Y\n" + subckt_text(), "cell")


def test_unknown_cell():
    with pytest.raises(NetlistError, match="nokit"):
        read_subckt(spice_path(), "sky130_fd_sc_hd__nokit")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_subckt(tmp_path / "absent.spice", "cell")


# writing

@pytest.mark.parametrize("source, name", [(MAGIC_STYLE, "sky130_fd_sc_hd__inv_1"), (None, "sky130_fd_sc_hd__dfxtp_1")])
def test_round_trip(source, name):
    first = read_subckt(source or spice_path(), name)
    second = read_subckt(first.text(), name)
    assert second.ports == first.ports
    assert second.devices == first.devices
    assert second.capacitors == first.capacitors


def test_writes_magic_style():
    lines = [line for line in MAGIC_STYLE.splitlines() if line and not line.startswith("*")]
    assert read_subckt(MAGIC_STYLE, "sky130_fd_sc_hd__inv_1").text().splitlines() == lines
