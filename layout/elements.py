"""Delay-line element cells."""

import math

from kit import LI_SPACE, M1_SPACE, STRAP_HALF
from row import (DIFF_GAP, LI1, MET1, N_BOTTOM, N_WIDTH_MAX, P_BOTTOM, RAIL, ROW_HEIGHT, Row,
                 gate_input, inverter_column, snap_width)

CHANNEL_MID = (N_BOTTOM + N_WIDTH_MAX + P_BOTTOM) / 2
TRACK_HALF = 0.14
# met1 track under the nfets, clear of the VSS rail and of the drain bars, which start 0.02 um
# below the nfet diffusion
TRACK_Y = (RAIL / 2 + M1_SPACE + N_BOTTOM - 0.02 - M1_SPACE) / 2
EDGE = DIFF_GAP / 2


def on_grid(value):
    return math.ceil(value / 0.005 - 1e-6) * 0.005


def dl_buffer_devices(wn, wp, length):
    return [("n", wn, length, "top"), ("p", wp, length, "bottom")]


def dl_buffer(wn, wp, length):
    cell = Row("dl_buffer", dl_buffer_devices(wn, wp, length))
    x = DIFF_GAP / 2 + 0.6
    n1, p1, g1, d1 = inverter_column(cell, x, wn, wp, length, length)
    x = max(n1.diff.right, p1.diff.right) + DIFF_GAP + 0.2
    n2, p2, g2, d2 = inverter_column(cell, x, wn, wp, length, length)

    a_x = gate_input(cell, g1, CHANNEL_MID)
    mid_x = gate_input(cell, g2, CHANNEL_MID)
    cell.box(MET1, d1 - 0.07, CHANNEL_MID - 0.145, mid_x, CHANNEL_MID + 0.145)

    width = snap_width(max(n2.diff.right, p2.diff.right) + DIFF_GAP / 2)
    cell.frame(width)
    cell.port("A", a_x, CHANNEL_MID)
    cell.port("Y", d2, CHANNEL_MID)
    cell.rail_ports()
    return cell


# shared pieces of dl_tgate and dl_latch

def pass_gate(cell, x, wn, wp, length):
    """A transmission gate held on, its pfet shifted right of its nfet so that each gate strap
    reaches the far rail past the other device. The nfet's right and the pfet's left strip
    are joined on met1 (the gate's input); returns both devices and that bar's x centre."""
    nfet = cell.fet("n", wn, length, "top", x)
    model = cell.generated("p", wp, length, "bottom")
    strip = model.left.moved(-model.diff.left, 0)
    gate = model.gate.moved(-model.diff.left, 0)
    pfet_x = max(nfet.right.cx - strip.cx,
                 nfet.gate.cx + STRAP_HALF + LI_SPACE - strip.left,
                 nfet.right.right + LI_SPACE + STRAP_HALF - gate.cx)
    pfet = cell.fet("p", wp, length, "bottom", on_grid(pfet_x))

    cell.box(LI1, nfet.gate.cx - STRAP_HALF, nfet.gate.bottom, nfet.gate.cx + STRAP_HALF, ROW_HEIGHT)
    cell.box(LI1, pfet.gate.cx - STRAP_HALF, 0.0, pfet.gate.cx + STRAP_HALF, pfet.gate.top)
    middle_x = cell.strip_bar(nfet.right, pfet.left)
    return nfet, pfet, middle_x


def drop(cell, strip, top):
    """A met1 line from a source/drain strip down to the track under the nfets."""
    cell.box(MET1, strip.left - 0.03, TRACK_Y - TRACK_HALF, strip.right + 0.03, top)


def track(cell, left_strip, right_strip):
    cell.box(MET1, left_strip.left - 0.03, TRACK_Y - TRACK_HALF, right_strip.right + 0.03,
             TRACK_Y + TRACK_HALF)


def finish(cell, right, ports):
    return cell.close(snap_width(right + DIFF_GAP / 2), ports)


def dl_tgate_devices(wn, wp, length):
    return [("n", wn, length, "top"), ("p", wp, length, "bottom")]


def dl_tgate(wn, wp, length):
    cell = Row("dl_tgate", dl_tgate_devices(wn, wp, length))
    n1, p1, a_x = pass_gate(cell, EDGE, wn, wp, length)
    n2, p2, g2, d2 = inverter_column(cell, p1.diff.right + DIFF_GAP, wn, wp, length, length)

    # node x: pass-gate outer strips through the track, then the inverter's gate
    drop(cell, n1.left, n1.left.top)
    drop(cell, p1.right, p1.right.top)
    track(cell, n1.left, p1.right)
    gate_x = gate_input(cell, g2, CHANNEL_MID)
    cell.box(MET1, p1.right.left - 0.03, CHANNEL_MID - 0.145, gate_x, CHANNEL_MID + 0.145)

    right = max(n2.diff.right, p2.diff.right)
    return finish(cell, right, {"A": (a_x, CHANNEL_MID), "Y": (d2, CHANNEL_MID)})


def dl_latch_devices(wn, wp, length):
    return [("n", wn, length, "top"), ("p", wp, length, "bottom"),
            ("n", wn, length, "bottom"), ("p", wp, length, "top")]


def dl_latch(wn, wp, length):
    cell = Row("dl_latch", dl_latch_devices(wn, wp, length))
    n1, p1, a_x = pass_gate(cell, EDGE, wn, wp, length)
    n2, p2, g2, d2 = inverter_column(cell, p1.diff.right + DIFF_GAP, wn, wp, length, length)
    x = max(n2.diff.right, p2.diff.right) + DIFF_GAP
    n3, p3, g3, d3 = inverter_column(cell, x, wn, wp, length, length)

    # keeper, held off: gate pads face their own rails
    x = max(n3.diff.right, p3.diff.right) + DIFF_GAP
    n4 = cell.fet("n", wn, length, "bottom", x)
    p4 = cell.fet("p", wp, length, "top", n4.diff.cx - cell.device_width("p", wp, length, "top") / 2)
    cell.box(LI1, n4.gate.cx - STRAP_HALF, 0.0, n4.gate.cx + STRAP_HALF, n4.gate.top)
    cell.box(LI1, p4.gate.cx - STRAP_HALF, p4.gate.bottom, p4.gate.cx + STRAP_HALF, ROW_HEIGHT)
    y_bar = cell.strip_bar(n4.left, p4.left)
    cell.strip_bar(n4.right, p4.right)

    # node x: pass gate, first inverter's gate and keeper, joined through the track
    drop(cell, n1.left, n1.left.top)
    drop(cell, p1.right, p1.right.top)
    drop(cell, n4.right, n4.right.top)
    track(cell, n1.left, n4.right)
    gate_x = gate_input(cell, g2, CHANNEL_MID)
    cell.box(MET1, p1.right.left - 0.03, CHANNEL_MID - 0.145, gate_x, CHANNEL_MID + 0.145)

    # node xb, and Y back to the keeper
    gate_x = gate_input(cell, g3, CHANNEL_MID)
    cell.box(MET1, d2 - 0.07, CHANNEL_MID - 0.145, gate_x, CHANNEL_MID + 0.145)
    cell.box(MET1, d3 - 0.07, CHANNEL_MID - 0.145, y_bar + 0.07, CHANNEL_MID + 0.145)

    right = max(n4.diff.right, p4.diff.right)
    return finish(cell, right, {"A": (a_x, CHANNEL_MID), "Y": ((d3 + y_bar) / 2, CHANNEL_MID)})
