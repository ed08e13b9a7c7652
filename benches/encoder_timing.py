"""Times every stage of tdc_encoder on its schematic or extracted netlist (run by hand).

Usage, after make netlists (and signoff extract signoff/droop_monitor.toml tdc_encoder):
    PYTHONPATH=cells:src python3 benches/encoder_timing.py --corner ss --temp -40 --vdd 1.0 \
        --latch-q 2.84 --setup 0.389 --hold 0.027 --extracted
"""

import argparse
import os
import subprocess
import sys

import latch_check
from latch_check import read, value_at
from tdc_encoder import CODE_BITS, sizing_encoder
from weydroopsizer import corners, encoder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("inv", "nand2", "nor2", "xor2", "mux2", "sel_buf", "dff", "tdc_encoder")
PERIOD = 10.0
EDGE = 0.05
STAGES = (23, 17, 7)
# the largest internal step; quiet stretches of a period step fast
MAX_STEP = "0.5n"
# how long after a capture edge a later stage's late input is still counted, ns
LATE = 0.2

# Samples as (measured edge, older edge, REF). The edge is the count of bins passed, the older
# edge the first bin it has reached (None beyond the chain), and REF alternates as the launch
# polarity does. Between them every found bit flips, the window moves by many bins and by one,
# and both end rules are taken and left.
SAMPLES = [(10, None, 1), (43, None, 0), (2, 40, 1), (51, None, 0), (26, None, 1), (27, None, 0),
           (0, 30, 1), (54, None, 0), (53, None, 1), (20, 50, 0), (36, None, 1), (5, 35, 0)]


class TimingError(Exception):
    pass


def latches(bins, edge, older, ref):
    """The latches' Q for a sample: 1 where an edge has passed, read as the hardware does."""
    passed = [1 if j < edge or (older is not None and j >= older) else 0 for j in range(bins)]
    return [p ^ ref ^ (j % 2) for j, p in enumerate(passed)]


def registers(block):
    """Each stage's register D nets in the order the generator makes them, ports left out."""
    nets = [pins["D"] for _, cell, pins in block.instances if cell == "dff"]
    if len(nets) != sum(STAGES):
        raise TimingError(f"{len(nets)} registers, expected {sum(STAGES)}")
    groups, start = [], 0
    for count in STAGES:
        groups.append(nets[start:start + count])
        start += count
    return groups


def probe(net):
    """A register input as ngspice names it: a port at the top level, else inside the block."""
    if net == "REF" or (net.startswith("T") and net[1:].isdigit()):
        return f"v({net.lower()})"
    return f"v(xenc.{net})"


def pwl(values, times, vdd):
    points = [f"0 {vdd * values[0]}"]
    for previous, value, time in zip(values, values[1:], times[1:]):
        if value != previous:
            points += [f"{time}n {vdd * previous}", f"{time + EDGE:.3f}n {vdd * value}"]
    return f"pwl({' '.join(points)})"


