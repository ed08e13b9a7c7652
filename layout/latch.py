"""The TDC's pulsed sampling latch and the bins on it."""

import math

from kit import (DIFF_SPACE, LI1, LI_EDGE, LI_SPACE, M1_HALF, MET1, MET_EDGE, NWELL, P_EDGE,
                 PAD_HALF, POLY, POLY_FIELD, POLY_WIDTH, STRAP_HALF, STRIP_STEP, TRACK_HALF, Rect,
                 contact, riser, track)
from row import (CHAIN_TRACK, N_BOTTOM, P_TRACK, PB_TRACK, ROW_HEIGHT, Row, gate_input,
                 inverter_column, merge, on_grid, snap_width)
from schematics import LATCH

# IN mcon left of the gate strap
IN_OFFSET = 0.45

# diffusion, half a spacing rule from the cell edge
DIFF_EDGE = 0.135

# The latch's pfets sit 0.59 um below the row's, with their bottom gate pads just clear of
# CHAIN_TRACK, and its nfets hang from the top of the widest one. This keeps every poly bridge and
# li1 bar across the channel short.
LATCH_P_BOTTOM = 3.41

# Q's pad takes a via1 from met2 (0.15 um cut, met1 enclosure 0.085 um along x, 0.055 um along y)
Q_PAD = (0.16, 0.13)

# Chains from left to right. The x strips of both chains face each other, Q ends both chains,
# and MN4 and MN3 sit under MP4 and MP3 for straight poly bridges.
N_CHAIN = ("MN1", "MN2", "MN5", "MN4", "MN3")
P_CHAIN = ("MP1", "MP2", "MP4", "MP3")

# Gate pad sides. The P and PB pads face their tracks, MP4 and MP3 keep theirs clear of the VDD
# strip between them, and MN3 keeps its own clear of the Q lane.
SIDES = {
    "MN1": "top", "MN2": "bottom", "MN5": "top", "MN4": "top", "MN3": "bottom",
    "MP1": "bottom", "MP2": "top", "MP4": "bottom", "MP3": "bottom",
}

SIZES = {name: (w, l) for name, _, _, _, _, w, l in LATCH}


def grid_up(value):
    return math.ceil(value / 0.005 - 1e-6) * 0.005


def device(name):
    return (name[1].lower(), *SIZES[name], SIDES[name])


def tdc_latch_devices(wn=None, wp=None, length=None):
    devices = []
    for name in N_CHAIN + P_CHAIN:
        if device(name) not in devices:
            devices.append(device(name))
    return devices


# wiring

def gate_span(name, placed):
    half = SIZES[name][1] / 2
    return placed.gate.cx - half, placed.gate.cx + half


def bridge(cell, n, p, n_name, p_name, jog=None):
    """Join an nfet's gate to the pfet gate above it in poly across the channel, with one jog
    (at height `jog`, or halfway) where the two gates share less than a poly width."""
    n_left, n_right = gate_span(n_name, n[n_name])
    p_left, p_right = gate_span(p_name, p[p_name])
    bottom = n[n_name].diff.top + POLY_FIELD
    top = p[p_name].diff.bottom - POLY_FIELD
    left, right = max(n_left, p_left), min(n_right, p_right)
    if right - left >= POLY_WIDTH - 1e-9:
        cell.box(POLY, left, bottom, right, top)
        return
    if p_right < n_right:
        p_left = p_right - POLY_WIDTH
    else:
        p_right = p_left + POLY_WIDTH
    middle = on_grid((bottom + top) / 2) if jog is None else jog
    half = POLY_WIDTH / 2
    cell.box(POLY, n_left, bottom, n_right, middle + half)
    cell.box(POLY, min(n_left, p_left), middle - half, max(n_right, p_right), middle + half)
    cell.box(POLY, p_left, middle - half, p_right, top)


