"""The size step: from a requested step in mV per bin to a sized sensor, predicted from the
element models and the characterised energy and leakage of the drawn cells."""

import dataclasses
import json
import math
import os

import numpy as np

from weydroopsizer import corners, data, encoder
from weydroopsizer.elements import ELEMENTS

LAUNCH = "launch_path"
SPINE = "clk_spine"
STAGE = "tdc_clock"
APERTURE = "tdc_latch"
# the bins that load clk_spine's and tdc_clock's clock tracks in their benches
SPINE_BIN = "tdc_bin_l35"
BINS_PER_STAGE = 8

SETTINGS = 64
MAX_STAGES = 64
LEAST_BINS = 4
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}

# supplies: the models hold from 0.9 V, where the tap must still hold
FLOOR_V = 0.9
GRID_V = 0.01
SWEEP_STEP_V = 0.05
WINDOW_HALF_V = 0.1
STEP_AT_V = 1.2
CURRENT_AT = ("ff", 125, 1.2)

# the plan's current budget for the parts not drawn yet, in uA: the encoder at 48 and 64 bins,
# the routes from the bins to the search trees for each bin, and fixed sums
ENCODER_UA = ((48, 65.0), (64, 70.0))
ROUTE_UA_PER_BIN = 25.0 / 64
LOGGER_UA = 55.0
REGISTER_FILE_UA = 55.0
# The drawn encoder's REF input buffer and REF buffer: what they charge each time REF rises, in
# fF, the extracted wiring and the gates' Cox W L of ref_in, REF's buffered net and the two
# buffers' inner nodes (doc/sensor.md, Current by hand). REF rises every other period, as the
# launch polarity alternates.
REF_BUFFERS_FF = 205.1

RANKED = 10
CONDITIONS = ("tap", "step", "polarity", "gap", "span", "top", "current")
GENERATED = "weydroopsizer size"


class SizeError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Request:
    mv_per_bin: float
    vmin: float = 1.0
    vmax: float = 1.5
    max_bins: int = 64
    clock_mhz: float = 100.0
    current_ua: float = 450.0

    @property
    def period_ps(self):
        return 1e6 / self.clock_mhz

    @property
    def setting_ps(self):
        return self.period_ps / SETTINGS


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def spec_limits(path=corners.SPEC):
    """The step row's bounds and the span row's bin count, from the specification."""
    try:
        table = corners.read_spec(path)
    except corners.CornerError as error:
        raise SizeError(str(error)) from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        return {"step_min": float(rows["step_1v2"]["min"]), "step_max": float(rows["step_1v2"]["max"]),
                "span_max": int(rows["span"]["max"])}
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{path}: no step_1v2 or span row with its limits ({error})") from None


def validate(request, limits):
    if not limits["step_min"] <= request.mv_per_bin <= limits["step_max"]:
        raise SizeError(f"--mv-per-bin {request.mv_per_bin:g} lies outside the specification's "
                        f"{limits['step_min']:g} to {limits['step_max']:g} mV/bin at 1.2 V")
    if not (1.0 <= request.vmin <= 1.1 and on_grid(request.vmin, SWEEP_STEP_V)):
        raise SizeError(f"--vmin {request.vmin:g}: 1.0 to 1.1 V in 50 mV steps, above the 0.9 V "
                        f"from which the tap is checked")
    if not (1.3 <= request.vmax <= 1.6 and on_grid(request.vmax, SWEEP_STEP_V)):
        raise SizeError(f"--vmax {request.vmax:g}: 1.3 to 1.6 V in 50 mV steps")
    if not 2 * LEAST_BINS <= request.max_bins <= limits["span_max"]:
        raise SizeError(f"--max-bins {request.max_bins}: {2 * LEAST_BINS} to {limits['span_max']}")
    if not 10 <= request.clock_mhz <= 100:
        raise SizeError(f"--clock-mhz {request.clock_mhz:g}: 10 to 100 MHz, the range over which "
                        f"the sampling pulse fits in the period")
    if not 0 < request.current_ua <= 10000:
        raise SizeError(f"--current-ua {request.current_ua:g}: above 0 and at most 10000 uA")


# element data

@dataclasses.dataclass
class Library:
    corners: tuple
    temperatures: tuple
    models: dict
    energy: dict
    lines: tuple
    bins: tuple


def number(entry, key, where):
    try:
        value = float(entry[key])
    except (KeyError, TypeError, ValueError):
        raise SizeError(f"{where}: no number {key}") from None
    if not math.isfinite(value):
        raise SizeError(f"{where}: {key} is {value}")
    return value


def read_models(path, names, corner_names, temperatures):
    try:
        with open(path) as handle:
            document = json.load(handle)
    except FileNotFoundError:
        raise SizeError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not JSON ({error})") from None
    if not isinstance(document, dict) or not isinstance(document.get("models"), dict):
        raise SizeError(f"{path}: no models table")
    models = {}
    for name in names:
        for corner in corner_names:
            for temperature in temperatures:
                for edge in EDGES:
                    where = f"{path}: {name} {corner} {temperature} C {edge}"
                    try:
                        entry = document["models"][name][corner][f"{temperature:g}"][edge]
                    except (KeyError, TypeError):
                        raise SizeError(f"{where}: no model") from None
                    parameters = tuple(number(entry, key, where) for key in ("k", "vt", "a"))
                    if parameters[1] >= FLOOR_V:
                        raise SizeError(f"{where}: vt {parameters[1]} V is not below {FLOOR_V} V")
                    models[name, corner, temperature, edge] = parameters
    return models


