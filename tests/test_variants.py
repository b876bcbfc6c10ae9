import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from reflop.characterise import cell, runner
from reflop.kit import models
from reflop.kit.paths import full_name
from reflop.netlist import variants
from reflop.netlist.spice import logical_lines, read_subckt
from reflop.netlist.variants import ScaleCancelled, VariantError

CASES = Path(__file__).parent / "cases" / "variants"
CORNER = "tt_025C_1v80"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
SLAVE = ("X6", "X7", "X8", "X9")


def stage_map(name):
    lines = (CASES / name).read_text().splitlines()
    rows = [line.split(",") for line in lines if line and not line.startswith("#")]
    assert rows[0] == ["device", "stage"]
    return dict(rows[1:])


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    netlist = cell.signoff_netlist("dfxtp_1", CORNER, tmp_path_factory.mktemp("work"))
    return read_subckt(netlist, full_name("dfxtp_1")), stage_map("dfxtp_1_stages.csv")


@pytest.fixture
def toy():
    return read_subckt(CASES / "toy_dff.sp", "toy_dff"), stage_map("toy_dff_stages.csv")


@pytest.fixture
def latch(toy):
    subckt, stages = toy
    subckt.devices = [device for device in subckt.devices if device.name not in SLAVE]
    return subckt, {device: stage for device, stage in stages.items() if device not in SLAVE}


# bins

def bins_at_length(section, folder):
    """{model: [(wmin, wmax) in um, ...]} of every definition that the simulated section reads."""
    length = round(variants.LENGTH_UM * 1e-6, 12)
    found = {}
    for line in models.write_section(section, folder).read_text().splitlines():
        include = models.INCLUDE.match(line)
        if not include:
            continue
        subckt = None
        for record in logical_lines(Path(include.group(1)).read_text(errors="replace"), include.group(1)):
            keyword = record.tokens[0].lower()
            if keyword == ".subckt":
                subckt = record.tokens[1].lower()
                if subckt in variants.BIN_FLOOR:
                    found.setdefault(subckt, []).append([])
            elif keyword == ".ends":
                subckt = None
            elif keyword == ".model" and subckt in variants.BIN_FLOOR:
                limits = dict(re.findall(r"(\w+)\s*=\s*([^\s=]+)", " ".join(record.tokens).lower()))
                if float(limits["lmin"]) <= length < float(limits["lmax"]):
                    found[subckt][-1].append((float(limits["wmin"]) * 1e6, float(limits["wmax"]) * 1e6))
    return found


@pytest.mark.parametrize("section", ["tt", "ss", "ff", "sf", "fs"])
def test_bin_floors_are_the_kit_models(tmp_path, section):
    found = bins_at_length(section, tmp_path)
    assert set(found) == set(variants.BIN_FLOOR)
    for model, definitions in found.items():
        assert len(definitions) == 1, f"{model} is defined {len(definitions)} times"
        bins = sorted(definitions[0])
        assert bins[0][0] == pytest.approx(variants.BIN_FLOOR[model], abs=1e-9)
        assert all(math.isclose(low[1], high[0]) for low, high in zip(bins, bins[1:])), bins
    assert max(high for _, high in found[SPECIAL][0]) == pytest.approx(variants.SPECIAL_MAX, abs=1e-9)
    assert max(high for _, high in found[NFET][0]) > 2 * variants.SCALE_MAX


# legalisation

WIDTH_DECK = """* reflop widths at the bin edges
.include "{models}"
vsupply vdd 0 1.8
{devices}
.control
set num_threads=1
op
{echo}
.endc
.end
"""


def width_deck(models_file, devices):
    """One transistor a drain source, nfets pulling from 1.8 V and pfets from 0 V."""
    lines, echo = [], []
    for index, (model, width) in enumerate(devices):
        if "pfet" in model:
            lines.append(f"X{index} d{index} 0 vdd vdd {model} w={width} l=0.15")
            lines.append(f"vd{index} d{index} 0 0")
        else:
            lines.append(f"X{index} d{index} vdd 0 0 {model} w={width} l=0.15")
            lines.append(f"vd{index} d{index} 0 1.8")
        echo.append(f'let i{index} = i(vd{index})\necho "@reflop i{index} $&i{index}"')
    return WIDTH_DECK.format(models=models_file, devices="\n".join(lines), echo="\n".join(echo))


