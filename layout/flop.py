"""The low-energy rising-edge D flop."""

from kit import (DIFF_SPACE, LI1, LI_SPACE, M1_HALF, M1_SPACE, MCON, MET1, MET_EDGE, P_EDGE, POLY,
                 POLY_FIELD, POLY_WIDTH, TRACK_HALF, contact, path, riser)
from row import ROW_HEIGHT, Row, merge, on_grid, snap_width
from schematics import DFF

LI_HALF = 0.085
N_PAD_POLY_HALF = 0.165

# The nfets sit as high as their implant allows (its edge lands on the row's n-select edge at
# 3.0 um). The channel holds one li1 lane, for clkb, between the nfet and pfet gate pads, so
# the pfets sit just high enough for their bottom pads to clear it by one li1 space.
N_DIFF_Y = 2.455
P_DIFF_Y = 4.15

# nfet diffusion, half a spacing rule from the cell edge
N_EDGE = 0.135

# Neighbouring nfets keep their facing strips one mcon space apart, joined by a diffusion fill.
# A strip shared at L 0.15 um would bring a gate pad within 0.2 um of the next gate, under the
# 0.21 um poly spacing.
N_STRIP_STEP = 0.36

# MP5 sits this far right of MN5, so that the pfet chain's gates overlap all four nfet gates
# they are bridged to in poly
P_OFFSET = 0.09

# Chains from left to right. The clock inverters share their supply strips, and MP9 stands one
# mcon space right of MP7 on a diffusion fill, to line up with MN9 and MN8.
N_CLOCK = ("MN1", "MN2")
P_CLOCK = ("MP1", "MP2")
N_DATA = ("MN3", "MN6", "MN5", "MN4", "MN7", "MN10", "MN9", "MN8")
P_DATA = ("MP3", "MP5", "MP4", "MP7", "MP9", "MP8")

# Gate pad sides. clkb, the clkb strap and one end of every poly bridge meet their pads in the
# channel. CLK and clkp meet theirs in the rail bands, and the far end of each bridge turns its
# pad away from the channel.
SIDES = {
    "MN1": "bottom", "MN2": "top", "MN3": "top", "MN6": "bottom", "MN5": "bottom",
    "MN4": "top", "MN7": "bottom", "MN10": "top", "MN9": "top", "MN8": "bottom",
    "MP1": "top", "MP2": "bottom", "MP3": "top", "MP5": "bottom", "MP4": "top",
    "MP7": "bottom", "MP9": "top", "MP8": "bottom",
}

SIZES = {name: (w, l) for name, _, _, _, _, w, l in DFF}


def device(name):
    return (name[1].lower(), *SIZES[name], SIDES[name])


def dff_devices(wn=None, wp=None, length=None):
    devices = []
    for name in N_CLOCK + N_DATA + P_CLOCK + P_DATA:
        if device(name) not in devices:
            devices.append(device(name))
    return devices


# wiring

def m1_path(cell, *points):
    path(cell, MET1, M1_HALF, points)


def bar(cell, lower, upper, x):
    """Join an nfet strip and the pfet strip above it with a met1 bar centred on x."""
    cell.box(MET1, x - M1_HALF, lower.diff.bottom, x + M1_HALF, upper.diff.top)


def flush_left(strip):
    """The x of a met1 wire flush with the left edge of a strip's met1 pad."""
    return strip.left - 0.03 + M1_HALF


def flush_right(strip):
    return strip.right + 0.03 - M1_HALF


def bridge(cell, nfet, pfet, n_name, p_name):
    """Join an nfet's gate to the pfet gate above it in poly across the channel."""
    n_half = N_PAD_POLY_HALF if SIDES[n_name] == "top" else SIZES[n_name][1] / 2
    p_half = max(N_PAD_POLY_HALF, SIZES[p_name][1] / 2)
    left = max(nfet.gate.cx - n_half, pfet.gate.cx - p_half)
    right = min(nfet.gate.cx + n_half, pfet.gate.cx + p_half)
    if right - left < POLY_WIDTH - 1e-9:
        raise RuntimeError(f"dff: {n_name} and {p_name} overlap too little for a bridge")
    x = on_grid(min(max(nfet.gate.cx, left + POLY_WIDTH / 2), right - POLY_WIDTH / 2))
    half = POLY_WIDTH / 2
    cell.box(POLY, x - half, nfet.diff.top + POLY_FIELD, x + half, pfet.diff.bottom - POLY_FIELD)


def strap(cell, nfet, pfet):
    """Join an nfet's top gate pad and a pfet's bottom gate pad on li1; returns the strap's x."""
    x = on_grid((nfet.gate.cx + pfet.gate.cx) / 2)
    cell.box(LI1, x - LI_HALF, nfet.gate.bottom, x + LI_HALF, pfet.gate.top)
    return x