def read_energy(directory, names):
    """Energy in fJ and leakage in nA of each element and edge at the current's corner."""
    corner, temperature, supply = CURRENT_AT
    table = {}
    for name in names:
        try:
            rows = data.read(directory, name)
        except data.DataError as error:
            raise SizeError(str(error)) from None
        for edge in EDGES:
            found = [row for row in rows if (row["corner"], row["temp_c"], row["edge"]) == (corner, temperature, edge)
                     and abs(row["vdd_v"] - supply) < 1e-6]
            if len(found) != 1:
                raise SizeError(f"{directory}: {name} has no {edge} row at {corner}, {temperature} C, "
                                f"{supply} V")
            table[name, edge] = (found[0]["energy_fj"], found[0]["leakage_na"])
    return table


def load(models_path, data_dir, spec_path=corners.SPEC):
    try:
        corner_names = tuple(corners.read_corners(spec_path))
    except corners.CornerError as error:
        raise SizeError(str(error)) from None
    lines = tuple(sorted(name for name, element in ELEMENTS.items() if element.kind == "line"))
    bins = tuple(sorted(name for name, element in ELEMENTS.items() if element.kind == "bin"))
    timed = lines + bins + (LAUNCH, SPINE, APERTURE)
    models = read_models(models_path, timed, corner_names, corners.TEMPERATURES)
    energy = read_energy(data_dir, lines + bins + (LAUNCH, SPINE, STAGE, APERTURE))
    return Library(corner_names, corners.TEMPERATURES, models, energy, lines, bins)


def delay(parameters, supplies):
    k, vt, a = parameters
    return k * supplies / (supplies - vt) ** a


# chains

def senses(first, count, inverting):
    """The input edge of each of `count` stages, the first taking `first`."""
    if not inverting:
        return [first] * count
    return [first if i % 2 == 0 else OTHER[first] for i in range(count)]


def after(first, count, inverting):
    return OTHER[first] if inverting and count % 2 else first


class Lookup:
    """Position in bins of an edge that has had time x[n, c] in the chain, against the capture
    times points[j, c] (bin j captured at points[j + 1]) of each column c. Below the first point
    the position goes on at the first bin's delay, and past the last it stays there. The columns
    are laid end to end, so that one interpolation serves them all."""

    def __init__(self, points):
        self.low, self.high = points[0], points[-1]
        width = float(np.max(self.high - self.low)) + 1.0
        self.base = np.arange(points.shape[1]) * 2 * width
        self.flat = (points - self.low + self.base).T.ravel()
        self.index = np.tile(np.arange(points.shape[0], dtype=float), points.shape[1])
        self.first = points[1] - points[0]

    def __call__(self, x):
        position = np.interp(np.clip(x, self.low, self.high) - self.low + self.base, self.flat, self.index)
        return np.where(x < self.low, (x - self.low) / self.first, position)


@dataclasses.dataclass
class Point:
    """One corner and temperature on the supply grid."""
    corner: str
    temperature: int
    supplies: np.ndarray
    sample: np.ndarray
    launch: dict
    aperture: dict
    stage: dict
    bin: dict
    chain: dict


def point(library, corner, temperature, supplies):
    models = library.models

    def timing(name, edge):
        return delay(models[name, corner, temperature, edge], supplies)

    aperture = {edge: timing(APERTURE, edge) for edge in EDGES}
    stage = {name: {edge: timing(name, edge) for edge in EDGES} for name in library.lines}
    chain, bin_delays = {}, {}
    for name in library.bins:
        bin_delays[name] = {edge: timing(name, edge) for edge in EDGES}
        inverting = ELEMENTS[name].inverting
        for first in EDGES:
            # capture times from the chain's input: bin j's output edge plus the aperture of
            # that edge, with the point one bin delay before bin 0's as position 0
            edges = senses(first, encoder.POSITIONS + 1, inverting)
            delays = np.array([bin_delays[name][edge] for edge in edges])
            out = [after(edge, 1, inverting) for edge in edges]
            captures = np.cumsum(delays, axis=0) + np.array([aperture[edge] for edge in out])
            captures = np.maximum.accumulate(captures, axis=0)
            chain[name, first] = np.vstack([captures[0] - delays[0], captures])
    return Point(corner, temperature, supplies, timing(SPINE, "fall"),
                 {edge: timing(LAUNCH, edge) for edge in EDGES}, aperture, stage, bin_delays, chain)


def line_delays(point, name, first, stages):
    """Arrival at the output of stages 0 to `stages` after OUT, [stage, supply]."""
    inverting = ELEMENTS[name].inverting
    table = np.array([point.stage[name][edge] for edge in senses(first, stages, inverting)])
    return np.vstack([np.zeros_like(point.supplies), np.cumsum(table, axis=0)])


# per line element and point: the tap window for each R, independent of the bins

