"""The encoder's bench: tdc_encoder driven as the sampling latches drive it, against the model.

Signoff runs it once for each corner, temperature and supply, with the block's extracted netlist.
At 1.2 V it measures the supply current, at any other supply the codes. The stage registers are
clocked from the CLK buffer, so CK rises at each CLK edge, before the next pulse opens the latches,
and each sample's pattern settles on T and REF at the latches' CLK to Q after that edge
(data/latch_clk_q.csv).

    python3 benches/encoder.py                  under signoff, from the project's root
    python3 benches/encoder.py --codes FILE     post-processing alone, on a run's waveforms
    python3 benches/encoder.py --current FILE
"""

import argparse
import csv
import json
import os
import re
import subprocess
import sys

from latch_check import WaveformError, read, value_at
from weydroopsizer import encoder
from weydroopsizer.elements import ELEMENTS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "sizing", "droop_sensor.json")
CLK_Q_TABLE = os.path.join(ROOT, "data", "latch_clk_q.csv")
CELL = "tdc_encoder"
CODE_BITS = 7

PERIOD = 10e-9
START = 1e-9
RAMP = 50e-12
# CODE is read this long before the fourth CK edge after its sample
READ_AHEAD = 100e-12
# CK edges from a sample to its code
PIPELINE = 3
CURRENT_VDD = 1.2

# a CODE bit is read as settled only outside the middle of the supply
LOW, HIGH = 0.2, 0.8

# solver settings, checked against a 5 ps step at default tolerances (doc/ci_budget.md)
STEP = "50p"
MAX_STEP = "1n"
OPTIONS = "reltol=1e-3"


class BenchError(Exception):
    pass


# The error run: (measured edge, older edge, REF, what the move from the sample before exercises).
# An edge is the first bin not passed, an older edge the first bin passed again (None: beyond the
# chain), and a bubble marks one bin above the edge as passed. Position p of the search is bin
# p - 5, so "p 31 to 32" is the edge moving from bin 26 to 27.
INITIAL = (10, None, 1)
SAMPLES = (
    (43, None, 1, "many bins up, p 15 to 48: both first-stage bits and every window position flip"),
    (42, None, 1, "one bin down, p 48 to 47: level 2 and every bit below it flip"),
    (26, 52, 0, "16 bins down with REF flipping, so every T flips, older edge in the chain"),
    (27, 53, 0, "one bin up, p 31 to 32: level 1 and every bit below it flip"),
    (18, 44, 1, "9 bins down, REF flips"),
    (19, 45, 1, "one bin up, p 23 to 24: level 3 and every bit below it flip"),
    (23, None, 1, "4 bins up, older edge leaves the chain"),
    (22, 48, 0, "one bin down, p 28 to 27: level 4 and every bit below it flip, REF flips"),
    (25, 51, 0, "3 bins up"),
    (24, 50, 0, "one bin down, p 30 to 29: level 5 and level 6 flip"),
    (0, 26, 1, "underflow: bin 0 not passed while the search reads ones from bin 26 up"),
    (53, None, 1, "53 bins up to the last bin, M - 1"),
    (54, None, 0, "overflow: every bin passed, p 58 to 59, level 6 alone flips, REF flips"),
    (19, None, 1, "bubble: bin 20 passed above the edge at bin 19, read at level 5"),
    (10, 36, 1, "10 bins down"),
    (11, 37, 1, "one bin up, p 15 to 16: level 2 and every bit below it flip"),
)
BUBBLE_SAMPLE = 13

# the current run: the edge held at one bin, REF and every T flipping each period, first at one
# bin then at the other; each is averaged over two periods once the pipeline holds its samples
CURRENT_EDGES = (27, 51)
CURRENT_SAMPLES = 5
CURRENT_PERIODS = 2