def li_path(cell, *points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        cell.box(LI1, min(x1, x2) - STRAP_HALF, min(y1, y2) - STRAP_HALF,
                 max(x1, x2) + STRAP_HALF, max(y1, y2) + STRAP_HALF)


# placement

def right_strip(cell, name, lefts):
    model = cell.generated(*device(name))
    return lefts[name] + model.right.cx - model.diff.left


def offsets(cell, names, shared):
    """Diffusion left edges of a chain, the first at 0."""
    lefts = {names[0]: 0.0}
    for last, name in zip(names, names[1:]):
        model = cell.generated(*device(name))
        # Neighbours that cannot share a strip keep their facing strips one mcon space apart,
        # joined by a diffusion fill. Nfets never share, because a shared strip at L 0.15 um puts a
        # gate pad 0.2 um from the next gate, under the 0.21 um poly spacing. Pfets share unless W
        # changes, as the wider diffusion would then end right at the narrower device's poly (poly.4).
        step = 0.0 if shared and SIZES[name][0] == SIZES[last][0] else STRIP_STEP
        lefts[name] = on_grid(right_strip(cell, last, lefts) + step - (model.left.cx - model.diff.left))
    return lefts


def place_chain(cell, names, lefts, x, y, top=False):
    """Place a chain with its diffusions' bottoms on y, or with their tops level with the widest
    one's, which stands on y."""
    widest = max(SIZES[name][0] for name in names)
    placed = {}
    for name in names:
        bottom = y + widest - SIZES[name][0] if top else y
        placed[name] = cell.place(cell.generated(*device(name)), x + lefts[name], bottom)
    for a, b in zip(names, names[1:]):
        if placed[b].left.cx - placed[a].right.cx > 0.01:
            merge(cell, placed[a], placed[b])
    return placed


def well_under(cell, pfets):
    """Fill the n-well under a pfet chain down to its lowest device well, to leave no notch."""
    layer = cell.layer(NWELL)
    boxes = []
    for placed in pfets:
        box = Rect(placed.device.cell.bbox_per_layer(layer))
        boxes.append(box.moved(placed.diff.left - placed.device.diff.left,
                               placed.diff.bottom - placed.device.diff.bottom))
    cell.box(NWELL, min(b.left for b in boxes), min(b.bottom for b in boxes),
             max(b.right for b in boxes), max(b.top for b in boxes))


def draw_latch(cell, left):
    """Draw the latch with no diffusion left of `left`; returns its pins and right extent."""
    n_lefts = offsets(cell, N_CHAIN, shared=False)
    p_lefts = offsets(cell, P_CHAIN, shared=True)

    # Q strips lined up, unless that would put the pfets left of the nfets
    shift = right_strip(cell, N_CHAIN[-1], n_lefts) - right_strip(cell, P_CHAIN[-1], p_lefts)
    n = place_chain(cell, N_CHAIN, n_lefts, left, N_BOTTOM, top=True)
    p = place_chain(cell, P_CHAIN, p_lefts, left + max(0.0, shift), LATCH_P_BOTTOM)
    well_under(cell, p.values())

    # rails; MN3 takes VSS through the diffusion it shares with MN4
    cell.to_rail(n["MN1"].left, 0.0)
    cell.to_rail(n["MN4"].right, 0.0)
    cell.to_rail(p["MP1"].left, ROW_HEIGHT)
    cell.to_rail(p["MP4"].right, ROW_HEIGHT)

    # P and PB
    contact(cell, n["MN2"].gate.cx, P_TRACK)
    pad = p["MP2"].gate
    contact(cell, pad.cx, pad.cy)
    cell.box(MET1, pad.cx - M1_HALF, pad.cy, pad.cx + M1_HALF, PB_TRACK)

    # D
    d_n, d_p = n["MN1"].gate, p["MP1"].gate
    li_path(cell, (d_n.cx, d_n.cy), (d_n.cx, CHAIN_TRACK), (d_p.cx, CHAIN_TRACK))
    cell.box(LI1, d_p.left, CHAIN_TRACK - STRAP_HALF, d_p.right, d_p.top)
    contact(cell, d_p.cx, CHAIN_TRACK)

    # x lane just under CHAIN_TRACK, from the nfet strip to MP3's pad, with a drop to the pfet strip
    x_lane = CHAIN_TRACK - TRACK_HALF - 2 * STRAP_HALF
    x_n, x_p = n["MN2"].right, p["MP2"].right
    x_pad = p["MP3"].gate
    x_riser = x_pad.left + STRAP_HALF
    riser(cell, x_n.cx, x_n.top, x_lane)
    riser(cell, x_p.cx, x_lane, x_p.bottom)
    riser(cell, x_riser, x_lane, x_pad.cy)
    li_path(cell, (x_n.cx, x_lane), (x_riser, x_lane))
    bridge(cell, n, p, "MN3", "MP3")

    # PB's bridge jogs just under the x lane, clear of MN2's poly end and MP4's gate pad
    bridge(cell, n, p, "MN5", "MP2", jog=on_grid(x_lane - STRAP_HALF - POLY_WIDTH / 2))

    # Q: a bar between the drains, and a lane along the nfet pads to MN4's, bridged to MP4
    q_n, q_p = n["MN3"].right, p["MP3"].right
    q_left = max(q_n.left, q_p.left, x_pad.right + LI_SPACE)
    q_x = q_left + STRAP_HALF
    cell.box(LI1, q_left, q_n.cy, q_x + STRAP_HALF, q_p.cy)
    keep = n["MN4"].gate
    cell.box(LI1, keep.left, keep.bottom, q_x + STRAP_HALF, keep.top)
    bridge(cell, n, p, "MN4", "MP4")
    q_y = on_grid((keep.cy + x_lane) / 2)
    contact(cell, q_x, q_y)
    cell.box(MET1, q_x - Q_PAD[0], q_y - Q_PAD[1], q_x + Q_PAD[0], q_y + Q_PAD[1])

    right = max(max(d.diff.right for d in n.values()) + DIFF_EDGE,
                max(d.diff.right for d in p.values()) + P_EDGE,
                q_x + STRAP_HALF + LI_EDGE,
                q_x + Q_PAD[0] + MET_EDGE)
    return {"D": (d_n.cx, d_p.cx), "Q": (q_x, q_y), "right": right}


def clock_tracks(cell, width):
    for y in (P_TRACK, PB_TRACK):
        cell.box(MET1, 0.0, y - TRACK_HALF, width, y + TRACK_HALF)


def finish(cell, right):
    width = snap_width(right)
    cell.frame(width)
    clock_tracks(cell, width)
    cell.port("P", width / 2, P_TRACK)
    cell.port("PB", width / 2, PB_TRACK)
    cell.rail_ports()
    return width


def tdc_latch(wn=None, wp=None, length=None):
    cell = Row("tdc_latch", tdc_latch_devices())
    pins = draw_latch(cell, P_EDGE)
    finish(cell, pins["right"])
    d_left, d_right = pins["D"]
    track(cell, d_left, d_right, CHAIN_TRACK)
    cell.port("D", d_right, CHAIN_TRACK)
    cell.port("Q", *pins["Q"])
    return cell


def tdc_bin_devices(wn, wp, length):
    element = [("n", wn, length, "top"), ("p", wp, length, "bottom")]
    return element + [d for d in tdc_latch_devices() if d not in element]


def draw_bin(name, stages, wn, wp, length):
    """A bin of `stages` inverters in a chain from IN to OUT, with OUT sampled by the latch."""
    cell = Row(name, tdc_bin_devices(wn, wp, length))

    # the IN stub left of the first gate strap must stay half an li1 space inside the edge
    column = cell.device_width("n", wn, length, "top")
    x = grid_up(max(P_EDGE, 2 * LI_EDGE + IN_OFFSET - column / 2))
    n, p, gate_x, drain_x = inverter_column(cell, x, wn, wp, length, length)
    in_x = gate_input(cell, gate_x, CHAIN_TRACK, -IN_OFFSET)

    # each further inverter takes the last drain on CHAIN_TRACK
    for _ in range(stages - 1):
        x = grid_up(max(n.diff.right, p.diff.right) + DIFF_SPACE)
        n, p, gate_x, next_drain = inverter_column(cell, x, wn, wp, length, length)
        stage_x = gate_input(cell, gate_x, CHAIN_TRACK, -IN_OFFSET)
        track(cell, drain_x, stage_x, CHAIN_TRACK)
        drain_x = next_drain

    pins = draw_latch(cell, max(n.diff.right, p.diff.right) + DIFF_SPACE)
    width = finish(cell, pins["right"])

    # IN and OUT meet the cell edges on CHAIN_TRACK, and OUT passes over the latch's D contact
    track(cell, PAD_HALF, in_x, CHAIN_TRACK)
    track(cell, drain_x, width - PAD_HALF, CHAIN_TRACK)
    cell.port("IN", PAD_HALF, CHAIN_TRACK)
    cell.port("OUT", width - PAD_HALF, CHAIN_TRACK)
    cell.port("Q", *pins["Q"])
    return cell


def tdc_bin(wn, wp, length):
    return draw_bin("tdc_bin", 1, wn, wp, length)


def tdc_bin_buffer_devices(wn, wp, length):
    return tdc_bin_devices(wn, wp, length)


def tdc_bin_buffer(wn, wp, length):
    return draw_bin("tdc_bin_buffer", 2, wn, wp, length)