def tap_window(point, name, request, stages):
    """For R of 0 to `stages`, the least and greatest phase at which the reference latch at
    stage R takes the measured edge at least one set-up before its sampling instant and the
    next edge at least one set-up after it, over the whole supply grid. The latch's set-up is
    its aperture."""
    inverting = ELEMENTS[name].inverting
    least = np.full(stages + 1, -np.inf)
    greatest = np.full(stages + 1, np.inf)
    for edge in EDGES:
        arrival = point.launch[edge] + line_delays(point, name, edge, stages)
        outs = [after(edge, r, inverting) for r in range(stages + 1)]
        setup = np.array([point.aperture[out] for out in outs])
        least = np.maximum(least, np.max(arrival + 2 * setup - point.sample, axis=1))
        greatest = np.minimum(greatest, np.min(request.period_ps + arrival - point.sample, axis=1))
    return least, greatest



# per line element, bin element and point: every line length at once

def reaches(point, line, stages):
    """Time from LAUNCH to the chain's input less the sample path, [length, supply], and for
    each sense the lengths at which the edge enters the chain with it, for each polarity of OUT
    and each length 1 to `stages`."""
    inverting = ELEMENTS[line].inverting
    table = {}
    for edge in EDGES:
        reach = point.launch[edge] + line_delays(point, line, edge, stages)[1:] - point.sample
        firsts = [after(edge, n, inverting) for n in range(1, stages + 1)]
        table[edge] = (reach, {first: np.array([sense == first for sense in firsts]) for first in EDGES})
    return table


def lookups(point, bins, grid):
    """For each sense at the chain's input, the lookup over the columns that figures() reads:
    the sweep, the grid up to just above vmin, the top of the grid, and the grid up to just
    above vmin again for the older edge, whose sense is the other one."""
    same = np.concatenate([grid.sweep, grid.below, [grid.high]])
    return {first: Lookup(np.hstack([point.chain[bins, first][:, same],
                                     point.chain[bins, OTHER[first]][:, grid.below]]))
            for first in EDGES}


def calibrate(point, bins, table, request, index):
    """The least whole setting at which both polarities read code 2 or more at vmin, so that
    code(s - 1) < 2 <= code(s) for the lower of the two; returns the phase of each length."""
    need = np.full(MAX_STAGES, -np.inf)
    for edge in EDGES:
        reach, rows = table[edge]
        capture = np.zeros(MAX_STAGES)
        for first in EDGES:
            capture[rows[first]] = point.chain[bins, first][2, index]
        need = np.maximum(need, reach[:, index] + capture)
    return np.ceil(need / request.setting_ps - 1e-9) * request.setting_ps


def code_zero_gap(measured, older, last):
    """The older edge's separation from the measured one where the measured edge's position
    crosses 0 below grid index `last`, for each length; NaN where it lies below the grid."""
    below = measured[:, :last + 1] <= 0
    found = below.any(axis=1)
    index = last - np.argmax(below[:, ::-1], axis=1)
    index = np.minimum(index, measured.shape[1] - 2)
    rows = np.arange(measured.shape[0])
    k0, k1 = measured[rows, index], measured[rows, index + 1]
    fraction = np.clip(np.where(k1 > k0, -k0 / np.where(k1 > k0, k1 - k0, 1), 0), 0, 1)
    gap = (older[rows, index] + fraction * (older[rows, index + 1] - older[rows, index])
           - (k0 + fraction * (k1 - k0)))
    return np.where(found & below[:, 0], gap, np.nan)


def least_squares_step(supplies, codes):
    """mV per bin from the least-squares slope of codes against supply, per row."""
    centred = supplies - supplies.mean()
    slope = (codes - codes.mean(axis=-1, keepdims=True)) @ centred / (centred @ centred)
    with np.errstate(divide="ignore"):
        return np.where(slope > 0, 1.0 / np.where(slope > 0, slope, 1) * 1000.0, np.inf)


def whole_codes(position, bins=None):
    codes = np.floor(position + 1e-9).clip(min=0)
    return codes if bins is None else codes.clip(max=bins)


# current at ff, 125 C, 1.2 V

def microamps(energy_fj, leakage_na, request):
    supply = CURRENT_AT[2]
    return energy_fj * 1e-15 * request.clock_mhz * 1e6 / supply * 1e6 + leakage_na * 1e-3


def per_period(library, name, request):
    """An element that makes one edge a period, alternating in sense, with its mean leakage."""
    energy = [library.energy[name, edge] for edge in EDGES]
    return microamps(sum(e for e, _ in energy) / 2, sum(leak for _, leak in energy) / 2, request)


