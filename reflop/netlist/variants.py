"""Sizing variants of a flat cell, with each stage's widths scaled and legalised to the kit's bins."""

import math
import re
import warnings
import zlib
from dataclasses import dataclass, replace
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.kit.paths import full_name
from reflop.netlist.spice import Subckt, format_value
from reflop.netlist.stages import STAGES

SCALE_MAX = 2.5
FLOOR_LEAST = 0.5
GRID_UM = 0.005
LENGTH_UM = 0.15
RESOLUTION = 0.01     # naming step of a scale
DEFAULT_SEED = 7

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"

# The special device's top bin ends at wmax = 0.42 um, which ngspice takes as exclusive, so
# a special device of exactly 0.42 um finds no model and is written as nfet_01v8 as well.
SPECIAL_MAX = 0.42

# smallest bin width at L = 0.15 um
BIN_FLOOR = {
    NFET: 0.42,
    "sky130_fd_pr__pfet_01v8_hvt": 0.42,
    SPECIAL: 0.36,
}

FACTOR = re.compile(r"\d+(?:\.\d*)?|\.\d+")


class VariantError(ReflopError):
    """A scale, stage map or device that no variant can be built from."""


class ScaleCancelled(ReflopError, UserWarning):
    """Legalisation built a stage at another scale than the one asked for."""


@dataclass(frozen=True)
class Variant:
    cell: str
    name: str
    requested: dict
    effective: dict
    subckt: Subckt
    substitutions: tuple
    warnings: tuple


def bin_floor(model):
    try:
        return BIN_FLOOR[model.lower()]
    except KeyError:
        raise VariantError(f"no bin table for model {model} (known: {', '.join(BIN_FLOOR)})") from None


def legalise(model, width):
    """Model, width in um and whether the model was substituted, after the grid and the bins."""
    floor = bin_floor(model)
    width = float(width)
    if not (math.isfinite(width) and width > 0):
        raise VariantError(f"{model}: width {width} um is not a positive number")

    # Decimal of the shortest text, so that a width written as 0.5025 rounds up
    grid = Decimal(repr(GRID_UM))
    steps = (Decimal(repr(width)) / grid).to_integral_value(ROUND_HALF_UP)
    width = max(float(steps * grid), floor)

    if model.lower() == SPECIAL and width >= SPECIAL_MAX:
        return NFET, width, True
    return model, width, False


def factor_of(stage, value):
    try:
        factor = float(value)
    except (TypeError, ValueError):
        factor = math.nan
    if not (math.isfinite(factor) and factor > 0):
        raise VariantError(f"scale {stage}={value!r} is not a finite positive number")
    return factor


def staged(subckt, stage_map):
    """(device, stage) of every transistor, once the map is checked against the netlist."""
    names = {device.name for device in subckt.devices}
    unknown = sorted(set(stage_map) - names)
    unmapped = sorted(names - set(stage_map))
    if unknown or unmapped:
        raise VariantError(f"{subckt.name}: stage map does not match the netlist"
                           f" (not in the netlist: {unknown}, in no stage: {unmapped})")
    strange = sorted({str(stage) for stage in stage_map.values() if stage not in STAGES})
    if strange:
        raise VariantError(f"{subckt.name}: unknown stages {strange} (expected {', '.join(STAGES)})")

    for device in subckt.devices:
        if device.l != LENGTH_UM:
            raise VariantError(f"{subckt.name}: {device.name} has L = {device.l} um,"
                               f" and the bin floors hold for L = {LENGTH_UM} um only")
    return [(device, stage_map[device.name]) for device in subckt.devices]


def floors(subckt, stage_map):
    """Least scale of each stage that keeps every device at or above its bin floor."""
    result = {}
    for device, stage in staged(subckt, stage_map):
        ratio = bin_floor(device.model) / device.w
        result[stage] = max(result.get(stage, FLOOR_LEAST), ratio)
    return {stage: result[stage] for stage in STAGES if stage in result}


def resized(device, model, width):
    if width == device.w:
        return replace(device, model=model)

    # areas follow the width, perimeters keep the diffusion length
    ratio = width / device.w
    params = dict(device.params, w=width)
    for key in ("ad", "as"):
        if key in params:
            params[key] = round(params[key] * ratio, 6)
    for key in ("pd", "ps"):
        if key in params:
            params[key] = round(2 * width + params[key] - 2 * device.w, 6)
            if params[key] <= 0:
                raise VariantError(f"{device.name}: {key} comes out at {params[key]} um for w = {width} um")
    return replace(device, model=model, params=params)