@pytest.mark.spice
def test_every_legal_width_near_a_bin_edge_simulates(tmp_path):
    requested = [(SPECIAL, width) for width in (0.355, 0.36, 0.385, 0.39, 0.4165, 0.42, 0.425)]
    requested += [(model, width) for model in (NFET, PFET) for width in (0.41, 0.42, 0.545, 0.55, 0.995, 1.0, 2.625)]
    legal = [variants.legalise(model, width)[:2] for model, width in requested]
    assert (SPECIAL, 0.415) in legal and (NFET, 0.42) in legal
    models_file = models.write_section("tt", tmp_path)
    values, _, _ = runner.run_deck(width_deck(models_file, legal), tmp_path / "legal", [f"i{n}" for n in range(len(legal))])
    for index, (model, _) in enumerate(legal):
        current = values[f"i{index}"]
        assert 1e-5 < abs(current) < 1e-2, (model, legal[index], current)


@pytest.mark.spice
def test_special_device_at_0_42_um_finds_no_model(tmp_path):
    models_file = models.write_section("tt", tmp_path)
    with pytest.raises(runner.NgspiceError):
        runner.run_deck(width_deck(models_file, [(SPECIAL, 0.42)]), tmp_path / "special", ["i0"])


@pytest.mark.parametrize(
    "model, width, legal",
    [
        (NFET, 0.415, (NFET, 0.42, False)),
        (PFET, 0.415, (PFET, 0.42, False)),
        (SPECIAL, 0.355, (SPECIAL, 0.36, False)),
        (SPECIAL, 0.415, (SPECIAL, 0.415, False)),
        (SPECIAL, 0.42, (NFET, 0.42, True)),
        (SPECIAL, 0.425, (NFET, 0.425, True)),
        (NFET, 0.5012, (NFET, 0.5, False)),
        (NFET, 0.5038, (NFET, 0.505, False)),
        (PFET, 0.5025, (PFET, 0.505, False)),
    ],
)
def test_legalise(model, width, legal):
    assert variants.legalise(model, width) == legal


def test_unknown_model_fails():
    with pytest.raises(VariantError, match="no bin table for model sky130_fd_pr__nfet_01v8_lvt"):
        variants.legalise("sky130_fd_pr__nfet_01v8_lvt", 1.0)


# floors

def test_dfxtp_1_floors(dfxtp, latch):
    assert variants.floors(*dfxtp) == pytest.approx(
        {"clkbuf": 1.0, "master": 1.0, "slave": 1.0, "output": 0.42 / 0.65})
    assert variants.floors(*latch) == pytest.approx({"clkbuf": 1.0, "master": 1.0, "output": 0.42 / 0.65})


def test_floor_is_the_greatest_ratio_and_at_least_half(toy):
    subckt, stages = toy
    del stages["X1"]
    subckt.devices = [replace(device, params=dict(device.params, w=device.w * 4)) if stages[device.name] == "output"
                      else device for device in subckt.devices if device.name != "X1"]
    expected = {"clkbuf": 0.42 / 0.64, "master": 1.0, "slave": 1.0, "output": 0.5}
    assert variants.floors(subckt, stages) == pytest.approx(expected)
    subckt.devices.reverse()
    assert variants.floors(subckt, stages) == pytest.approx(expected)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda stages: stages.pop("X4"), r"in no stage: \['X4'\]"),
        (lambda stages: stages.update(X99="master"), r"not in the netlist: \['X99'\]"),
        (lambda stages: stages.update(X4="keeper"), r"unknown stages \['keeper'\]"),
    ],
)
def test_stage_map_that_does_not_fit_fails(toy, change, message):
    subckt, stages = toy
    change(stages)
    with pytest.raises(VariantError, match=message):
        variants.floors(subckt, stages)
    with pytest.raises(VariantError, match=message):
        variants.build("toy_dff", subckt, stages, {})


# build