def current_items(library, line, stages, bins, count, request):
    """Predicted supply current by item, uA."""
    spine_bin_leak = sum(library.energy[SPINE_BIN, edge][1] for edge in EDGES) / 2
    clock_stages = np.ceil((np.asarray(count) + 1) / BINS_PER_STAGE)
    # the latch's energy when Q takes a new value; its rows' leakage is the whole bin's
    capture = microamps(sum(library.energy[APERTURE, edge][0] for edge in EDGES) / 2, 0.0, request)

    def spine_part(name):
        energy, leakage = library.energy[name, "rise"]
        return microamps(energy, leakage - BINS_PER_STAGE * spine_bin_leak, request)

    (low, low_ua), (high, high_ua) = ENCODER_UA
    return {
        "launch path": per_period(library, LAUNCH, request),
        "delay line": stages * per_period(library, line, request),
        "bins with their latches' captures": count * (per_period(library, bins, request) + capture),
        "reference latch, as one more bin": per_period(library, bins, request) + capture,
        "REF buffers in the encoder": REF_BUFFERS_FF * 1e-15 * CURRENT_AT[2] * request.clock_mhz * 1e6 / 2 * 1e6,
        "CLK buffer, pulse and first spine stage": spine_part(SPINE),
        "further spine stages": (clock_stages - 1) * spine_part(STAGE),
        "allowance: encoder": low_ua + (count - low) * (high_ua - low_ua) / (high - low),
        "allowance: routes to the search trees": ROUTE_UA_PER_BIN * count,
        "allowance: logger": LOGGER_UA,
        "allowance: register file": REGISTER_FILE_UA,
    }


# the search

@dataclasses.dataclass
class Grid:
    supplies: np.ndarray
    sweep: np.ndarray
    low: int
    high: int
    window: np.ndarray
    below: np.ndarray

    @classmethod
    def make(cls, request):
        supplies = np.round(np.arange(FLOOR_V, request.vmax + GRID_V / 2, GRID_V), 2)
        sweep = np.array([i for i, v in enumerate(supplies)
                          if v >= request.vmin - 1e-9 and on_grid(v, SWEEP_STEP_V)])
        low = int(np.argmin(abs(supplies - request.vmin)))
        window = np.array([i for i in sweep if abs(supplies[i] - STEP_AT_V) <= WINDOW_HALF_V + 1e-9])
        return cls(supplies, sweep, low, len(supplies) - 1, window, np.arange(low + 2))


@dataclasses.dataclass
class Pair:
    """Figures of one line element and one bin element for line lengths 1 to MAX_STAGES; each
    worst figure is over every corner and temperature, with the point it is at."""
    line: str
    bins: str
    phase: np.ndarray
    step: np.ndarray
    split: np.ndarray
    split_at: np.ndarray
    span: np.ndarray
    span_at: np.ndarray
    top: np.ndarray
    top_at: np.ndarray
    gap: np.ndarray
    gap_at: np.ndarray
    margin: np.ndarray
    tap: np.ndarray
    current: np.ndarray
    table: dict = None


def figures(point, tables, lookup, bins, request, grid):
    """Positions and the figures of one point, for every line length."""
    phase = calibrate(point, bins, tables, request, grid.low)
    sweep, below = len(grid.sweep), len(grid.below)
    measured, low, later, older = {}, {}, {}, {}
    for edge in EDGES:
        reach, rows = tables[edge]
        other = tables[OTHER[edge]][0]
        x = np.hstack([phase[:, None] - reach[:, grid.sweep],
                       phase[:, None] - reach[:, grid.below],
                       phase[:, None] + request.setting_ps - reach[:, [grid.high]],
                       phase[:, None] + request.period_ps - other[:, grid.below]])
        found = np.empty_like(x)
        for first in EDGES:
            if rows[first].any():
                found[rows[first]] = lookup[first](x[rows[first]])
        measured[edge] = found[:, :sweep]
        low[edge] = found[:, sweep:sweep + below]
        later[edge] = found[:, sweep + below]
        older[edge] = found[:, sweep + below + 1:]
    codes = {edge: whole_codes(measured[edge]) for edge in EDGES}
    lower = np.minimum(codes["rise"], codes["fall"])
    return {
        "phase": phase,
        "measured": measured,
        "codes": codes,
        "lower": lower,
        "split": np.max(abs(measured["rise"] - measured["fall"]), axis=1),
        "span": np.max([codes[e][:, -1] for e in EDGES], axis=0) - lower[:, 0],
        "top": np.max([whole_codes(later[e]) for e in EDGES], axis=0),
        "gap": np.min([code_zero_gap(low[e], older[e], grid.low) for e in EDGES], axis=0),
    }


def worst(values, pick):
    """The worst of values[point, length] over points, and the point it is at."""
    values = np.asarray(values)
    at = pick(values, axis=0)
    return values[at, np.arange(values.shape[1])], at


def pair_figures(library, request, grid, points, line, bins, tables, windows, lookups):
    every = [figures(point, table, lookup, bins, request, grid)
             for point, table, lookup in zip(points, tables, lookups)]
    lengths = np.arange(1, MAX_STAGES + 1)

    # the tap with the widest margin over every point, R from 1 to the line's length
    margin = np.full((MAX_STAGES, MAX_STAGES + 1), np.inf)
    for found, (least, greatest) in zip(every, windows):
        phase = found["phase"][:, None]
        margin = np.minimum(margin, np.minimum(phase - least[None, :], greatest[None, :] - phase))
    margin[:, 0] = -np.inf
    margin[np.arange(MAX_STAGES + 1)[None, :] > lengths[:, None]] = -np.inf
    tap = np.argmax(margin, axis=1)

    typical = [i for i, point in enumerate(points) if point.corner == "tt"]
    window = grid.supplies[grid.window]
    where = {value: i for i, value in enumerate(grid.sweep)}
    columns_in_window = [where[i] for i in grid.window]
    step = np.array([least_squares_step(window, every[i]["lower"][:, columns_in_window]) for i in typical])

    gaps = np.array([found["gap"] for found in every])
    gap, gap_at = worst(np.where(np.isnan(gaps), -np.inf, gaps), np.argmin)
    split, split_at = worst([found["split"] for found in every], np.argmax)
    span, span_at = worst([found["span"] for found in every], np.argmax)
    top, top_at = worst([found["top"] for found in every], np.argmax)
    # the current is the line's stages on top of what the bins bring
    fixed = sum(current_items(library, line, 0, bins, np.arange(request.max_bins + 1), request).values())
    current = fixed[None, :] + lengths[:, None] * per_period(library, line, request)
    return Pair(line, bins, np.array([found["phase"] for found in every]), step, split, split_at, span,
                span_at, top, top_at, gap, gap_at, margin[np.arange(MAX_STAGES), tap], tap, current)


