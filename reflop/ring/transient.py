"""The ring and the chains in ngspice, and the figures read from their waveforms."""

from importlib import resources
from pathlib import Path

import numpy as np

from reflop.characterise import runner
from reflop.characterise.bench import GMIN
from reflop.decks import FIELD
from reflop.ring.circuit import RingError

START_CYCLES = 4                # ring cycles left out while it settles
COUNTED_CYCLES = 8
SPREAD = 0.01                   # the counted periods may differ by this share of their mean
# the ring runs for this many times OpenSTA's period a cycle, so a ring up to that much slower still shows
# its counted cycles
SLOWER = 1.5
# The largest step is a quarter of inv_2's fall transition at a ring stage's load (about 22 ps). On the
# dfxtp_1 ring of 11 stages it put the period 0.1% over a run at 0.5 ps, and each energy within 0.03%.
STEP = 5e-12
WAVES = "waves.txt"
CHAIN_SETTLE = 1e-9             # the chain's input first moves this long after the start
CHAIN_START_CYCLES = 2          # divider cycles left out while its stages settle


def render(name, **fields):
    text = resources.files(__package__).joinpath(name).read_text()
    missing = sorted(set(FIELD.findall(text)) - set(fields))
    if missing:
        raise RingError(f"{name} needs {', '.join(missing)}")
    return FIELD.sub(lambda match: str(fields[match.group(1)]), text)


def common_fields(bench, inverter):
    return {"models": bench.models.resolve(), "inverter": Path(inverter).resolve(),
            "netlist": Path(bench.netlist).resolve(), "gmin": GMIN, "temp": bench.temperature, "vdd": bench.vdd,
            "waves": WAVES}


# running a deck

def read_waves(path):
    """Columns of a wrdata file with one time scale and a header line, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"ngspice wrote no waveforms: {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RingError(f"{path}: {len(lines)} lines, too few for a waveform")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise RingError(f"{path}: the waveform is not a full table under {' '.join(names)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise RingError(f"{path}: a waveform line is not a row of numbers") from None
    if not np.all(np.isfinite(table)):
        raise RingError(f"{path}: the waveform holds a value that is not finite")
    if names[0] != "time" or np.any(np.diff(table[:, 0]) <= 0):
        raise RingError(f"{path}: the first column is not a rising time")
    return {name: table[:, k] for k, name in enumerate(names)}


def run(deck, folder, vectors):
    """Waveforms of the vectors and the CPU seconds of ngspice; the waveform file goes once read."""
    folder = Path(folder)
    try:
        _, _, cpu_seconds = runner.run_deck(deck, folder, [])
    except runner.JobError as error:
        raise RingError(f"ngspice failed in {folder}: {error}") from None
    waves = read_waves(folder / WAVES)
    missing = [name for name in vectors if name not in waves]
    if missing:
        raise RingError(f"{folder / WAVES} lacks {', '.join(missing)}")
    (folder / WAVES).unlink()
    return waves, cpu_seconds


# figures from waveforms

def crossings(times, values, level):
    """(time, edge) of every crossing of the level, each interpolated between the points either side."""
    above = np.asarray(values) >= level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        start, stop = values[k], values[k + 1]
        time = times[k] + (level - start) * (times[k + 1] - times[k]) / (stop - start)
        found.append((float(time), "rise" if stop > start else "fall"))
    return found


def ring_period(rising, where, start=START_CYCLES, counted=COUNTED_CYCLES):
    """(mean, spread, periods) of the counted cycles, those after the start-up ones; the spread is the
    longest less the shortest, as a share of the mean."""
    needed = start + counted + 1
    if len(rising) < needed:
        raise RingError(f"{where}: {len(rising)} rising edges where {needed} are needed, so the ring does not "
                        f"oscillate or is more than {SLOWER:g} times as slow as OpenSTA's period")
    periods = np.diff(np.asarray(rising[start:needed], dtype=float))
    if np.any(periods <= 0):
        raise RingError(f"{where}: the rising edges are not in order")
    mean = float(periods.mean())
    spread = float((periods.max() - periods.min()) / mean)
    if spread > SPREAD:
        longest, shortest = int(periods.argmax()), int(periods.argmin())
        raise RingError(f"{where}: the counted periods spread by {spread * 100:.3f}%, more than "
                        f"{SPREAD * 100:g}% (cycle {start + longest + 1} {periods[longest] * 1e12:.3f} ps, "
                        f"cycle {start + shortest + 1} {periods[shortest] * 1e12:.3f} ps)")
    return mean, spread, [float(value) for value in periods]


def window_charge(times, current, start, stop):
    """Integral of a current from start to stop, by trapezoids, the ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise RingError(f"the window {start:.6g} to {stop:.6g} s is not inside the transient")
    inside = (times > start) & (times < stop)
    points = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(points, times, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def path_delay(waves, nets, edges, levels, start_edge, after, where):
    """Delay from an edge of nets[0] to the first edges[-1] edge of nets[-1] after the time after.

    Walking back from that output edge, the last crossing of each net before the edge of the net after
    it must be of its own edge in edges (start_edge for nets[0]), so the delay is one path through every
    stage. levels gives the crossing level of each net.
    """
    times = waves["time"]
    found = [crossings(times, waves[f"v({net})"], level) for net, level in zip(nets, levels)]
    wanted = [start_edge] + list(edges)
    ends = [time for time, edge in found[-1] if edge == wanted[-1] and time > after]
    if not ends:
        raise RingError(f"{where}: {nets[-1]} has no {wanted[-1]} edge after {after * 1e9:.3f} ns")
    moments = [ends[0]]
    for k in range(len(nets) - 2, -1, -1):
        before = [(time, edge) for time, edge in found[k] if time < moments[0]]
        if not before or before[-1][1] != wanted[k]:
            seen = f"a {before[-1][1]}" if before else "no edge"
            raise RingError(f"{where}: before the {wanted[k + 1]} of {nets[k + 1]} at {moments[0] * 1e9:.4f} ns, "
                            f"{nets[k]} shows {seen} where a {wanted[k]} was expected, so the edge is not one "
                            "path through every stage")
        moments.insert(0, before[-1][0])
    return moments[-1] - moments[0], moments


def chain_width(rise, fall):
    """How long the chain's input holds each level, or a divider's period: until a chain SLOWER times as slow
    as OpenSTA's delays has settled, and CHAIN_SETTLE at least."""
    return max(CHAIN_SETTLE, SLOWER * max(rise, fall))


def stage_delays(moments, width, where):
    """Delay of each stage of a path; each must be under half the width, or its input edge is not told apart."""
    delays = [later - earlier for earlier, later in zip(moments, moments[1:])]
    for k, delay in enumerate(delays):
        if delay >= width / 2:
            raise RingError(f"{where}: stage {k} took {delay * 1e12:.1f} ps, not under half the input's "
                            f"{width * 1e12:.1f} ps, so its input edge is not told apart")
    return delays
