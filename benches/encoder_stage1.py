"""Times the encoder's first stage on its schematic or extracted netlist: the latches' Q move
from an edge at bin 10 to one at bin 43 at once, which flips both found bits and every window
position, and the deck reports when each of the stage's register inputs last crosses half the
supply. The latches' Q are ideal sources with 50 ps edges.

Run by hand after make netlists (and signoff extract for --extracted):
    PYTHONPATH=cells python3 benches/encoder_stage1.py --corner ss --temp -40 --vdd 1.0
"""

import argparse
import os
import re
import subprocess
import sys

from tdc_encoder import sizing_encoder
from weydroopsizer import corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = ("inv", "nand2", "nor2", "xor2", "mux2", "dff", "tdc_encoder")
FIRST_REGISTERS = 20
EDGE_AT_NS = 1.0


def latches(bins, edge, ref):
    return [(1 if j < edge else 0) ^ ref ^ (j % 2) for j in range(bins)]


def deck(corner, temperature, vdd, pdk_root, extracted=False):
    design = sizing_encoder(os.path.join(ROOT, "sizing", "droop_sensor.json"))
    block = design.build()
    registers = [pins["D"] for _, cell, pins in block.instances if cell == "dff"][:FIRST_REGISTERS]
    process, res, cap = corners.read_corners(os.path.join(ROOT, corners.SPEC))[corner]
    before, after = latches(design.bins, 10, 1), latches(design.bins, 43, 1)
    lines = [f"* encoder first stage at {corner}, {temperature} C, {vdd} V",
             corners.header(process, res, cap, pdk_root), f".temp {temperature}"]
    if extracted:
        lines.append(f".include {os.path.join(ROOT, 'build', 'extracted', 'tdc_encoder.spice')}")
    else:
        lines += [f".include {os.path.join(ROOT, 'build', 'netlist', cell + '.spice')}" for cell in CELLS]
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vref ref 0 {vdd}", "vck ck 0 0"]
    for j, (a, b) in enumerate(zip(before, after)):
        if a == b:
            lines.append(f"vt{j} t{j} 0 {vdd * a}")
        else:
            lines.append(f"vt{j} t{j} 0 pwl(0 {vdd * a} {EDGE_AT_NS}n {vdd * a} {EDGE_AT_NS + 0.05}n {vdd * b})")
    pins = [f"t{j}" for j in range(design.bins)] + ["ref", "ck"] + [f"code{bit}" for bit in range(7)]
    lines.append(f"xenc {' '.join(pins)} vdd vss tdc_encoder")
    lines += [".control", "set num_threads=1", "tran 50p 40n"]
    moving = [net for net in registers if re.fullmatch(r"(mux2|xor2)_\d+", net)]
    lines += [f"meas tran s{k} when v(xenc.{net})={vdd / 2} cross=last" for k, net in enumerate(moving)]
    lines += [f'echo "settled {net} $&s{k}"' for k, net in enumerate(moving)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(moving)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=int, default=-40)
    parser.add_argument("--vdd", type=float, default=1.0)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "encoder_stage1"))
    parser.add_argument("--extracted", action="store_true",
                        help="the block as signoff extract leaves it in build/extracted, wiring included")
    args = parser.parse_args()
    text, expected = deck(args.corner, args.temp, args.vdd, os.environ["PDK_ROOT"], args.extracted)
    os.makedirs(args.run, exist_ok=True)
    with open(os.path.join(args.run, "stage1.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", "stage1.sp"], cwd=args.run, capture_output=True, text=True)
    found = re.findall(r"^settled (\S+) (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != expected:
        print(f"encoder_stage1: {len(found)} of {expected} register inputs measured", file=sys.stderr)
        return 1
    times = [(float(time) * 1e9 - EDGE_AT_NS, net) for net, time in found]
    for time, net in sorted(times):
        print(f"{net:>10} {time:6.2f} ns after the latches' Q")
    print(f"stage 1 settles {max(times)[0]:.2f} ns after the latches' Q")
    return 0


if __name__ == "__main__":
    sys.exit(main())