def conditions(pair, request, limits):
    """Pass or fail of each condition, [length, bins], bins from 0 to max_bins."""
    counts = np.arange(request.max_bins + 1)[None, :]
    shape = (MAX_STAGES, request.max_bins + 1)
    step_ok = np.all((pair.step >= limits["step_min"]) & (pair.step <= limits["step_max"]), axis=0)
    table = {
        "tap": np.broadcast_to((pair.margin >= 0)[:, None], shape),
        "step": np.broadcast_to(step_ok[:, None], shape),
        "polarity": np.broadcast_to((pair.split < 1)[:, None], shape),
        "gap": pair.gap[:, None] > counts / 2,
        "span": pair.span[:, None] <= counts - 4,
        "top": pair.top[:, None] <= counts - 1,
        "current": pair.current <= request.current_ua,
    }
    table["span"] = table["span"] & (counts >= LEAST_BINS)
    return table


@dataclasses.dataclass
class Candidate:
    pair: Pair
    stages: int
    bins: int
    failed: tuple

    @property
    def index(self):
        return self.stages - 1

    @property
    def step(self):
        """The step at 1.2 V, tt, 27 C."""
        return float(self.pair.step[1, self.index])

    @property
    def current(self):
        return float(self.pair.current[self.index, self.bins])

    @property
    def tap(self):
        return int(self.pair.tap[self.index])

    def key(self, request):
        return (abs(self.step - request.mv_per_bin), round(self.current, 6), self.bins, self.stages,
                self.pair.line, self.pair.bins)


@dataclasses.dataclass
class Result:
    library: Library
    request: Request
    grid: Grid
    points: list
    pairs: list
    ranking: list
    rejected: list
    failures: dict
    evaluated: int
    covered: int

    @property
    def winner(self):
        return self.ranking[0] if self.ranking else None


def rank(candidates, request):
    """Nearest step at 1.2 V, tt, 27 C first, then the least current, the fewest bins, the
    shortest line, and the element names in alphabetical order."""
    return sorted(candidates, key=lambda candidate: candidate.key(request))


def search(library, request, limits):
    validate(request, limits)
    grid = Grid.make(request)
    points = [point(library, corner, temperature, grid.supplies)
              for corner in library.corners for temperature in library.temperatures]
    if not any(point.corner == "tt" for point in points) or len(library.temperatures) != 3:
        raise SizeError("the step at 1.2 V needs the tt corner at three temperatures")

    chains = {bins: [lookups(point, bins, grid) for point in points] for bins in library.bins}
    pairs, feasible, rejected = [], [], []
    failures = {name: 0 for name in CONDITIONS}
    for line in library.lines:
        tables = [reaches(point, line, MAX_STAGES) for point in points]
        windows = [tap_window(point, line, request, MAX_STAGES) for point in points]
        for bins in library.bins:
            pair = pair_figures(library, request, grid, points, line, bins, tables, windows, chains[bins])
            pairs.append(pair)
            table = pair.table = conditions(pair, request, limits)
            for name in CONDITIONS:
                failures[name] += int(np.sum(~table[name][:, LEAST_BINS:]))
            ok = np.all([table[name] for name in CONDITIONS], axis=0)
            ok[:, :LEAST_BINS] = False
            # a feasible length's fewest bins are its least current; a rejected length is
            # shown at the bins that fail the fewest conditions, the most of them on a tie
            failing = np.sum([~table[name] for name in CONDITIONS], axis=0)
            failing[:, :LEAST_BINS] = len(CONDITIONS) + 1
            fewest = failing.shape[1] - 1 - np.argmin(failing[:, ::-1], axis=1)
            for n in range(MAX_STAGES):
                if ok[n].any():
                    feasible.append(Candidate(pair, n + 1, int(np.argmax(ok[n])), ()))
                else:
                    count = int(fewest[n])
                    rejected.append(Candidate(pair, n + 1, count,
                                              tuple(name for name in CONDITIONS if not table[name][n, count])))
    ranking = rank(feasible, request)
    rejected.sort(key=lambda candidate: (abs(candidate.step - request.mv_per_bin), len(candidate.failed),
                                         candidate.key(request)))
    evaluated = len(pairs) * MAX_STAGES * len(points)
    covered = len(pairs) * sum(n * (request.max_bins - LEAST_BINS + 1) for n in range(1, MAX_STAGES + 1))
    return Result(library, request, grid, points, pairs, ranking, rejected, failures, evaluated, covered)


# what binds a request

