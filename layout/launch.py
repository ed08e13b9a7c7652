"""The launch path: LAUNCH's input buffer and the toggle flop that halves it."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells"))

import klayout.db as db  # noqa: E402

import flop  # noqa: E402
from flop import contact, track  # noqa: E402
from kit import MET2, um  # noqa: E402
from row import ROW_HEIGHT, Row, snap_width  # noqa: E402
from schematics import LAUNCH_PATH  # noqa: E402
from spine import Column, devices_of, share_supplies  # noqa: E402

LI_SPACE = 0.17
DIFF_SPACE = 0.27
# half a spacing rule from the cell's and the dff's edges; pfets keep 0.18 um, which holds their
# generated n-well inside
LI_EDGE = 0.085
P_EDGE = 0.18
M2_WIDTH = 0.14

# Each pair is a flipped column whose supply strips face the next column's, so that the pfets
# share a diffusion. The flipped column's drain riser then stands on its far side, and its output
# crosses its own gate strap on met1.
INPUT_COLUMNS = (
    ("MN1", "MP1", {"flipped": True}),
    ("MN2", "MP2", {"shares": True}),
)
TOGGLE_COLUMNS = (
    ("MN3", "MP3", {"flipped": True}),
    ("MN4", "MP4", {"shares": True}),
)

# The channel carries met1 at two levels. The upper one is that of the dff's D label, where tb's
# met2 lands on the D wire, and the lower one stays at least an mcon pad and a met1 space below
# it. lc meets the dff's CLK pad at that pad's own level.
LOWER_Y = 2.9
PAD_STEP = 0.43


def launch_path_devices(wn=None, wp=None, length=None):
    own = devices_of(LAUNCH_PATH, INPUT_COLUMNS + TOGGLE_COLUMNS)
    return own + [d for d in flop.dff_devices() if d not in own]


def columns_from(cell, specs, li_left, diff_left):
    """Draw a pair of columns with nothing of theirs left of the given li1 and diffusion edges."""
    columns = [Column(cell, LAUNCH_PATH, n, p, riser=True, **options) for n, p, options in specs]
    first, second = columns
    first.draw(first.place(li_left - LI_SPACE, diff_left - DIFF_SPACE))
    second.draw(second.beside(first))
    share_supplies(cell, first, second)
    for column in columns:
        column.sources_to_rails()
        column.spine()
    return columns


def launch_path(wn=None, wp=None, length=None):
    cell = Row("launch_path", launch_path_devices())
    dff = flop.dff()
    pins = dff.labels()

    # input buffer, then the dff on the site grid, then the toggle and output inverters
    first, second = columns_from(cell, INPUT_COLUMNS, LI_EDGE, P_EDGE)
    li_right, diff_right = second.right
    dff_x = snap_width(max(li_right + LI_EDGE, diff_right + P_EDGE))
    toggle, output = columns_from(cell, TOGGLE_COLUMNS, dff_x + dff.width + LI_EDGE,
                                  dff_x + dff.width + P_EDGE)
    li_right, diff_right = output.right
    width = snap_width(max(li_right + LI_EDGE, diff_right + P_EDGE))

    # The frame runs across the dff too. Both sit on the site grid, so its rails, taps and
    # contacts fall exactly on the dff's own.
    cell.frame(width)
    dff_cell = cell.adopt(dff)
    cell.cell.insert(db.CellInstArray(dff_cell.cell_index(), db.Trans(um(dff_x), 0)))

    def at(name):
        x, y = pins[name]
        return dff_x + x, y

    d_x, upper_y = at("D")
    if upper_y - LOWER_Y < PAD_STEP - 1e-9:
        raise RuntimeError("launch_path: the dff's D label sits too low for the upper met1 level")

    # LAUNCH; this pad and OUT's stand alone and take the square mcon pad for the met1 area rule
    cell.mcon(first.gate, upper_y)

    # lb: over the first gate strap to the second
    lb_x = first.x + first.riser_x
    contact(cell, lb_x, LOWER_Y)
    contact(cell, second.gate, LOWER_Y)
    track(cell, lb_x, second.gate, LOWER_Y)

    # lc into the dff's CLK pad
    clk_x, clk_y = at("CLK")
    lc_x = second.x + second.riser_x
    contact(cell, lc_x, clk_y)
    track(cell, lc_x, clk_x, clk_y)

    # tq from the dff's Q bar
    q_x, _ = at("Q")
    contact(cell, toggle.gate, LOWER_Y)
    track(cell, q_x, toggle.gate, LOWER_Y)

    # tb: to the output inverter on met1, and back over the dff to D on met2
    tb_x = toggle.x + toggle.riser_x
    contact(cell, tb_x, upper_y)
    contact(cell, output.gate, upper_y)
    track(cell, tb_x, output.gate, upper_y)
    cell.via1(tb_x, upper_y)
    cell.via1(d_x, upper_y, wide_x=False)
    cell.hwire(MET2, d_x, tb_x, upper_y, M2_WIDTH)

    # OUT
    out_x = output.x + output.riser_x
    cell.mcon(out_x, LOWER_Y)

    cell.port("LAUNCH", first.gate, upper_y)
    cell.port("OUT", out_x, LOWER_Y)
    cell.port("VSS", width / 2, 0.0)
    cell.port("VDD", width / 2, ROW_HEIGHT)
    return cell