def test_area_and_perimeter(dfxtp):
    variant = variants.build("dfxtp_1", *dfxtp, {"output": 1.4})
    devices = {device.name: device for device in variant.subckt.devices}

    # X4 was w=1 ad=0.26 pd=2.52 as=0.135 ps=1.27
    assert devices["X4"].params == pytest.approx(
        {"w": 1.4, "l": 0.15, "ad": 0.364, "as": 0.189, "pd": 2.8 + 0.52, "ps": 2.8 - 0.73})
    assert devices["X0"].w == pytest.approx(0.91)
    assert variant.effective["output"] == pytest.approx(1.4)
    assert variant.name == "sky130_fd_sc_hd__dfxtp_1__c100_m100_s100_o140"
    assert variant.subckt.capacitors == dfxtp[0].capacitors
    assert variant.subckt.ports == dfxtp[0].ports


def test_special_device_past_its_bins_is_substituted(dfxtp):
    variant = variants.build("dfxtp_1", *dfxtp, {"slave": 1.2})
    devices = {device.name: device for device in variant.subckt.devices}
    assert variant.substitutions == ("X1", "X18")
    assert (devices["X1"].model, devices["X1"].w) == (NFET, 0.43)
    assert devices["X12"].model == PFET


def test_unscaled_cell_is_variant_0(dfxtp):
    subckt, stages = dfxtp
    variant = variants.build("dfxtp_1", subckt, stages, {})
    assert variant.name == subckt.name == "sky130_fd_sc_hd__dfxtp_1"
    assert variant.subckt.text() == subckt.text()
    assert variant.requested == variant.effective == dict.fromkeys(variants.STAGES, 1.0)


def test_stage_at_its_floor_warns(toy):
    with pytest.warns(ScaleCancelled, match=r"slave=0.8 was asked for and 1.00 built .* as \S+__c140_m100_s100_o100"):
        variant = variants.build("toy_dff", *toy, {"clkbuf": 1.4, "slave": 0.8})
    assert variant.effective["slave"] == 1.0
    assert variant.name == "sky130_fd_sc_hd__toy_dff__c140_m100_s100_o100"
    assert len(variant.warnings) == 1

    with pytest.warns(ScaleCancelled, match="as sky130_fd_sc_hd__toy_dff$"):
        variant = variants.build("toy_dff", *toy, {"slave": 0.8})
    assert variant.subckt.text() == toy[0].text().replace("toy_dff", "sky130_fd_sc_hd__toy_dff")


def test_partly_cancelled_stage_warns(dfxtp):
    with pytest.warns(ScaleCancelled, match="master=0.8 was asked for and 0.94 built"):
        variant = variants.build("dfxtp_1", *dfxtp, {"master": 0.8})
    # X10 0.64 to 0.51 and X11 0.75 to 0.6, the other eight at their floors
    assert variant.effective["master"] == pytest.approx((0.42 * 6 + 0.36 * 2 + 0.51 + 0.6) / 4.63)


def test_grid_alone_does_not_warn(dfxtp, recwarn):
    variants.build("dfxtp_1", *dfxtp, {"clkbuf": 1.37, "master": 1.03, "slave": 1.11, "output": 0.66})
    assert not recwarn.list


@pytest.mark.parametrize(
    "scales, message",
    [
        ({"slave": 1.2}, r"has no stage 'slave' \(its stages: clkbuf, master, output\)"),
        ({"clock": 1.2}, r"has no stage 'clock' \(its stages: clkbuf, master, output\)"),
        ({"master": 0.0}, "not a finite positive number"),
        ({"master": -1.2}, "not a finite positive number"),
        ({"master": math.nan}, "not a finite positive number"),
        ({"master": math.inf}, "not a finite positive number"),
        ({"master": "1.2x"}, "not a finite positive number"),
    ],
)
def test_refused_scales(latch, scales, message):
    with pytest.raises(VariantError, match=message):
        variants.build("toy_latch", *latch, scales)


def test_negative_perimeter_fails(toy):
    subckt, stages = toy
    subckt.devices = [replace(device, params=dict(device.params, w=2.0, ps=1.0))
                      if device.name == "X10" else device for device in subckt.devices]
    with pytest.raises(VariantError, match="X10: pd comes out at -0.48 um"):
        variants.build("toy_dff", subckt, stages, {"output": 0.25})


# names