def figure(pair, name, n, count, limits):
    """A condition's figure for line length n + 1 and `count` bins, with its limit, as text."""
    if name == "tap":
        return f"tap margin {pair.margin[n]:.0f} ps, at least 0"
    if name == "step":
        return (f"step {', '.join(f'{step:.2f}' for step in pair.step[:, n])} mV/bin at -40, 27 and "
                f"125 C, {limits['step_min']:g} to {limits['step_max']:g}")
    if name == "polarity":
        return f"polarity split {pair.split[n]:.2f} bins, under 1"
    if name == "gap":
        return f"gap {pair.gap[n]:.1f} bins, more than {count / 2:g}"
    if name == "span":
        return f"span {pair.span[n]:.0f} bins, at most {count - 4}"
    if name == "top":
        return f"top code {pair.top[n]:.0f}, at most {count - 1}"
    return f"current {pair.current[n, count]:.1f} uA"


def closeness(pair, name, n, count, request, limits):
    """How far a figure misses its limit, in the figure's own unit; 0 or less is met."""
    if name == "tap":
        return -pair.margin[n]
    if name == "step":
        steps = pair.step[:, n]
        return max(np.max(limits["step_min"] - steps), np.max(steps - limits["step_max"]))
    if name == "polarity":
        return pair.split[n] - 1
    if name == "gap":
        return count / 2 - pair.gap[n]
    if name == "span":
        return pair.span[n] - (count - 4)
    if name == "top":
        return pair.top[n] - (count - 1)
    return pair.current[n, count] - request.current_ua


def alone(result, limits):
    """For each condition, the candidate that misses it least among those that meet every other
    condition: (miss, pair, length index, bins), or None."""
    best = {}
    for pair in result.pairs:
        for name in CONDITIONS:
            others = np.all([pair.table[other] for other in CONDITIONS if other != name], axis=0)
            others[:, :LEAST_BINS] = False
            for n, count in zip(*np.nonzero(others)):
                miss = closeness(pair, name, n, count, result.request, limits)
                if name not in best or miss < best[name][0]:
                    best[name] = (miss, pair, int(n), int(count))
    return best


def binding(result, limits):
    """The condition that binds the request, as a sentence, or None when the request holds."""
    request = result.request
    winner = result.winner
    if winner is None:
        best = alone(result, limits)
        if not best:
            common = max(CONDITIONS, key=lambda name: result.failures[name])
            return (f"no candidate meets every condition, and none misses only one; {common} fails "
                    f"most often ({result.failures[common]} candidates)")
        name, (miss, pair, n, count) = min(best.items(), key=lambda item: (item[1][0], item[0]))
        return (f"no candidate meets every condition; with the others met, {name} binds: "
                f"{figure(pair, name, n, count, limits)} at best ({pair.line}, {n + 1} stages, "
                f"{pair.bins}, {count} bins)")
    steps = [candidate.step for candidate in result.ranking]
    if min(steps) <= request.mv_per_bin <= max(steps):
        return None
    nearer = [candidate for candidate in result.rejected
              if abs(candidate.step - request.mv_per_bin) < abs(winner.step - request.mv_per_bin)]
    side = "finer" if request.mv_per_bin < min(steps) else "coarser"
    if not nearer:
        return f"the request is {side} than any candidate gives; the nearest that holds is {winner.step:.2f} mV/bin"
    # of the line lengths nearer the request, those that fail the fewest conditions show what binds
    fewest = min(len(candidate.failed) for candidate in nearer)
    closest = [candidate for candidate in nearer if len(candidate.failed) == fewest]
    counts = {name: sum(name in candidate.failed for candidate in closest) for name in CONDITIONS}
    names = [name for name in CONDITIONS if counts[name] == max(counts.values())]
    first = closest[0]
    return (f"the request is {side} than what holds; the nearest that holds is {winner.step:.2f} mV/bin. "
            f"{' and '.join(names)} {'binds' if len(names) == 1 else 'bind'}: of the {len(nearer)} line lengths "
            f"nearer the request, {len(closest)} fail only {fewest} condition{'s' if fewest > 1 else ''}, and "
            f"{counts[names[0]]} of those fail {'it' if len(names) == 1 else 'them'}; the nearest, "
            f"{first.pair.line} x {first.stages} with {first.pair.bins} x {first.bins} at {first.step:.2f} mV/bin, "
            f"has {'; '.join(figure(first.pair, name, first.index, first.bins, limits) for name in first.failed)}")


# the winner in full, worked supply by supply

def position_at(point, line, stages, bins, phase, edge, index):
    """The measured edge's position in the chain at one grid supply, worked bin by bin: the
    count of latches whose bin output, plus its aperture, arrives by the close of the pulse, and
    between whole counts the fraction of the last interval."""
    line_inverting, bin_inverting = ELEMENTS[line].inverting, ELEMENTS[bins].inverting
    time = -phase + point.launch[edge][index]
    sense = edge
    for _ in range(stages):
        time += point.stage[line][sense][index]
        sense = after(sense, 1, line_inverting)

    first = point.bin[bins][sense][index]
    captures = []
    for _ in range(encoder.POSITIONS + 1):
        time += point.bin[bins][sense][index]
        sense = after(sense, 1, bin_inverting)
        captures.append(time + point.aperture[sense][index])
    captures = np.maximum.accumulate(captures)

    close = point.sample[index]
    previous = captures[0] - first
    if close < previous:
        return (close - previous) / first
    for j, capture in enumerate(captures):
        if close < capture:
            return j + (close - previous) / (capture - previous)
        previous = capture
    return float(len(captures))


