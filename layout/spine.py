"""The TDC's sampling-clock spine: the pulse generator and the clock driver of eight bins."""

import math

from kit import (DIFF, DIFF_SPACE, LI1, LI_SPACE, MET1, NWELL, STRAP_HALF, STRIP_STEP, TRACK_HALF,
                 Rect, contact, track)
from row import (CHAIN_TRACK, N_BOTTOM, N_WIDTH_MAX, NWELL_BOTTOM, P_TRACK, P_WIDTH_MAX,
                 PB_TRACK, ROW_HEIGHT, Row, snap_width)
from schematics import CLOCK, PULSE

# half a spacing rule or more from the cell edge, so that any neighbour can abut
EDGE = 0.2

# The li1 across the channel loads c1..c3, whose wiring sets much of the pulse width, so
# tdc_pulse narrows its channel: nfets at the top of their band, pfets 0.2 um inside the n-well.
NARROW_N_TOP = N_BOTTOM + N_WIDTH_MAX
NARROW_P_BOTTOM = NWELL_BOTTOM + 0.2
# CLK crosses the channel's middle on met1, where it meets only gate straps
PULSE_CLK_Y = 2.78
# pn's met1 bridge over the NAND's pfets, clear of their drain strips
BRIDGE_Y = 4.25


def on_grid(value):
    return math.ceil(value / 0.005 - 1e-6) * 0.005


def sizes(table):
    return {name: (w, l) for name, _, _, _, _, w, l in table}


def full_track(cell, y):
    cell.box(MET1, 0.0, y - TRACK_HALF, cell.width, y + TRACK_HALF)


class Column:
    """An nfet under a pfet, gate pads facing the channel and strapped on li1, sources on the left
    or, when flipped, on the right.

    With riser, li1 is kept free beside the gate pads on the drain side for a riser from each
    drain, which either feeds the next column's gate pads at their own level or joins the two
    drains. A column that shares sits with its sources one mcon space from the previous column's.
    """

    def __init__(self, cell, table, nfet, pfet, narrow=False, riser=False, flipped=False, shares=False):
        self.cell = cell
        self.narrow = narrow
        self.riser = riser
        self.flipped = flipped
        self.shares = shares
        size = sizes(table)
        self.n_spec = ("n", *size[nfet], "top")
        self.p_spec = ("p", *size[pfet], "bottom")
        self.shift = 0.0

    def _model(self, spec, shift=0.0):
        device = self.cell.generated(*spec)
        centre = device.diff.cx - shift
        return {key: getattr(device, key).moved(-centre, 0) for key in ("diff", "left", "right", "gate")}

    def align(self):
        """Move the pfet sideways until its drain strip sits over the nfet's."""
        n, p = self._model(self.n_spec), self._model(self.p_spec)
        self.shift = on_grid(n["right"].cx - p["right"].cx)
        return self

    def _extent(self):
        """The column's diffusion and li1 edges about its centre."""
        n, p = self.models = self._model(self.n_spec), self._model(self.p_spec, self.shift)
        self.diff_left = min(n["diff"].left, p["diff"].left)
        self.diff_right = max(n["diff"].right, p["diff"].right)
        self.li_left = min(n["left"].left, p["left"].left)
        self.li_right = max(n["right"].right, p["right"].right)
        if self.riser and self.flipped:
            self.riser_x = min(n["gate"].left, p["gate"].left) - LI_SPACE - STRAP_HALF
            self.li_left = self.riser_x - STRAP_HALF
        elif self.riser:
            self.riser_x = max(n["gate"].right, p["gate"].right) + LI_SPACE + STRAP_HALF
            self.li_right = self.riser_x + STRAP_HALF
        return n, p

    def place(self, li_right, diff_right):
        """The leftmost centre that keeps li1 and diffusion spacing to what lies left of it."""
        self._extent()
        return on_grid(max(li_right + LI_SPACE - self.li_left, diff_right + DIFF_SPACE - self.diff_left))

    def beside(self, other):
        """The centre that puts both source strips STRIP_STEP right of the flipped column other's."""
        n, p = self._extent()
        other_n, other_p = other.models
        return on_grid(other.x + max(other_n["right"].cx - n["left"].cx,
                                     other_p["right"].cx - p["left"].cx) + STRIP_STEP)

    def draw(self, x):
        cell = self.cell
        self.x = x
        n_left = x - cell.device_width(*self.n_spec) / 2
        p_left = x + self.shift - cell.device_width(*self.p_spec) / 2
        if self.narrow:
            if self.n_spec[1] > N_WIDTH_MAX or self.p_spec[1] > P_WIDTH_MAX:
                raise ValueError(f"{cell.cell.name}: a device is wider than the row allows")
            self.n = cell.place(cell.generated(*self.n_spec), n_left, NARROW_N_TOP - self.n_spec[1])
            self.p = cell.place(cell.generated(*self.p_spec), p_left, NARROW_P_BOTTOM)
        else:
            self.n = cell.fet(*self.n_spec, n_left)
            self.p = cell.fet(*self.p_spec, p_left)

        middle = (self.n.gate.cx + self.p.gate.cx) / 2
        for pad in (self.n.gate, self.p.gate):
            if pad.left > middle - STRAP_HALF + 1e-6 or pad.right < middle + STRAP_HALF - 1e-6:
                raise ValueError(f"{cell.cell.name}: gate pads too far apart for a straight strap")
        self.gate = cell.gate_strap(self.n, self.p)
        return self

    @property
    def right(self):
        return self.x + self.li_right, self.x + self.diff_right

    def drain(self, placed):
        return placed.left if self.flipped else placed.right

    def source(self, placed):
        return placed.right if self.flipped else placed.left

    def sources_to_rails(self, nfet=True, pfet=True):
        if nfet:
            self.cell.to_rail(self.source(self.n), 0.0)
        if pfet:
            self.cell.to_rail(self.source(self.p), ROW_HEIGHT)

    def _risers(self, n_end, p_end):
        """Risers from both drain strips, the nfet's up to n_end and the pfet's down to p_end."""
        cell, n, p = self.cell, self.drain(self.n), self.drain(self.p)
        left = self.x + self.riser_x - STRAP_HALF
        right = left + 2 * STRAP_HALF
        cell.box(LI1, min(n.left, left), n.top - 0.17, max(n.right, right), n.top)
        cell.box(LI1, left, n.top - 0.17, right, n_end)
        cell.box(LI1, min(p.left, left), p.bottom, max(p.right, right), p.bottom + 0.17)
        cell.box(LI1, left, p_end, right, p.bottom + 0.17)
        return self.x + self.riser_x

    def feed(self, other):
        """Join each drain to the next column's gate pad at that pad's level; the next column's
        strap then carries the net across the channel."""
        n_pad, p_pad = other.n.gate, other.p.gate
        riser = self._risers(n_pad.top, p_pad.bottom)
        self.cell.box(LI1, riser, n_pad.bottom, n_pad.cx, n_pad.top)
        self.cell.box(LI1, riser, p_pad.bottom, p_pad.cx, p_pad.top)

    def spine(self):
        """Join both drains with one riser across the channel."""
        self._risers(self.drain(self.p).bottom, self.drain(self.n).top)