def build(cell, subckt, stage_map, scales):
    """The variant with each stage's widths times its factor; a stage left out keeps 1.0."""
    cell = full_name(cell)
    pairs = staged(subckt, stage_map)
    present = [stage for stage in STAGES if stage in stage_map.values()]
    for stage in scales:
        if stage not in present:
            raise VariantError(f"{cell} has no stage {stage!r} (its stages: {', '.join(present)})")
    requested = {stage: factor_of(stage, scales.get(stage, 1.0)) for stage in present}

    # resize
    devices, substitutions = [], []
    original = dict.fromkeys(present, 0.0)
    legal = dict.fromkeys(present, 0.0)
    for device, stage in pairs:
        model, width, substituted = legalise(device.model, device.w * requested[stage])
        devices.append(resized(device, model, width))
        original[stage] += device.w
        legal[stage] += width
        if substituted:
            substitutions.append(device.name)
    effective = {stage: legal[stage] / original[stage] for stage in present}
    name = variant_name(cell, effective)

    # cancelled scales
    notes = []
    for stage in present:
        if abs(effective[stage] - requested[stage]) > RESOLUTION:
            notes.append(f"{cell}: {stage}={format_value(requested[stage])} was asked for and"
                         f" {effective[stage]:.2f} built after legalisation, as {name}")
    for note in notes:
        warnings.warn(ScaleCancelled(note), stacklevel=2)

    variant_subckt = Subckt(name, subckt.ports, devices, list(subckt.capacitors))
    return Variant(cell, name, requested, effective, variant_subckt, tuple(substitutions), tuple(notes))


def variant_name(cell, effective):
    """Cell name and effective scales in percent; the unscaled cell keeps the kit name."""
    strange = sorted(set(effective) - set(STAGES))
    if strange:
        raise VariantError(f"unknown stages {strange} (expected {', '.join(STAGES)})")
    if all(scale == 1.0 for scale in effective.values()):
        return full_name(cell)
    parts = [f"{stage[0]}{math.floor(effective[stage] * 100 + 0.5):03d}"
             for stage in STAGES if stage in effective]
    return f"{full_name(cell)}__{'_'.join(parts)}"


def draw(cell, floors, count, seed=DEFAULT_SEED):
    """count scale sets, a Latin hypercube over the cell's stages, log-uniform from floor to SCALE_MAX."""
    stages = [stage for stage in STAGES if stage in floors]
    if not stages or len(stages) != len(floors):
        raise VariantError(f"{full_name(cell)}: floors {floors} name none or unknown stages")
    for stage in stages:
        if not FLOOR_LEAST <= floors[stage] <= SCALE_MAX:
            raise VariantError(f"{full_name(cell)}: {stage} floor {floors[stage]} is outside"
                               f" {FLOOR_LEAST} to {SCALE_MAX}")
    if not isinstance(count, int) or count < 0:
        raise VariantError(f"{full_name(cell)}: variant count {count!r} is not a whole number")

    # crc32, as Python's own string hash changes from run to run
    generator = np.random.default_rng(zlib.crc32(f"{seed}/{full_name(cell)}".encode()))
    sample = qmc.LatinHypercube(len(stages), rng=generator).random(count)
    return [{stage: float(floors[stage] * (SCALE_MAX / floors[stage]) ** position)
             for stage, position in zip(stages, row)} for row in sample]


def scale_text(scales, digits=None):
    values = {stage: format_value(value) if digits is None else f"{value:.{digits}f}"
              for stage, value in scales.items()}
    return ",".join(f"{stage}={value}" for stage, value in values.items())


def parse_scales(text):
    """Stage scales from text such as clkbuf=1.4,slave=0.8."""
    usage = f"expected STAGE=FACTOR[,...] with STAGE one of {', '.join(STAGES)}"
    if not isinstance(text, str) or not text.strip():
        raise VariantError(f"no scales given ({usage})")
    scales = {}
    for item in text.split(","):
        stage, equals, value = (part.strip() for part in item.partition("="))
        if not equals or stage not in STAGES or not FACTOR.fullmatch(value):
            raise VariantError(f"scale {item.strip()!r} in {text!r} not understood ({usage})")
        if stage in scales:
            raise VariantError(f"scale of {stage} given twice in {text!r}")
        scales[stage] = factor_of(stage, value)
    return scales


def write(variant, folder):
    """FOLDER/VARIANT.sp, left alone when it already holds the same text."""
    header = (f"* reflop variant of {variant.cell}, requested {scale_text(variant.requested)},"
              f" effective {scale_text(variant.effective, 4)},"
              f" substituted by {NFET}: {' '.join(variant.substitutions) or 'none'}")
    text = header + "\n" + variant.subckt.text()
    path = Path(folder) / f"{variant.name}.sp"
    if path.exists() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, text)
    return path