def rounded(value, places=2):
    return None if value is None or not math.isfinite(value) else round(float(value), places)


def windows(request):
    """Centres of the 200 mV windows whose steps the sweep reads."""
    count = round((request.vmax - request.vmin - 2 * WINDOW_HALF_V) / 0.1) + 1
    return [round(request.vmin + WINDOW_HALF_V + 0.1 * i, 2) for i in range(count)]


def correction(grid, lower, bins):
    """The supply in mV at the middle of each code's interval, from the lower polarity's
    position on the whole grid; None where the interval leaves the grid."""
    table = []
    for code in range(bins + 1):
        crossings = []
        for level in (code, code + 1):
            above = np.nonzero(lower >= level)[0]
            if len(above) == 0 or above[0] == 0:
                crossings.append(None)
                continue
            i = above[0]
            fraction = (level - lower[i - 1]) / (lower[i] - lower[i - 1])
            crossings.append(grid.supplies[i - 1] + fraction * GRID_V)
        table.append(None if None in crossings else round(float(500 * (crossings[0] + crossings[1])), 1))
    # code 0 is every supply below code 1's, and code M every supply above the top bin's
    table[0] = table[-1] = None
    return table


def describe(result, limits, command):
    request, grid, winner = result.request, result.grid, result.winner
    pair, n = winner.pair, winner.index
    sweep = [float(v) for v in grid.supplies[grid.sweep]]
    centres = windows(request)
    points = {}
    for i, point in enumerate(result.points):
        phase = float(pair.phase[i, n])
        every = {edge: np.array([position_at(point, pair.line, winner.stages, pair.bins, phase, edge, j)
                                 for j in range(len(grid.supplies))]) for edge in EDGES}
        lower_curve = np.minimum(every["rise"], every["fall"])
        codes = {edge: [int(c) for c in whole_codes(every[edge][grid.sweep], winner.bins)] for edge in EDGES}
        lower = np.minimum(codes["rise"], codes["fall"])
        steps = {}
        for centre in centres:
            inside = [k for k, v in enumerate(sweep) if abs(v - centre) <= WINDOW_HALF_V + 1e-9]
            steps[f"{centre:.2f}"] = rounded(least_squares_step(np.array(sweep)[inside],
                                                                lower[inside].astype(float)), 2)
        points.setdefault(point.corner, {})[f"{point.temperature:g}"] = {
            "setting": int(round(phase / request.setting_ps)) % SETTINGS,
            "phase_ps": rounded(phase, 2),
            "codes": {"rise": codes["rise"], "fall": codes["fall"], "lower": [int(c) for c in lower]},
            "steps_mv_per_bin": steps,
            "correction_mv": correction(grid, lower_curve, winner.bins),
        }
    items = current_items(result.library, pair.line, winner.stages, pair.bins, winner.bins, request)

    def at(index):
        point = result.points[int(index)]
        return f"{point.corner}, {point.temperature:g} C"

    return {
        "generated_by": command,
        "note": "generated by weydroopsizer size from data/models.json and data/characterisation; "
                "run it again rather than edit this file",
        "request": dataclasses.asdict(request),
        "sensor": {
            "line_element": pair.line,
            "line_stages": winner.stages,
            "reference_tap": winner.tap,
            "line_l_um": ELEMENTS[pair.line].length_um,
            "bin_element": pair.bins,
            "bin_wn_um": ELEMENTS[pair.bins].width_um,
            "bin_wp_um": round(2 * ELEMENTS[pair.bins].width_um, 2),
            "bin_l_um": ELEMENTS[pair.bins].length_um,
            "bins": winner.bins,
        },
        "binding": binding(result, limits),
        "figures": {
            "step_mv_per_bin_1v2_tt": {f"{t:g}": rounded(step) for t, step in
                                       zip(corners.TEMPERATURES, pair.step[:, n])},
            "polarity_split_bins": rounded(pair.split[n], 3),
            "polarity_split_at": at(pair.split_at[n]),
            "gap_bins": rounded(pair.gap[n]),
            "gap_at": at(pair.gap_at[n]),
            "gap_limit_bins": winner.bins / 2,
            "span_bins": int(pair.span[n]),
            "span_at": at(pair.span_at[n]),
            "span_limit_bins": winner.bins - 4,
            "top_code": int(pair.top[n]),
            "top_at": at(pair.top_at[n]),
            "tap_margin_ps": rounded(pair.margin[n], 1),
        },
        "current_ua": {
            "at": f"{CURRENT_AT[0]}, {CURRENT_AT[1]} C, {CURRENT_AT[2]} V, {request.clock_mhz:g} MHz",
            "items": {name: rounded(float(value)) for name, value in items.items()},
            "total": rounded(float(sum(items.values()))),
        },
        "sweep_v": sweep,
        "points": points,
        "ranking": [row(candidate) for candidate in result.ranking[:RANKED]],
        "search": {
            "element_pairs": len(result.pairs),
            "line_lengths": MAX_STAGES,
            "corner_temperature_points": len(result.points),
            "feasible_line_lengths": len(result.ranking),
            "failures": result.failures,
        },
    }


