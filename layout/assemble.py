"""Assembles one leaf cell from Magic's devices, or lists the devices it needs."""

import argparse
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from row import MODELS, device_name  # noqa: E402

# cell: the module that draws it, with functions CELL and CELL_devices, both taking the
# element's W and L
CELLS = {
    "dl_buffer": "elements",
    "dl_latch": "elements",
    "dl_tgate": "elements",
    "tdc_latch": "latch",
    "tdc_bin": "latch",
    "tdc_pulse": "spine",
    "tdc_clock": "spine",
    "dff": "flop",
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--wn", type=float, default=0.42, help="element nfet W, um")
    parser.add_argument("--wp", type=float, default=1.0, help="element pfet W, um")
    parser.add_argument("--l", type=float, default=0.35, help="element L, um")
    parser.add_argument("--gds", help="write the cell here")
    parser.add_argument("--devices", help="write the list of devices the cell uses here")
    args = parser.parse_args()
    module = importlib.import_module(CELLS[args.cell])
    build = getattr(module, args.cell)
    devices = getattr(module, args.cell + "_devices")
    if args.devices:
        with open(args.devices, "w") as handle:
            for kind, w, l, side in devices(args.wn, args.wp, args.l):
                handle.write(f"{device_name(kind, w, l, side)} {MODELS[kind]} {w} {l} {side}\n")
    if args.gds:
        build(args.wn, args.wp, args.l).write(args.gds)


if __name__ == "__main__":
    main()