# placement

def place_gate(cell, name, x, y):
    """Place a device with its gate centred on x and its diffusion's bottom edge at y."""
    model = cell.generated(*device(name))
    return cell.place(model, on_grid(x - model.gate.cx + model.diff.left), y)


def place_strip(cell, name, x, y):
    """Place a device with its left strip centred on x."""
    model = cell.generated(*device(name))
    return place_gate(cell, name, x + model.gate.cx - model.left.cx, y)


def dff(wn=None, wp=None, length=None):
    cell = Row("dff", dff_devices())

    # Clock inverters. MN1 stands under MP1's clkb strip, so that clkb rises straight between them.
    p, n = {}, {}
    p["MP1"] = cell.place(cell.generated(*device("MP1")), P_EDGE, P_DIFF_Y)
    p["MP2"] = place_strip(cell, "MP2", p["MP1"].right.cx, P_DIFF_Y)
    n["MN1"] = place_strip(cell, "MN1", p["MP1"].left.cx, N_DIFF_Y)
    n["MN2"] = place_strip(cell, "MN2", n["MN1"].right.cx + N_STRIP_STEP, N_DIFF_Y)
    merge(cell, n["MN1"], n["MN2"])

    # nfet data chain, leaving room for clkp to rise from the VSS band between MN2 and MN3
    x = p["MP2"].right.cx + M1_HALF + M1_SPACE + TRACK_HALF
    for name in N_DATA:
        n[name] = place_strip(cell, name, x, N_DIFF_Y)
        x = n[name].right.cx + N_STRIP_STEP
    for a, b in zip(N_DATA, N_DATA[1:]):
        merge(cell, n[a], n[b])
    if n["MN3"].diff.left - n["MN2"].diff.right < DIFF_SPACE - 1e-9:
        raise RuntimeError("dff: the data chain crowds the clock inverters")

    # pfet data chain, strips shared but for the fill on s
    p["MP5"] = place_gate(cell, "MP5", n["MN5"].gate.cx + P_OFFSET, P_DIFF_Y)
    model = cell.generated(*device("MP3"))
    p["MP3"] = place_gate(cell, "MP3", p["MP5"].left.cx - (model.right.cx - model.gate.cx), P_DIFF_Y)
    p["MP4"] = place_strip(cell, "MP4", p["MP5"].right.cx, P_DIFF_Y)
    p["MP7"] = place_strip(cell, "MP7", p["MP4"].right.cx, P_DIFF_Y)
    p["MP9"] = place_strip(cell, "MP9", p["MP7"].right.cx + N_STRIP_STEP, P_DIFF_Y)
    p["MP8"] = place_strip(cell, "MP8", p["MP9"].right.cx, P_DIFF_Y)
    merge(cell, p["MP7"], p["MP9"])
    if p["MP3"].diff.left - p["MP2"].diff.right < DIFF_SPACE - 1e-9:
        raise RuntimeError("dff: the pfet data chain crowds the clock inverters")

    # Channel levels, bottom to top: nfet pads, the clkb lane, pfet pads. m and Q run on met1
    # one space above the nfet strips, and mb, s and the D jog one space below the pfet strips,
    # as far from the lane as they can get. The rail bands carry clkp on met1 at their pad levels.
    n_level = n["MN3"].gate.cy
    p_level = p["MP2"].gate.cy
    n_run = n["MN3"].diff.top + M1_SPACE + M1_HALF
    p_run = p["MP2"].diff.bottom - M1_SPACE - M1_HALF
    lane = n["MN3"].gate.top + LI_SPACE + LI_HALF
    vss_level = n["MN6"].gate.cy
    vdd_level = p["MP3"].gate.cy

    # Rails. The pfets' supply strips climb on met1, because a top gate pad stands beside each.
    for strip in (n["MN2"].left, n["MN4"].left, n["MN9"].right):
        cell.to_rail(strip, 0.0)
    for strip in (p["MP1"].right, p["MP5"].right, p["MP9"].right):
        m1_path(cell, (strip.cx, strip.bottom + 0.02 + M1_HALF), (strip.cx, ROW_HEIGHT))

    # gates joined in poly: CLK, mb, m, Q and s
    for n_name, p_name in (("MN1", "MP1"), ("MN5", "MP5"), ("MN4", "MP4"), ("MN9", "MP9"), ("MN8", "MP8")):
        bridge(cell, n[n_name], p[p_name], n_name, p_name)

    # clkb: the inverter's drains, the lane, MN2 and MP2 on a strap, and the three pass gates
    clkb_x = p["MP1"].left.cx
    riser(cell, clkb_x, n["MN1"].left.top, p["MP1"].left.bottom)
    strap(cell, n["MN2"], p["MP2"])
    riser(cell, n["MN3"].gate.cx, n["MN3"].gate.bottom, lane)
    riser(cell, p["MP7"].gate.cx, p["MP7"].gate.top, lane)
    riser(cell, n["MN10"].gate.cx, n["MN10"].gate.bottom, lane)
    cell.box(LI1, clkb_x - LI_HALF, lane - LI_HALF, n["MN10"].gate.cx + LI_HALF, lane + LI_HALF)

    # clkp: met1 runs through the pads in both bands, joined on the way up to MP2 between MN2 and
    # MN3, clear of the clkb strap
    clkp_n, clkp_p = n["MN2"].right, p["MP2"].right
    cell.box(MET1, clkp_n.left - 0.03, n["MN2"].diff.bottom, clkp_p.cx + M1_HALF, n["MN2"].diff.top)
    m1_path(cell, (n["MN7"].gate.cx, vss_level), (clkp_p.cx, vss_level), (clkp_p.cx, clkp_p.bottom))
    for name in ("MN6", "MN7"):
        contact(cell, n[name].gate.cx, vss_level)
    m1_path(cell, (clkp_p.cx, clkp_p.top - 0.02), (clkp_p.cx, vdd_level), (p["MP3"].gate.cx, vdd_level))
    contact(cell, p["MP3"].gate.cx, vdd_level)

    # D rises to the pfet run and jogs over to MP3
    d_n, d_p = n["MN3"].left, p["MP3"].left
    d_x = flush_right(d_n)
    m1_path(cell, (d_x, d_n.top - 0.02), (d_x, p_run), (d_p.cx, p_run), (d_p.cx, d_p.bottom))

    # m: up from the nfets' shared drain, along the nfet run to MN4, and up to the pfets
    m_n, m_p = n["MN6"].left, p["MP5"].left
    m4 = n["MN4"].gate
    m1_path(cell, (m_n.cx, m_n.top - 0.02), (m_n.cx, n_run), (m4.cx, n_run))
    m1_path(cell, (flush_left(m_p), n_run), (flush_left(m_p), m_p.bottom))
    contact(cell, m4.cx, n_level)

    # mb: a bar between the drains, kept off MP7's pad, and the pfet run to MP5
    mb_x = flush_left(p["MP7"].left)
    bar(cell, n["MN7"], p["MP7"], mb_x)
    mp5 = p["MP5"].gate
    contact(cell, mp5.cx, p_level)
    m1_path(cell, (mp5.cx, p_run), (mb_x, p_run))

    # Q: a bar between the drains, kept off MP8's pad and the s bridge, and the nfet run to MN9
    q_n, q_p = n["MN8"].right, p["MP8"].right
    q_x = flush_right(q_p)
    if q_n.right + 0.03 - (q_x - M1_HALF) < 0.05:
        raise RuntimeError("dff: Q's bar barely reaches MN8's drain")
    bar(cell, n["MN8"], p["MP8"], q_x)
    mn9 = n["MN9"].gate
    contact(cell, mn9.cx, n_level)
    m1_path(cell, (mn9.cx, n_run), (q_x, n_run))

    # s: a bar between the drains, midway between MP7's pad and MN10's clkb riser, and the pfet
    # run to the far side of MP8's pad from Q
    s_x = on_grid((p["MP7"].gate.right + n["MN10"].gate.cx - LI_HALF) / 2)
    bar(cell, n["MN10"], p["MP7"], s_x)
    s_pad = p["MP8"].gate.left + LI_HALF
    contact(cell, s_pad, p_level)
    m1_path(cell, (s_x, p_run), (s_pad, p_run))

    right = max(max(d.diff.right for d in n.values()) + N_EDGE,
                max(d.diff.right for d in p.values()) + P_EDGE,
                q_x + M1_HALF + MET_EDGE)
    width = snap_width(right)
    cell.frame(width)

    # CLK pin on MN1's pad in the VSS band, 0.37 um wide to meet the met1 area rule alone
    clk = n["MN1"].gate
    cell.box(MCON, clk.cx - LI_HALF, vss_level - LI_HALF, clk.cx + LI_HALF, vss_level + LI_HALF)
    cell.box(MET1, clk.cx - 0.185, vss_level - TRACK_HALF, clk.cx + 0.185, vss_level + TRACK_HALF)
    cell.port("D", d_x, lane)
    cell.port("CLK", clk.cx, vss_level)
    cell.port("Q", q_x, lane)
    cell.rail_ports()
    return cell