def share_supplies(cell, left, right):
    """Fill the diffusion between facing source strips where it is narrower than the spacing
    rule. The strips' met1 pads are merged there too, because they stand 0.13 um apart, under
    the met1 spacing."""
    for a, b in ((left.n, right.n), (left.p, right.p)):
        if b.diff.left - a.diff.right > DIFF_SPACE - 1e-6:
            continue
        bottom, top = max(a.diff.bottom, b.diff.bottom), min(a.diff.top, b.diff.top)
        cell.box(DIFF, a.diff.right - 0.05, bottom, b.diff.left + 0.05, top)
        cell.box(MET1, a.right.left - 0.03, bottom, b.left.right + 0.03, top)


def row_of(cell, columns):
    """Draw the columns left to right; returns the cell's width."""
    li_right, diff_right = EDGE - LI_SPACE, EDGE - DIFF_SPACE
    previous = None
    for column in columns:
        if column.shares:
            column.draw(column.beside(previous))
            share_supplies(cell, previous, column)
        else:
            column.draw(column.place(li_right, diff_right))
        li_right, diff_right = column.right
        previous = column
    return snap_width(max(li_right, diff_right) + EDGE)


def well_bottom(cell, columns):
    """The lowest edge of the pfets' generated n-well."""
    layer = cell.layer(NWELL)
    bottoms = []
    for column in columns:
        placed = column.p
        bottoms.append(Rect(placed.device.cell.bbox_per_layer(layer)).bottom
                       + placed.diff.bottom - placed.device.diff.bottom)
    return min(bottoms)


def devices_of(table, columns):
    """The generated devices that the columns use, each once; every device of the table must
    be in exactly one column."""
    names = [name for nfet, pfet, _ in columns for name in (nfet, pfet)]
    if sorted(names) != sorted(row[0] for row in table):
        raise RuntimeError("the layout's columns do not match the schematic's devices")
    size = sizes(table)
    devices = []
    for nfet, pfet, _ in columns:
        for device in (("n", *size[nfet], "top"), ("p", *size[pfet], "bottom")):
            if device not in devices:
                devices.append(device)
    return devices


