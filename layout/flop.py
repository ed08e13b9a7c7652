"""The TDC's sampling flop and its bin."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells"))

from kit import LI1, MCON, MET1  # noqa: E402
from schematics import FLOP  # noqa: E402
from row import ROW_HEIGHT, Row, gate_input, inverter_column, snap_width  # noqa: E402

# met1 tracks: one in the VSS band, three in the VDD band, six in the channel
VSS_TRACK = 0.825
CLKB_TRACK = 5.2
CLKP_TRACK = 5.7
CLK_TRACK = 6.28
IO_TRACK = 2.885
CHANNEL = (2.515, 2.145, 3.255, 1.775, 3.625)
TRACK_HALF = 0.115
PAD_HALF = 0.145

# the li1 run from a clock drop into its inverter's gate strap
DROP_Y = 2.7
# the li1 jog of a pass gate's spine, just under the pfet's source/drain strips
JOG_Y = 3.81

LI_SPACE = 0.17
LI_GAP = 0.2
DIFF_GAP = 0.4
EDGE = 0.3

# left to right: each column is an inverter or a pass gate, named by its pfet in the
# schematic's table, whose W and L it takes
COLUMNS = {
    "clock": ("inverter", "MP1"),
    "master_gate": ("gate", "MP3"),
    "master_hold": ("gate", "MP6"),
    "master_keep": ("inverter", "MP5"),
    "master": ("inverter", "MP4"),
    "clock_buffer": ("inverter", "MP2"),
    "slave_gate": ("gate", "MP7"),
    "slave_hold": ("gate", "MP10"),
    "slave_keep": ("inverter", "MP9"),
    "slave": ("inverter", "MP8"),
    "output": ("inverter", "MP11"),
}

SIZES = {name: (w, l) for name, _, _, _, _, w, l in FLOP}
N_SIZES = {size for name, size in SIZES.items() if name.startswith("MN")}
if len(N_SIZES) != 1:
    raise RuntimeError("tdc_flop's columns assume one nfet size")
(N_SIZE,) = N_SIZES


def column_devices(spec):
    kind, pfet = spec
    if kind == "inverter":
        return ("n", *N_SIZE, "top"), ("p", *SIZES[pfet], "bottom")
    return ("n", *N_SIZE, "bottom"), ("p", *SIZES[pfet], "top")


def tdc_flop_devices(wn=None, wp=None, length=None):
    devices = []
    for spec in COLUMNS.values():
        for device in column_devices(spec):
            if device not in devices:
                devices.append(device)
    return devices


def contact(cell, x, y):
    """An mcon with a met1 pad 0.29 um wide and 0.23 um tall, to sit on a horizontal track."""
    h = 0.085
    cell.box(MCON, x - h, y - h, x + h, y + h)
    cell.box(LI1, x - h, y - h, x + h, y + h)
    cell.box(MET1, x - PAD_HALF, y - TRACK_HALF, x + PAD_HALF, y + TRACK_HALF)


def track(cell, x1, x2, y):
    cell.box(MET1, min(x1, x2) - PAD_HALF, y - TRACK_HALF, max(x1, x2) + PAD_HALF, y + TRACK_HALF)


def riser(cell, x, y1, y2):
    """A vertical li1 run 0.17 um wide."""
    cell.box(LI1, x - 0.085, min(y1, y2), x + 0.085, max(y1, y2))


class Column:
    """One column of the flop: an nfet under a pfet, drawn around centre x."""

    def __init__(self, cell, spec, drop=False, strap=False):
        self.cell = cell
        self.kind = spec[0]
        self.drop = drop
        self.strap = strap
        self.devices = column_devices(spec)
        n, p = (cell.generated(*d) for d in self.devices)
        relative = [self._shift(n), self._shift(p)]
        (n_diff, n_left, n_right, n_gate), (p_diff, p_left, p_right, p_gate) = relative
        self.diff_left = min(n_diff.left, p_diff.left)
        self.diff_right = max(n_diff.right, p_diff.right)
        self.li_left = min(n_left.left, p_left.left)
        if self.kind == "inverter":
            self.spine_left = max(n_gate.right, p_gate.right) + LI_SPACE
            self.li_right = self.spine_left + 0.17
        else:
            self.li_right = max(n_right.right, p_right.right)
        if drop:
            self.li_left -= 2 * LI_SPACE
        if strap:
            self.li_right += 2 * LI_SPACE

    @staticmethod
    def _shift(device):
        centre = device.diff.cx
        return [r.moved(-centre, 0) for r in (device.diff, device.left, device.right, device.gate)]

    def place(self, li_right, diff_right):
        """Place the column as far left as li1 and diffusion spacing allow."""
        return max(li_right + LI_GAP - self.li_left, diff_right + DIFF_GAP - self.diff_left)

    def draw(self, x):
        cell = self.cell
        n_device, p_device = self.devices
        n_width = cell.device_width(*n_device)
        p_width = cell.device_width(*p_device)
        self.n = n = cell.fet(*n_device, x - n_width / 2)
        self.p = p = cell.fet(*p_device, x - p_width / 2)
        self.x = x
        if self.kind == "inverter":
            self._inverter()
        else:
            self._gate()

    def _inverter(self):
        cell, n, p = self.cell, self.n, self.p
        cell.to_rail(n.left, 0.0)
        cell.to_rail(p.left, ROW_HEIGHT)
        self.gate = cell.gate_strap(n, p)

        # drain spine on li1, right of both gate pads
        left = self.x + self.spine_left
        right = left + 0.17
        self.drain = (left + right) / 2
        cell.box(LI1, n.right.left, n.right.top - 0.17, right, n.right.top)
        cell.box(LI1, left, n.right.top - 0.17, right, p.right.bottom + 0.17)
        cell.box(LI1, min(left, p.right.left), p.right.bottom, right, p.right.bottom + 0.17)

        if self.drop:
            self.drop_x = min(n.left.left, p.left.left) - LI_SPACE - 0.085
            cell.box(LI1, self.drop_x - 0.085, DROP_Y - 0.085, self.gate + 0.085, DROP_Y + 0.085)

    def _gate(self):
        cell, n, p = self.cell, self.n, self.p
        self.spines = []
        for side in ("left", "right"):
            a = getattr(n, side)
            b = getattr(p, side)
            cell.box(LI1, a.left, a.top - 0.01, a.right, JOG_Y + 0.17)
            cell.box(LI1, min(a.left, b.left), JOG_Y, max(a.right, b.right), b.bottom + 0.05)
            self.spines.append(a.cx)
        self.gate = n.gate.cx
        if self.strap:
            self.strap_x = max(n.right.right, p.right.right) + LI_SPACE + 0.085
            cell.box(LI1, n.gate.left, n.gate.bottom, self.strap_x + 0.085, n.gate.top)
            riser(cell, self.strap_x, n.gate.bottom, CLKB_TRACK + 0.085)
            contact(cell, self.strap_x, CLKB_TRACK)

    # connections to the band tracks

    def n_gate_contact(self):
        contact(self.cell, self.n.gate.cx, VSS_TRACK)

    def p_gate_contact(self, y):
        gate = self.p.gate
        riser(self.cell, gate.cx, gate.bottom, y + 0.085)
        contact(self.cell, gate.cx, y)

    def drain_down(self):
        strip = self.n.right
        self.cell.box(LI1, strip.left, VSS_TRACK - 0.085, strip.right, strip.bottom + 0.01)
        contact(self.cell, strip.cx, VSS_TRACK)
        return strip.cx

    def drain_up(self, y):
        strip = self.p.right
        self.cell.box(LI1, strip.left, strip.top - 0.01, strip.right, y + 0.085)
        contact(self.cell, strip.cx, y)
        return strip.cx

    def drop_from(self, y):
        riser(self.cell, self.drop_x, DROP_Y - 0.085, y + 0.085)
        contact(self.cell, self.drop_x, y)


def route_channel(cell, nets):
    """Give every net a channel track of its own span; nets are name: (xs, extra right reach)."""
    taken = {y: [] for y in CHANNEL}
    chosen = {}
    for name, (xs, reach) in sorted(nets.items(), key=lambda item: min(item[1][0])):
        left = min(xs) - PAD_HALF
        right = max(xs) + PAD_HALF + reach
        for y in CHANNEL:
            if all(right + 0.14 <= a or left >= b + 0.14 for a, b in taken[y]):
                break
        else:
            raise RuntimeError(f"tdc_flop: no channel track left for {name}")
        taken[y].append((left, right))
        chosen[name] = y
        cell.box(MET1, left, y - TRACK_HALF, right, y + TRACK_HALF)
        for x in xs:
            contact(cell, x, y)
    return chosen


def draw_flop(cell, li_right, diff_right):
    """Draw the flop into a row cell right of the given extents; returns its pins and extents."""
    columns = {}
    for name, spec in COLUMNS.items():
        column = Column(cell, spec, drop=name in ("clock", "clock_buffer"), strap=name == "slave_hold")
        x = column.place(li_right, diff_right)
        column.draw(x)
        li_right = x + column.li_right
        diff_right = x + column.diff_right
        columns[name] = column

    clock = columns["clock"]
    buffer = columns["clock_buffer"]
    master_gate = columns["master_gate"]
    master_hold = columns["master_hold"]
    slave_gate = columns["slave_gate"]
    slave_hold = columns["slave_hold"]

    # clock inputs drop from the VDD band into the inverters' gate straps
    clock.drop_from(CLK_TRACK)
    buffer.drop_from(CLKB_TRACK)

    # VSS band: clkb to the master gate, clkp to the hold and slave gates
    start = clock.drain_down()
    master_gate.n_gate_contact()
    track(cell, start, master_gate.gate, VSS_TRACK)
    buffer.drain_down()
    for column in (master_hold, slave_gate):
        column.n_gate_contact()
    track(cell, master_hold.gate, slave_gate.gate, VSS_TRACK)

    # VDD band: clkb and clkp to every pfet pass gate; the slave hold nfet takes clkb by its strap
    clkb_start = clock.drain_up(CLKB_TRACK)
    buffer.drain_up(CLKP_TRACK)
    for column, y in ((master_gate, CLKP_TRACK), (master_hold, CLKB_TRACK),
                      (slave_gate, CLKB_TRACK), (slave_hold, CLKP_TRACK)):
        column.p_gate_contact(y)
    track(cell, clkb_start, slave_hold.strap_x, CLKB_TRACK)
    track(cell, master_gate.p.gate.cx, slave_hold.p.gate.cx, CLKP_TRACK)

    # channel
    output = columns["output"]
    q_reach = 0.35
    nets = {
        "m": ([master_gate.spines[1], master_hold.spines[0], columns["master"].gate], 0),
        "mf": ([master_hold.spines[1], columns["master_keep"].drain], 0),
        "mb": ([columns["master_keep"].gate, columns["master"].drain, slave_gate.spines[0]], 0),
        "s": ([slave_gate.spines[1], slave_hold.spines[0], columns["slave"].gate, output.gate], 0),
        "sf": ([slave_hold.spines[1], columns["slave_keep"].drain], 0),
        "sb": ([columns["slave_keep"].gate, columns["slave"].drain], 0),
        "Q": ([output.drain], q_reach),
    }
    tracks = route_channel(cell, nets)

    d_x = master_gate.spines[0]
    contact(cell, d_x, IO_TRACK)
    q_x = output.drain + q_reach / 2
    right = max(li_right, diff_right, output.drain + PAD_HALF + q_reach)
    return {"D": d_x, "Q": (q_x, tracks["Q"]), "right": right, "clock": clock.drop_x}


def finish(cell, right):
    width = snap_width(right + EDGE)
    cell.frame(width)
    track(cell, PAD_HALF, width - PAD_HALF, CLK_TRACK)
    return width


def tdc_flop(wn=None, wp=None, length=None):
    cell = Row("tdc_flop", tdc_flop_devices())
    pins = draw_flop(cell, EDGE - LI_GAP, EDGE - DIFF_GAP)
    width = finish(cell, pins["right"])

    # D reaches the left edge, kept half a space inside it
    track(cell, PAD_HALF + 0.07, pins["D"], IO_TRACK)
    cell.port("D", pins["D"], IO_TRACK)
    cell.port("CLK", pins["clock"], CLK_TRACK)
    cell.port("Q", *pins["Q"])
    cell.port("VSS", width / 2, 0.0)
    cell.port("VDD", width / 2, ROW_HEIGHT)
    return cell


def tdc_bin_devices(wn, wp, length):
    element = [("n", wn, length, "top"), ("p", wp, length, "bottom")]
    return element + [d for d in tdc_flop_devices() if d not in element]


def tdc_bin(wn, wp, length):
    cell = Row("tdc_bin", tdc_bin_devices(wn, wp, length))
    x = EDGE
    n, p, gate_x, drain_x = inverter_column(cell, x, wn, wp, length, length)
    in_x = gate_input(cell, gate_x, IO_TRACK)
    li_right = max(n.right.right, p.right.right)
    diff_right = max(n.diff.right, p.diff.right)
    pins = draw_flop(cell, li_right, diff_right)
    width = finish(cell, pins["right"])

    # the element's input and output meet the cell edges on one track, so bins abut
    track(cell, PAD_HALF, in_x, IO_TRACK)
    track(cell, drain_x, width - PAD_HALF, IO_TRACK)
    cell.port("IN", PAD_HALF, IO_TRACK)
    cell.port("OUT", width - PAD_HALF, IO_TRACK)
    cell.port("CLK", pins["clock"], CLK_TRACK)
    cell.port("Q", *pins["Q"])
    cell.port("VSS", width / 2, 0.0)
    cell.port("VDD", width / 2, ROW_HEIGHT)
    return cell