def design(path=SIZING):
    """Bins, whether they invert, and the parity of REF against bin 0, from the sizing."""
    try:
        with open(path) as handle:
            sensor = json.load(handle)["sensor"]
        line, bins = ELEMENTS[sensor["line_element"]], ELEMENTS[sensor["bin_element"]]
        parity = (sensor["line_stages"] - sensor["reference_tap"]) % 2 if line.inverting else 0
        return sensor["bins"], bins.inverting, parity
    except (OSError, KeyError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


def compared(edge, older, bins, bubble=False):
    """1 where a bin has passed: below the measured edge, and from the older edge on."""
    pattern = [1 if j < edge or (older is not None and j >= older) else 0 for j in range(bins)]
    if bubble:
        pattern[edge + 1] = 1
    return pattern


def latches(pattern, ref, inverting, parity):
    return [passed ^ ref ^ (j % 2 if inverting else 0) ^ parity for j, passed in enumerate(pattern)]


def error_samples(bins, inverting, parity):
    """(latches, REF) of the initial state and of each sample, and each sample's model code."""
    def inputs(edge, older, ref, bubble=False):
        return latches(compared(edge, older, bins, bubble), ref, inverting, parity), ref

    for edge, older, _, _ in SAMPLES:
        if older is not None and older - edge < encoder.least_gap(bins):
            raise BenchError(f"the older edge at bin {older} is nearer the edge at {edge} than the least gap")
    states = [inputs(*INITIAL)]
    states += [inputs(edge, older, ref, k == BUBBLE_SAMPLE) for k, (edge, older, ref, _) in enumerate(SAMPLES)]
    codes = [encoder.code_from_latches(q, ref, bins, inverting, parity) for q, ref in states[1:]]
    return states, codes


def current_samples(bins, inverting, parity):
    states = [(latches(compared(CURRENT_EDGES[0], None, bins), 0, inverting, parity), 0)]
    for edge in CURRENT_EDGES:
        for k in range(CURRENT_SAMPLES):
            ref = 1 - states[-1][1]
            states.append((latches(compared(edge, None, bins), ref, inverting, parity), ref))
    return states


def edge_time(sample):
    return START + sample * PERIOD


def read_times(count):
    """When each sample's code is read: just before the fourth CK edge after the sample."""
    return [edge_time(k + PIPELINE + 1) - READ_AHEAD for k in range(count)]


def current_windows():
    """Whole periods, one of each REF, after the pipeline holds each edge's first sample."""
    windows = []
    for segment in range(len(CURRENT_EDGES)):
        first = segment * CURRENT_SAMPLES + PIPELINE
        windows.append((edge_time(first), edge_time(first + CURRENT_PERIODS)))
    return windows


def clk_q(corner, temp, vdd, path=CLK_Q_TABLE):
    """The latch's CLK to Q rise and fall at one point, in s. A missing point stops the bench."""
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for row in rows:
        try:
            if row["corner"] == corner and float(row["temp"]) == temp and abs(float(row["vdd"]) - vdd) < 1e-6:
                return float(row["rise_ps"]) * 1e-12, float(row["fall_ps"]) * 1e-12
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: a row it cannot read: {row}") from None
    raise BenchError(f"{path}: no CLK to Q at {corner}, {temp:g} C, {vdd:g} V; run benches/latch_clk_q_table.py")


def seconds(t):
    return f"{t * 1e9:.4f}n"


def pwl(levels, times, vdd):
    """A source stepping through levels (0 or 1), each change a ramp centred on its time."""
    points = [(0.0, levels[0])]
    for level, (rise, fall) in zip(levels[1:], times):
        if level != points[-1][1]:
            centre = rise if level else fall
            points += [(centre - RAMP / 2, points[-1][1]), (centre + RAMP / 2, level)]
    if len(points) == 1:
        return f"{vdd * levels[0]:g}"
    return "pwl(" + " ".join(f"{seconds(t)} {vdd * level:g}" for t, level in points) + ")"


def ports(netlist):
    """The block's ports in the order of its .subckt line."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", text)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit {CELL}")
    return match[1].split()


def deck(title, header, netlist, states, vdd, rise, fall, stop, saved):
    names = ports(netlist)
    bins = len(states[0][0])
    expected = {f"T{j}" for j in range(bins)} | {"REF", "CK", "VDD", "VSS"} | {f"CODE{b}" for b in range(CODE_BITS)}
    if {name.upper() for name in names} != expected:
        raise BenchError(f"{netlist}: the ports of {CELL} are not T0 to T{bins - 1}, REF, CK, CODE0 to CODE{CODE_BITS - 1}, VDD, VSS")
    # a sample's inputs move at the latches' CLK to Q after its CLK edge
    times = [(edge_time(k) + rise, edge_time(k) + fall) for k in range(len(states) - 1)]
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0"]
    ck = ["0 0"]
    for k in range(int(stop / PERIOD) + 1):
        at = edge_time(k)
        ck += [f"{seconds(at - RAMP / 2)} 0", f"{seconds(at + RAMP / 2)} {vdd:g}",
               f"{seconds(at + PERIOD / 2 - RAMP / 2)} {vdd:g}", f"{seconds(at + PERIOD / 2 + RAMP / 2)} 0"]
    lines.append(f"vck ck 0 pwl({' '.join(ck)})")
    lines.append(f"vref ref 0 {pwl([ref for _, ref in states], times, vdd)}")
    for j in range(bins):
        lines.append(f"vt{j} t{j} 0 {pwl([q[j] for q, _ in states], times, vdd)}")
    lines.append(f"xdut {' '.join(name.lower() for name in names)} {CELL}")
    lines += [f".options {OPTIONS}", ".save " + " ".join(saved), ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {STEP} {seconds(stop)} 0 {MAX_STEP}",
              f"wrdata waves.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_code(columns, at, vdd):
    """The code on CODE0 to CODE6 at one instant, or None if a bit sits between the levels."""
    code = 0
    for bit in range(CODE_BITS):
        volts = value_at(columns["time"], columns[f"v(code{bit})"], at)
        if LOW * vdd < volts < HIGH * vdd:
            return None
        code |= (volts >= HIGH * vdd) << bit
    return code


def count_errors(columns, expected):
    """(errors, checks, codes read): each sample's code against the model's."""
    for bit in range(CODE_BITS):
        if f"v(code{bit})" not in columns:
            raise WaveformError(f"no column v(code{bit})")
    vdd = columns["v(vdd)"][0]
    read = [read_code(columns, at, vdd) for at in read_times(len(expected))]
    errors = sum(code != model for code, model in zip(read, expected))
    return errors, len(expected), read


def supply_current(columns, windows):
    """Mean current from VDD in A over the windows, each a whole number of periods."""
    time, current = columns["time"], [-i for i in columns["i(vdd)"]]
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise WaveformError(f"the run ends at {time[-1]:.4g} s, before {windows[-1][1]:.4g} s")
    means = []
    for start, end in windows:
        charge = 0.0
        for k in range(1, len(time)):
            a, b = max(time[k - 1], start), min(time[k], end)
            if b <= a:
                continue
            fa = value_at(time, current, a) if a > time[k - 1] else current[k - 1]
            fb = value_at(time, current, b) if b < time[k] else current[k]
            charge += (fa + fb) / 2 * (b - a)
        means.append(charge / (end - start))
    return means


def worst(currents):
    if not currents:
        raise WaveformError("no current measured")
    return max(currents)


def simulate(folder, text):
    with open(os.path.join(folder, "encoder.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", "encoder.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "encoder.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    trouble = [line for line in done.stdout.splitlines() + done.stderr.splitlines()
               if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed in {folder}: {(trouble or [f'exit code {done.returncode}'])[0]}")
    return os.path.join(folder, "waves.txt")


def environment():
    try:
        point = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd", "temp")}
        return point | {"vdd": float(point["vdd"]), "temp": float(point["temp"])}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff runs this bench") from None
    except ValueError as error:
        raise BenchError(str(error)) from None


def run():
    point = environment()
    bins, inverting, parity = design()
    rise, fall = clk_q(point["corner"], point["temp"], point["vdd"])
    title = f"tdc_encoder at {point['corner']}, {point['temp']:g} C, {point['vdd']:g} V"
    codes = [f"v(code{bit})" for bit in range(CODE_BITS)]
    if abs(point["vdd"] - CURRENT_VDD) < 1e-6:
        states = current_samples(bins, inverting, parity)
        stop = edge_time(len(states) - 1)
        text = deck(title + ", supply current", point["header"], point["netlist"], states, point["vdd"],
                    rise, fall, stop, ["v(vdd)", "i(vdd)"] + codes)
        means = supply_current(read(simulate(point["dir"], text), ("time", "i(vdd)")), current_windows())
        for edge, mean in zip(CURRENT_EDGES, means):
            print(f"encoder_current_edge{edge}_ua = {mean * 1e6:.3f}")
        print(f"encoder_current_ua = {worst(means) * 1e6:.3f}")
        return
    states, expected = error_samples(bins, inverting, parity)
    stop = read_times(len(expected))[-1] + READ_AHEAD
    text = deck(title + ", codes", point["header"], point["netlist"], states, point["vdd"], rise, fall, stop,
                ["v(vdd)"] + codes)
    report(read(simulate(point["dir"], text), ("time", "v(vdd)")), expected)


def report(columns, expected):
    errors, checks, read_codes = count_errors(columns, expected)
    for k, (code, model) in enumerate(zip(read_codes, expected)):
        if code != model:
            print(f"sample {k}: CODE {'unsettled' if code is None else code}, model {model}", file=sys.stderr)
    print(f"encoder_errors = {errors}")
    print(f"encoder_checks = {checks}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", help="count the errors in this waveform file of an error run")
    parser.add_argument("--current", help="the supply current from this waveform file of a current run")
    args = parser.parse_args()
    try:
        if args.codes:
            _, expected = error_samples(*design())
            report(read(args.codes, ("time", "v(vdd)")), expected)
        elif args.current:
            means = supply_current(read(args.current, ("time", "i(vdd)")), current_windows())
            print(f"encoder_current_ua = {worst(means) * 1e6:.3f}")
        else:
            run()
    except (BenchError, WaveformError, encoder.EncoderError) as error:
        print(f"encoder: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