def test_name_leaves_out_a_missing_stage(latch):
    effective = {"clkbuf": 1.2, "master": 0.9, "output": 1.5}
    assert variants.variant_name("dlxtp_1", effective) == "sky130_fd_sc_hd__dlxtp_1__c120_m090_o150"
    assert variants.build("toy_latch", *latch, {"output": 1.4}).name == "sky130_fd_sc_hd__toy_latch__c100_m100_o140"


def test_name_rounds_to_the_percent():
    assert variants.variant_name("dfxtp_1", {"clkbuf": 1.004, "master": 1.006, "slave": 2.5, "output": 0.646}) \
        == "sky130_fd_sc_hd__dfxtp_1__c100_m101_s250_o065"


# draw

def test_draw_depends_on_seed_cell_and_count_only():
    floors = {"clkbuf": 1.0, "master": 0.7, "output": 0.646}
    drawn = variants.draw("dlxtp_1", floors, 12)
    assert drawn == variants.draw("dlxtp_1", dict(floors), 12)
    assert drawn != variants.draw("dlxtp_1", floors, 12, seed=variants.DEFAULT_SEED + 1)
    assert drawn != variants.draw("dfxtp_1", floors, 12)
    assert variants.draw("dlxtp_1", floors, 0) == []

    for stage, floor in floors.items():
        scales = [sizes[stage] for sizes in drawn]
        assert all(floor <= scale <= variants.SCALE_MAX for scale in scales)
        strata = sorted(math.floor(12 * math.log(scale / floor) / math.log(variants.SCALE_MAX / floor))
                        for scale in scales)
        assert strata == list(range(12))
    assert all(set(sizes) == set(floors) for sizes in drawn)


@pytest.mark.parametrize(
    "floors, count, message",
    [
        ({}, 4, "none or unknown stages"),
        ({"clock": 1.0}, 4, "none or unknown stages"),
        ({"master": 0.4}, 4, "outside"),
        ({"master": 2.6}, 4, "outside"),
        ({"master": 1.0}, -1, "not a whole number"),
        ({"master": 1.0}, 2.0, "not a whole number"),
    ],
)
def test_draw_refuses(floors, count, message):
    with pytest.raises(VariantError, match=message):
        variants.draw("dlxtp_1", floors, count)


# writing

def test_written_netlist_reads_back(dfxtp, tmp_path):
    variant = variants.build("dfxtp_1", *dfxtp, {"clkbuf": 1.4, "slave": 1.2})
    path = variants.write(variant, tmp_path)
    assert path.name == "sky130_fd_sc_hd__dfxtp_1__c140_m100_s120_o100.sp"
    assert path.read_text().splitlines()[0] == (
        "* reflop variant of sky130_fd_sc_hd__dfxtp_1, requested clkbuf=1.4,master=1,slave=1.2,output=1,"
        " effective clkbuf=1.4009,master=1.0000,slave=1.2000,output=1.0000,"
        " substituted by sky130_fd_pr__nfet_01v8: X1 X18")
    again = read_subckt(path, variant.name)
    assert again.devices == variant.subckt.devices
    assert again.capacitors == variant.subckt.capacitors

    inode = path.stat().st_ino
    assert variants.write(variant, tmp_path) == path
    assert path.stat().st_ino == inode


# scale text

def test_parse_scales():
    assert variants.parse_scales("clkbuf=1.4,slave=0.8") == {"clkbuf": 1.4, "slave": 0.8}
    assert variants.parse_scales(" master = .9 ") == {"master": 0.9}


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no scales given"),
        ("", "no scales given"),
        ("  ", "no scales given"),
        ("clkbuf", "'clkbuf' in 'clkbuf' not understood"),
        ("clkbuf=", "not understood"),
        ("clkbuf=abc", "not understood"),
        ("clkbuf=1.4;slave=0.8", "not understood"),
        ("clkbuf=1.4,,slave=0.8", "not understood"),
        ("clock=1.4", "not understood"),
        ("clkbuf=-1.4", "not understood"),
        ("clkbuf=1e3", "not understood"),
        ("clkbuf=nan", "not understood"),
        ("clkbuf=0", "not a finite positive number"),
        ("clkbuf=1.4,clkbuf=1.2", "given twice"),
    ],
)
def test_garbled_scales_fail(text, message):
    with pytest.raises(VariantError, match=message):
        variants.parse_scales(text)
