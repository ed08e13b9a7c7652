"""Assembles one leaf cell from Magic's devices, or lists the devices it needs."""

import argparse
import importlib

from row import MODELS, device_name
from schematics import variants

# cell: the module that draws it, with functions CELL and CELL_devices, both taking the
# element's W and L
CELLS = {
    "dl_buffer": "elements",
    "dl_latch": "elements",
    "dl_tgate": "elements",
    "tdc_latch": "latch",
    "tdc_bin": "latch",
    "tdc_bin_buffer": "latch",
    "tdc_pulse": "spine",
    "tdc_clock": "spine",
    "dff": "flop",
    "launch_path": "launch",
    "clk_spine": "sample",
    "inv": "gates",
    "nand2": "gates",
    "nor2": "gates",
    "xor2": "gates",
    "mux2": "gates",
    "sel_buf": "gates",
    "tdc_encoder": "encoder",
}
VARIANTS = variants()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(set(CELLS) | set(VARIANTS)))
    parser.add_argument("--wn", type=float, default=0.42, help="element nfet W, um")
    parser.add_argument("--wp", type=float, default=1.0, help="element pfet W, um")
    parser.add_argument("--l", type=float, default=0.35, help="element L, um")
    parser.add_argument("--gds", help="write the cell here")
    parser.add_argument("--devices", help="write the list of devices the cell uses here")
    args = parser.parse_args()

    # a characterisation copy is its drawn cell at fixed sizes, under its own name
    base, sizes = args.cell, (args.wn, args.wp, args.l)
    if args.cell in VARIANTS:
        base, *sizes = VARIANTS[args.cell]
    module = importlib.import_module(CELLS[base])
    build = getattr(module, base)
    devices = getattr(module, base + "_devices")
    if args.devices:
        with open(args.devices, "w") as handle:
            for kind, w, l, side in devices(*sizes):
                handle.write(f"{device_name(kind, w, l, side)} {MODELS[kind]} {w} {l} {side}\n")
    if args.gds:
        drawing = build(*sizes)
        drawing.cell.name = args.cell
        drawing.write(args.gds)


if __name__ == "__main__":
    main()