def deck(args, design, watched):
    process, res, cap = corners.read_corners(os.path.join(ROOT, corners.SPEC))[args.corner]
    bins = design.bins
    samples = [latches(bins, edge, older, ref) + [ref] for edge, older, ref in SAMPLES]
    times = [n * PERIOD + args.latch_q for n in range(len(SAMPLES))]
    lines = [f"* tdc_encoder stages at {args.corner}, {args.temp} C, {args.vdd} V",
             corners.header(process, res, cap, os.environ["PDK_ROOT"]), f".temp {args.temp}"]
    if args.extracted:
        lines.append(f".include {os.path.join(ROOT, 'build', 'extracted', 'tdc_encoder.spice')}")
    else:
        lines += [f".include {os.path.join(ROOT, 'build', 'netlist', cell + '.spice')}" for cell in CELLS]
    lines += [f"vdd vdd 0 {args.vdd}", "vss vss 0 0"]
    for j in range(bins + 1):
        name = f"t{j}" if j < bins else "ref"
        lines.append(f"v{name} {name} 0 {pwl([sample[j] for sample in samples], times, args.vdd)}")
    stop = (len(SAMPLES) + 3) * PERIOD + args.ck + 1.0
    rises = [(n + 1) * PERIOD + args.ck for n in range(len(SAMPLES) + 3)]
    clock = " ".join(f"{t:.3f}n 0 {t + EDGE:.3f}n {args.vdd} {t + PERIOD / 2:.3f}n {args.vdd} "
                     f"{t + PERIOD / 2 + EDGE:.3f}n 0" for t in rises)
    # The 1 ohm keeps the step control off the source's branch current, which stalled runs at
    # a CK edge.
    lines += [f"vck ck_source 0 pwl(0 0 {clock})", "rck ck_source ck 1"]
    pins = [f"t{j}" for j in range(bins)] + ["ref", "ck"] + [f"code{bit}" for bit in range(CODE_BITS)]
    lines.append(f"xenc {' '.join(pins)} vdd vss tdc_encoder")
    vectors = " ".join(probe(net) for net in watched) + " " + " ".join(
        f"v(code{bit})" for bit in range(CODE_BITS))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {args.step}p {stop:.3f}n 0 {MAX_STEP}", f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path, names):
    """Time in ns and each watched net's wave, from the run's wrdata file."""
    vectors = {name: probe(name) if not name.startswith("code") else f"v({name})" for name in names}
    columns = read(path, required=("time", *vectors.values()))
    return [t * 1e9 for t in columns["time"]], {name: columns[vector] for name, vector in vectors.items()}


def crossings(time, wave, level):
    return sorted(latch_check.crossings(time, wave, level, True) + latch_check.crossings(time, wave, level, False))


def measure(args, groups, time, waves):
    """For each stage, the latest settling after its launch and the earliest change after its
    capture edge, over every capture edge of the run."""
    half = args.vdd / 2
    table = []
    for stage, nets in enumerate(groups):
        settle, change = None, None
        for n in range(len(SAMPLES)):
            capture = (n + 1 + stage) * PERIOD + args.ck
            launch = n * PERIOD + args.latch_q if stage == 0 else capture - PERIOD
            # A late input is looked for up to the next sample's launch, or for a later stage
            # until shortly after the capture edge, before any register can have moved.
            end = launch + PERIOD if stage == 0 else capture + LATE
            for net in nets:
                edges = crossings(time, waves[net], half)
                inside = [t for t in edges if launch < t < end]
                if inside and (settle is None or inside[-1] - launch > settle[0]):
                    settle = (inside[-1] - launch, net, n)
                after = [t for t in edges if capture < t < capture + PERIOD]
                if after and (change is None or after[0] - capture < change[0]):
                    change = (after[0] - capture, net, n)
        if settle is None or change is None:
            raise TimingError(f"stage {stage + 1}: no register input moved")
        window = PERIOD - args.setup - (args.latch_q - args.ck if stage == 0 else 0.0)
        table.append({"stage": stage + 1, "settle": settle, "window": window,
                      "setup_slack": window - settle[0], "change": change,
                      "hold_slack": change[0] - args.hold})
    return table


def trace(args, block, time, waves, row):
    """From a stage's latest input back through the input of each cell that settled last, with
    each net's last crossing after the stage's launch."""
    drivers = {pins.get("Y", pins.get("Q")): (cell, pins) for _, cell, pins in block.instances}
    settle, net, n = row["settle"]
    stage = row["stage"] - 1
    capture = (n + 1 + stage) * PERIOD + args.ck
    launch = n * PERIOD + args.latch_q if stage == 0 else capture - PERIOD
    chain = []
    while net in waves:
        edges = [t for t in crossings(time, waves[net], args.vdd / 2) if launch < t < launch + PERIOD + LATE]
        chain.append(f"{net} {edges[-1] - launch:.2f}" if edges else f"{net} -")
        cell, pins = drivers.get(net, (None, {}))
        if cell in (None, "dff"):
            break
        inputs = [value for pin, value in pins.items() if pin not in ("Y", "Q", "VDD", "VSS") and value in waves]
        timed = []
        for value in inputs:
            late = [t for t in crossings(time, waves[value], args.vdd / 2) if launch < t < launch + PERIOD + LATE]
            if late:
                timed.append((late[-1], value))
        if not timed:
            break
        net = max(timed)[1]
    return " < ".join(chain)


