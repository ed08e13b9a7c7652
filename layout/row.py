"""The common row of the leaf cells, and wiring helpers.

Every cell sits in one row: VSS rail on y = 0, VDD rail on y = ROW_HEIGHT, nfets above the
p-tap, pfets below the n-tap, and a routing channel between them.
"""

import math
import os

from kit import CONTACT, DIFF, LI1, LICON, LVTN, MCON, MET1, NSDM, NWELL, PSDM, TAP, Drawing

ROW_HEIGHT = 6.8
SITE = 0.46
N_BOTTOM = 1.1
P_BOTTOM = 4.0
N_WIDTH_MAX = 1.0
P_WIDTH_MAX = 2.0
RAIL = 0.48
TAP_HALF = 0.205
IMPLANT_HALF = 0.33
NWELL_BOTTOM = 3.3
LVTN_BOTTOM = 0.6
LVTN_TOP = ROW_HEIGHT - 0.6
DIFF_GAP = 0.4
TAP_INSET = 0.18
LI_HALF = 0.17

# met1 tracks that run the whole width of every TDC cell, so that bins and spine stages abut
CHAIN_TRACK = 2.885
P_TRACK = 0.825
PB_TRACK = 6.28

DEVICE_DIR = os.environ.get("DEVICE_DIR", "build/devices")

MODELS = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}


def device_name(kind, w, l, side):
    return f"{kind}lvt_w{w:.2f}_l{l:.2f}_{side}".replace(".", "p")


class Row(Drawing):
    """A cell of the common row, with devices and wiring helpers."""

    def __init__(self, name, devices):
        super().__init__(name)
        self.declared = {device_name(*d) for d in devices}

    def generated(self, kind, w, l, side):
        name = device_name(kind, w, l, side)
        if name not in self.declared:
            raise RuntimeError(f"{self.cell.name}: device {name} is not in the cell's device list")
        return self.device(os.path.join(DEVICE_DIR, name + ".gds"))

    def device_width(self, kind, w, l, side):
        device = self.generated(kind, w, l, side)
        return device.diff.right - device.diff.left

    def fet(self, kind, w, l, side, x):
        """Place an nfet or pfet with its diffusion's left edge at x; side is where its gate contact is."""
        limit = N_WIDTH_MAX if kind == "n" else P_WIDTH_MAX
        if w > limit + 1e-9:
            raise ValueError(f"{kind}fet W {w} is wider than the row allows ({limit} um)")
        return self.place(self.generated(kind, w, l, side), x, N_BOTTOM if kind == "n" else P_BOTTOM)

    def close(self, width, ports):
        """Frame the cell and label its ports, a name to (x, y) each, and its rails."""
        self.frame(width)
        for name, (x, y) in ports.items():
            self.port(name, x, y)
        self.rail_ports()
        return self

    def rail_ports(self):
        """VSS and VDD labelled on their rails, in the middle of the framed width."""
        self.port("VSS", self.width / 2, 0.0)
        self.port("VDD", self.width / 2, ROW_HEIGHT)

    def frame(self, width):
        """Rails, taps, well and implants across the whole width."""
        self.width = width
        top = ROW_HEIGHT

        for y, tap_implant in ((0.0, PSDM), (top, NSDM)):
            self.box(MET1, 0, y - RAIL / 2, width, y + RAIL / 2)
            self.box(LI1, 0, y - LI_HALF, width, y + LI_HALF)
            # the n-well must overlap the n-tap by 0.18 um, also at the cell's ends
            self.box(TAP, TAP_INSET, y - TAP_HALF, width - TAP_INSET, y + TAP_HALF)
            self.box(tap_implant, 0, y - IMPLANT_HALF, width, y + IMPLANT_HALF)
            count = int((width - 2 * TAP_INSET - 0.24) // 0.46) + 1
            start = (width - (count - 1) * 0.46) / 2
            for i in range(count):
                x = start + i * 0.46
                self.box(LICON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
                self.box(MCON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

        self.box(NWELL, 0, NWELL_BOTTOM, width, top + 0.4)
        self.box(NSDM, 0, IMPLANT_HALF, width, NWELL_BOTTOM - 0.3)
        self.box(PSDM, 0, NWELL_BOTTOM, width, top - IMPLANT_HALF)
        self.box(LVTN, 0, LVTN_BOTTOM, width, LVTN_TOP)

    # wiring

    def to_rail(self, strip, rail_y):
        """Run a source strip on li1 into its rail."""
        if rail_y == 0:
            self.box(LI1, strip.left, 0, strip.right, strip.bottom + 0.01)
        else:
            self.box(LI1, strip.left, strip.top - 0.01, strip.right, rail_y)

    def gate_strap(self, nfet, pfet):
        """Join an nfet's top gate pad and a pfet's bottom gate pad on li1."""
        x = (nfet.gate.cx + pfet.gate.cx) / 2
        self.box(LI1, x - 0.085, nfet.gate.bottom, x + 0.085, pfet.gate.top)
        return x

    def strip_bar(self, lower, upper):
        """Join an nfet strip and a pfet strip above it on met1; returns the bar's x centre."""
        left = max(lower.left, upper.left) - 0.03
        right = min(lower.right, upper.right) + 0.03
        if right - left < 0.14:
            raise ValueError("source/drain strips too far apart for a straight bar")
        self.box(MET1, left, lower.bottom, right, upper.top)
        return (left + right) / 2

    def drain_bar(self, nfet, pfet):
        """Join a column's right-hand source/drain strips across the channel."""
        return self.strip_bar(nfet.right, pfet.right)


def snap_width(width):
    return math.ceil(width / SITE - 1e-9) * SITE


def on_grid(value):
    return round(value / 0.005) * 0.005


def merge(cell, left, right):
    """Join two devices an mcon space apart into one diffusion, and their strips' met1 pads into
    one, over the narrower device's height."""
    bottom = max(left.diff.bottom, right.diff.bottom)
    top = min(left.diff.top, right.diff.top)
    cell.box(DIFF, left.diff.right - 0.05, bottom, right.diff.left + 0.05, top)
    cell.box(MET1, left.right.left - 0.03, bottom, right.left.right + 0.03, top)


def inverter_column(cell, x, wn, wp, ln, lp):
    """One inverter: nfet below, pfet above, gates joined on li1, drains on met1."""
    nfet = cell.fet("n", wn, ln, "top", x)
    pfet_x = nfet.diff.cx - cell.device_width("p", wp, lp, "bottom") / 2
    pfet = cell.fet("p", wp, lp, "bottom", pfet_x)
    cell.to_rail(nfet.left, 0.0)
    cell.to_rail(pfet.left, ROW_HEIGHT)
    gate_x = cell.gate_strap(nfet, pfet)
    drain_x = cell.drain_bar(nfet, pfet)
    return nfet, pfet, gate_x, drain_x


def gate_input(cell, gate_x, y, offset=-0.45):
    """An li1 stub from a gate strap to an mcon on its source side; returns the mcon's centre."""
    x = gate_x + offset
    cell.box(LI1, min(x, gate_x) - 0.085, y - 0.085, max(x, gate_x) + 0.085, y + 0.085)
    cell.mcon(x, y)
    return x