# pulse generator

# left to right, as (nfet, pfet, risers): the slow stages, the NAND's c3 and CLK columns, the
# buffer and the output stage
PULSE_COLUMNS = (
    ("MN1", "MP1", True),
    ("MN2", "MP2", True),
    ("MN3", "MP3", True),
    ("MN5", "MP5", False),
    ("MN4", "MP4", True),
    ("MN6", "MP6", True),
    ("MN7", "MP7", False),
)


def tdc_pulse_devices(wn=None, wp=None, length=None):
    return devices_of(PULSE, PULSE_COLUMNS)


def tdc_pulse(wn=None, wp=None, length=None):
    cell = Row("tdc_pulse", tdc_pulse_devices())
    columns = [Column(cell, PULSE, n, p, narrow=True, riser=riser) for n, p, riser in PULSE_COLUMNS]
    columns[-1].align()
    width = row_of(cell, columns)
    first, second, third, nand_c3, nand_clk, buffer, output = columns

    for column in (first, second, third, nand_c3, buffer, output):
        column.sources_to_rails()
    nand_clk.sources_to_rails(nfet=False)

    # c1, c2, c3
    first.feed(second)
    second.feed(third)
    third.feed(nand_c3)

    # CLK into the first stage and the NAND
    for column in (first, nand_clk):
        contact(cell, column.gate, PULSE_CLK_Y)
    track(cell, first.gate, nand_clk.gate, PULSE_CLK_Y)

    # ns
    lower, upper = nand_c3.n.right, nand_clk.n.left
    cell.box(LI1, lower.left, lower.bottom, upper.right, lower.top)

    # pn: the c3 pfet's drain over the top to the CLK pfet's; then pn and pp
    for strip in (nand_c3.p.right, nand_clk.p.right):
        cell.box(MET1, strip.left - 0.03, strip.top - 0.02, strip.right + 0.03, BRIDGE_Y)
    track(cell, nand_c3.p.right.cx, nand_clk.p.right.cx, BRIDGE_Y)
    nand_clk.feed(buffer)
    buffer.feed(output)

    pulse_x = cell.drain_bar(output.n, output.p)

    cell.frame(width)
    # the low pfets' wells reach below the row's n-well; one box keeps it free of notches
    cell.box(NWELL, 0.0, well_bottom(cell, columns), width, NWELL_BOTTOM)
    cell.port("CLK", first.gate, PULSE_CLK_Y)
    cell.port("PULSE_N", pulse_x, (output.n.diff.top + output.p.diff.bottom) / 2)
    cell.rail_ports()
    return cell


# clock driver

# left to right: P's inverter, flipped so that its supply strips face pd's, then pd's and PB's
CLOCK_COLUMNS = (
    ("MN1", "MP1", {"flipped": True}),
    ("MN2", "MP2", {"shares": True}),
    ("MN3", "MP3", {}),
)


def tdc_clock_devices(wn=None, wp=None, length=None):
    return devices_of(CLOCK, CLOCK_COLUMNS)


def tdc_clock(wn=None, wp=None, length=None):
    cell = Row("tdc_clock", tdc_clock_devices())
    columns = [Column(cell, CLOCK, n, p, riser=True, **options) for n, p, options in CLOCK_COLUMNS]
    p_driver, pd_driver, pb_driver = columns
    width = row_of(cell, columns)
    cell.frame(width)
    for column in columns:
        column.sources_to_rails()

    # PULSE_N: the two pfet gate pads joined on li1
    left, right = p_driver.p.gate, pd_driver.p.gate
    cell.box(LI1, left.cx, left.bottom, right.cx, left.top)
    pulse_x = on_grid((left.right + right.left) / 2)
    cell.mcon(pulse_x, left.cy)

    # P: drains joined, and down to the P track
    p_driver.spine()
    strip = p_driver.n.left
    cell.box(MET1, strip.left - 0.03, P_TRACK, strip.right + 0.03, strip.bottom + 0.02)

    # pd
    pd_driver.feed(pb_driver)

    # PB: drains joined, and up to the PB track
    pb_driver.spine()
    strip = pb_driver.p.right
    cell.box(MET1, strip.left - 0.03, strip.top - 0.02, strip.right + 0.03, PB_TRACK)

    # P and PB reach the bins on both sides, and the chain passes straight through
    for y in (P_TRACK, PB_TRACK, CHAIN_TRACK):
        full_track(cell, y)

    cell.port("PULSE_N", pulse_x, left.cy)
    cell.port("P", p_driver.n.left.cx, P_TRACK)
    cell.port("PB", pb_driver.p.right.cx, PB_TRACK)
    cell.rail_ports()
    return cell