def codes(args, design, time, waves):
    """The code read just before the CK edge after the one that registers each sample, against the
    model's code for that sample."""
    wrong = []
    for n, (edge, older, ref) in enumerate(SAMPLES):
        at = (n + 4) * PERIOD + args.ck - 0.2
        value = sum((value_at(time, waves[f"code{bit}"], at) > args.vdd / 2) << bit for bit in range(CODE_BITS))
        model = encoder.code_from_latches(latches(design.bins, edge, older, ref), ref, design.bins)
        if value != model:
            wrong.append((n, value, model))
    return wrong


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=int, default=-40)
    parser.add_argument("--vdd", type=float, default=1.0)
    parser.add_argument("--latch-q", type=float, required=True, help="latch CLK to Q, ns")
    parser.add_argument("--ck", type=float, default=0.0, help="register clock arrival after CLK, ns")
    parser.add_argument("--setup", type=float, required=True, help="dff set-up, ns")
    parser.add_argument("--hold", type=float, required=True, help="dff hold, ns")
    parser.add_argument("--step", type=int, default=20, help="time step, ps")
    parser.add_argument("--extracted", action="store_true")
    parser.add_argument("--run", default=None)
    parser.add_argument("--read", action="store_true", help="read the run's waveforms again, without simulating")
    parser.add_argument("--trace", action="store_true",
                        help="keep every cell output, and print the latest chain into each stage's latest input")
    args = parser.parse_args()
    run = args.run or os.path.join(ROOT, "build", f"encoder_timing_{args.corner}_{args.temp}_{args.vdd}")

    design = sizing_encoder(os.path.join(ROOT, "sizing", "droop_sensor.json"))
    block = design.build()
    groups = registers(block)
    # a net that feeds two registers is saved once
    watched = list(dict.fromkeys(net for group in groups for net in group))
    outputs = [pins.get("Y", pins.get("Q")) for _, _, pins in block.instances]
    if args.trace:
        watched += [net for net in outputs if net not in watched and not net.startswith("CODE")]
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "timing.sp"), "w") as handle:
        handle.write(deck(args, design, watched))
    done = None if args.read else subprocess.run(["ngspice", "-b", "timing.sp"], cwd=run,
                                                  capture_output=True, text=True)
    if done is not None and (done.returncode != 0 or "aborted" in done.stdout + done.stderr):
        print(done.stdout[-2000:] + done.stderr[-2000:], file=sys.stderr)
        return 1
    names = watched + [f"code{bit}" for bit in range(CODE_BITS)]
    time, waves = read_waves(os.path.join(run, "waves.txt"), names)

    print(f"{args.corner} {args.temp} C {args.vdd} V, latch CLK to Q {args.latch_q} ns, CK at "
          f"{args.ck} ns, set-up {args.setup} ns, hold {args.hold} ns, "
          f"{'extracted' if args.extracted else 'schematic'}")
    table = measure(args, groups, time, waves)
    for row in table:
        settle, change = row["settle"], row["change"]
        print(f"stage {row['stage']}: settles {settle[0]:.2f} ns after its launch ({settle[1]}, sample "
              f"{settle[2]}), window {row['window']:.2f} ns, set-up slack {row['setup_slack']:.2f} ns; "
              f"first change {change[0]:.3f} ns after CK ({change[1]}), hold slack {row['hold_slack']:.3f} ns")
    if args.trace:
        for row in table:
            print(f"stage {row['stage']} chain: " + trace(args, block, time, waves, row))
    wrong = codes(args, design, time, waves)
    print(f"codes: {len(SAMPLES) - len(wrong)} of {len(SAMPLES)} as the model gives")
    for n, value, model in wrong:
        print(f"  sample {n}: {value}, model {model}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