def row(candidate):
    pair, n = candidate.pair, candidate.index
    return {"line_element": pair.line, "line_stages": candidate.stages, "reference_tap": candidate.tap,
            "bin_element": pair.bins, "bins": candidate.bins,
            "step_mv_per_bin_tt_27": rounded(candidate.step), "current_ua": rounded(candidate.current, 1),
            "gap_bins": rounded(pair.gap[n], 1), "span_bins": int(pair.span[n]),
            "polarity_split_bins": rounded(pair.split[n], 2)}


def write(path, document):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path + ".new", "w") as handle:
        json.dump(document, handle, indent=1)
        handle.write("\n")
    os.replace(path + ".new", path)


# the report's two figures

def plots(result, document, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(folder, exist_ok=True)
    request, winner = result.request, result.winner
    sweep = document["sweep_v"]
    colours = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
    figure, axes = plt.subplots(1, len(result.library.corners), figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, result.library.corners):
        for temperature in result.library.temperatures:
            codes = document["points"][corner][f"{temperature:g}"]["codes"]
            colour = colours.get(temperature, "black")
            axis.plot(sweep, codes["rise"], "o-", color=colour, linewidth=1, markersize=2,
                      label=f"{temperature:g} C, OUT rising")
            axis.plot(sweep, codes["fall"], "x--", color=colour, linewidth=1, markersize=3,
                      label=f"{temperature:g} C, OUT falling")
        axis.axhline(winner.bins, color="grey", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("VDD (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("predicted code")
    axes[-1].legend(fontsize=6)
    figure.suptitle(f"{winner.pair.line} x {winner.stages}, tap {winner.tap}, {winner.pair.bins} x {winner.bins}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "size_codes.png"), dpi=72, metadata={"Software": GENERATED})
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for number, bins in enumerate(result.library.bins):
        colour = f"C{number}"
        chosen = [candidate for candidate in result.ranking if candidate.pair.bins == bins]
        if chosen:
            axis.plot([candidate.current for candidate in chosen], [candidate.step for candidate in chosen],
                      "o", color=colour, markersize=3, label=bins)
        # those that meet every condition but the current, at their fewest bins
        costly = []
        for pair in result.pairs:
            if pair.bins != bins:
                continue
            others = np.all([pair.table[name] for name in CONDITIONS if name != "current"], axis=0)
            others[:, :LEAST_BINS] = False
            for n in np.nonzero(others.any(axis=1) & ~np.any(others & pair.table["current"], axis=1))[0]:
                costly.append((pair.current[n, np.argmax(others[n])], pair.step[1, n]))
        if costly:
            axis.plot(*zip(*costly), "o", color=colour, markersize=3, fillstyle="none")
    axis.axvline(request.current_ua, color="grey", linewidth=0.8, label="current limit; hollow: over it")
    axis.axhline(request.mv_per_bin, color="black", linewidth=0.8, linestyle=":", label="request")
    axis.plot([winner.current], [winner.step], "*", color="black", markersize=12, label="winner")
    axis.set_xlabel("predicted current at ff, 125 C, 1.2 V (uA)")
    axis.set_ylabel("step at 1.2 V, tt, 27 C (mV/bin)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "size_step_current.png"), dpi=72, metadata={"Software": GENERATED})
    plt.close(figure)


def summary(result, document):
    request, winner = result.request, result.winner
    lines = [f"requested {request.mv_per_bin:g} mV/bin at 1.2 V, tt, 27 C"]
    if document["binding"]:
        lines.append(document["binding"])
    lines += ["", "rank  line element     N   R  bin element        M   mV/bin   uA      gap   span  split"]
    for place, candidate in enumerate(result.ranking[:RANKED], 1):
        pair, n = candidate.pair, candidate.index
        lines.append(f"{place:>4}  {pair.line:<14} {candidate.stages:>3} {candidate.tap:>3}  {pair.bins:<16} "
                     f"{candidate.bins:>3} {candidate.step:>8.2f} {candidate.current:>6.1f} {pair.gap[n]:>6.1f} "
                     f"{pair.span[n]:>5.0f} {pair.split[n]:>6.2f}")
    lines += ["", "rejected candidates by the condition they fail (a candidate may fail several): "
              + ", ".join(f"{name} {result.failures[name]}" for name in CONDITIONS),
              "the rejected line lengths nearest the request, each at its bin count that fails fewest:"]
    for candidate in result.rejected[:RANKED]:
        lines.append(f"      {candidate.pair.line} x {candidate.stages}, {candidate.pair.bins} x {candidate.bins}, "
                     f"{candidate.step:.2f} mV/bin: {', '.join(candidate.failed)}")
    figures = document["figures"]
    lines += ["", f"winner: {winner.pair.line} x {winner.stages}, tap {winner.tap}, {winner.pair.bins} x "
              f"{winner.bins}, {winner.step:.2f} mV/bin, {document['current_ua']['total']:.1f} uA; gap "
              f"{figures['gap_bins']} bins ({figures['gap_at']}), span {figures['span_bins']} "
              f"({figures['span_at']})"]
    return "\n".join(lines)
