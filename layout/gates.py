"""The encoder's gates: inv, nand2, nor2, xor2, mux2 and sel_buf."""

from flop import flush_left, flush_right, m1_path
from kit import (DIFF_SPACE, LI1, LI_SPACE, M1_HALF, M1_SPACE, MET1, P_EDGE, PAD_HALF, POLY,
                 POLY_WIDTH, STRAP_HALF, STRIP_STEP, contact, path, track)
from latch import li_path
from row import N_BOTTOM, ROW_HEIGHT, Row, merge, on_grid, snap_width
from schematics import GATE_N, GATE_P, SEL_BUF

N_DEVICE = ("n", *GATE_N, "top")
P_DEVICE = ("p", *GATE_P, "bottom")
N_BOTTOM_DEVICE = ("n", *GATE_N, "bottom")

# nfet diffusion, half a spacing rule from the cell edge
N_EDGE = DIFF_SPACE / 2

# Channel levels of the pins. B sits just clear of the nfet strips, the output's met1 jog one
# space above it, and A one space above the jog.
IN_LOW = on_grid(N_BOTTOM + GATE_N[0] + M1_SPACE + PAD_HALF)
JOG = on_grid(IN_LOW + PAD_HALF + M1_SPACE + M1_HALF)
IN_HIGH = on_grid(JOG + M1_HALF + M1_SPACE + PAD_HALF)

# met1 levels of the larger gates, one pad and one space apart from B's
LEVEL_STEP = 2 * PAD_HALF + M1_SPACE


def level(index):
    return on_grid(IN_LOW + index * LEVEL_STEP)


def gate_devices(wn=None, wp=None, length=None):
    return [N_DEVICE, P_DEVICE]


# placement

def chain(cell, kind, count, x, bottom=()):
    """Devices left to right from x, their gate pads facing the channel but for the nfets listed
    in bottom. Pfets share their facing strips. Nfets stand one mcon space apart on a diffusion
    fill, because a shared strip at L 0.15 um brings a gate pad within 0.2 um of the next gate."""
    spec = N_DEVICE if kind == "n" else P_DEVICE
    model = cell.generated(*spec)
    step = model.right.cx - model.left.cx + (STRIP_STEP if kind == "n" else 0.0)
    specs = [N_BOTTOM_DEVICE if i in bottom else spec for i in range(count)]
    placed = [cell.fet(*specs[i], on_grid(x + i * step)) for i in range(count)]
    if kind == "n":
        for left, right in zip(placed, placed[1:]):
            merge(cell, left, right)
    return placed


def strap(cell, nfet, pfet, y=None):
    """Join an nfet's gate pad to the pfet's above it on li1, straight where the pads overlap
    enough, else with one jog at height y; returns the x of a straight strap."""
    x = on_grid((nfet.gate.cx + pfet.gate.cx) / 2)
    if y is None:
        for pad in (nfet.gate, pfet.gate):
            if pad.left > x - STRAP_HALF + 1e-6 or pad.right < x + STRAP_HALF - 1e-6:
                raise ValueError(f"{cell.cell.name}: gate pads too far apart for a straight strap")
        cell.box(LI1, x - STRAP_HALF, nfet.gate.bottom, x + STRAP_HALF, pfet.gate.top)
        return x
    li_path(cell, (nfet.gate.cx, nfet.gate.cy), (nfet.gate.cx, y), (pfet.gate.cx, y),
            (pfet.gate.cx, pfet.gate.cy))
    return None


def bridge(cell, nfet, pfet, y=None):
    """Join an nfet's gate to a pfet gate in poly across the channel, with one jog at height y,
    or straight up from the nfet's gate into the pfet's gate pad."""
    start = (nfet.gate.cx, max(nfet.gate.cy, nfet.diff.top))
    end = (pfet.gate.cx, pfet.gate.cy)
    if y is None:
        path(cell, POLY, POLY_WIDTH / 2, [start, (nfet.gate.cx, end[1])])
        return
    path(cell, POLY, POLY_WIDTH / 2, [start, (nfet.gate.cx, y), (pfet.gate.cx, y), end])


def pin(cell, name, x, y):
    cell.mcon(x, y)
    cell.port(name, x, y)


def finish(cell, nfets, pfets, ports):
    right = max(nfets[-1].diff.right + N_EDGE, pfets[-1].diff.right + P_EDGE)
    return cell.close(snap_width(right), ports)


def first_inverter(cell):
    """The gate-size inverter at the cell's left edge, the pfet's drain strip over the nfet's so
    that the output rises straight on met1. Returns the devices, the gate strap's x, the
    output's x and where the input pin can sit."""
    n_model, p_model = cell.generated(*N_DEVICE), cell.generated(*P_DEVICE)
    shift = on_grid(n_model.right.cx - p_model.right.cx)
    n_left = P_EDGE - min(0.0, shift)
    nfet = chain(cell, "n", 1, n_left)[0]
    pfet = chain(cell, "p", 1, n_left + shift)[0]
    cell.to_rail(nfet.left, 0.0)
    cell.to_rail(pfet.left, ROW_HEIGHT)
    gate_x = strap(cell, nfet, pfet)

    out_x = flush_right(nfet.right)
    m1_path(cell, (out_x, nfet.right.cy), (out_x, pfet.right.cy))
    a_x = on_grid(min(gate_x, out_x - M1_HALF - M1_SPACE - PAD_HALF))
    return nfet, pfet, gate_x, out_x, a_x


# cells

def inv_devices(wn=None, wp=None, length=None):
    return gate_devices()


def inv(wn=None, wp=None, length=None):
    cell = Row("inv", inv_devices())

    nfet, pfet, gate_x, y_x, a_x = first_inverter(cell)
    pin(cell, "A", a_x, IN_HIGH)
    return finish(cell, [nfet], [pfet], {"Y": (y_x, JOG)})


def nand2_devices(wn=None, wp=None, length=None):
    return gate_devices()


def nand2(wn=None, wp=None, length=None):
    cell = Row("nand2", nand2_devices())

    # strips and gates VSS B ns A Y below, VDD B Y A VDD above
    n_b, n_a = chain(cell, "n", 2, P_EDGE)
    p_b, p_a = chain(cell, "p", 2, P_EDGE)
    cell.to_rail(n_b.left, 0.0)
    cell.to_rail(p_b.left, ROW_HEIGHT)
    cell.to_rail(p_a.right, ROW_HEIGHT)
    b_x = strap(cell, n_b, p_b)
    a_x = strap(cell, n_a, p_a)

    # Y jogs left over the channel, under A's pin and over B's
    low_x, high_x = n_a.right.cx, flush_left(p_b.right)
    m1_path(cell, (low_x, n_a.right.cy), (low_x, JOG), (high_x, JOG), (high_x, p_b.right.cy))
    pin(cell, "A", on_grid(max(a_x, high_x + M1_HALF + M1_SPACE + PAD_HALF)), IN_HIGH)
    pin(cell, "B", b_x, IN_LOW)
    return finish(cell, [n_b, n_a], [p_b, p_a], {"Y": (low_x, JOG)})


def nor2_devices(wn=None, wp=None, length=None):
    return gate_devices()


def nor2(wn=None, wp=None, length=None):
    cell = Row("nor2", nor2_devices())

    # strips and gates VSS A Y B VSS below, VDD A ps B Y above
    n_a, n_b = chain(cell, "n", 2, P_EDGE)
    p_a, p_b = chain(cell, "p", 2, P_EDGE)
    cell.to_rail(n_a.left, 0.0)
    cell.to_rail(n_b.right, 0.0)
    cell.to_rail(p_a.left, ROW_HEIGHT)
    a_x = strap(cell, n_a, p_a)
    b_x = strap(cell, n_b, p_b)

    # Y rises from the nfets' shared drain between the two pins and jogs right over B's
    low_x = on_grid(a_x + PAD_HALF + M1_SPACE + M1_HALF)
    high_x = flush_left(p_b.right)
    m1_path(cell, (low_x, n_a.right.cy), (low_x, JOG), (high_x, JOG), (high_x, p_b.right.cy))
    pin(cell, "A", a_x, IN_HIGH)
    pin(cell, "B", b_x, IN_LOW)
    return finish(cell, [n_a, n_b], [p_a, p_b], {"Y": (low_x, JOG)})


def mux2_devices(wn=None, wp=None, length=None):
    return gate_devices()


def mux2(wn=None, wp=None, length=None):
    cell = Row("mux2", mux2_devices())

    # Gates S, A, sb, S, B, x below and S, A, S, sb, B, x above, as the tristates' selects are
    # complementary. sb, VSS, na, x, nb, VSS, Y are the nfet strips, sb, VDD, pa, x, pb, VDD, Y the
    # pfet strips.
    n = chain(cell, "n", 6, N_EDGE)
    p = chain(cell, "p", 6, P_EDGE)
    for strip in (n[0].right, n[4].right):
        cell.to_rail(strip, 0.0)
    for strip in (p[0].right, p[4].right):
        cell.to_rail(strip, ROW_HEIGHT)

    # S crosses on li1, sb in poly
    cross_y = on_grid(IN_LOW + 2 * STRAP_HALF + LI_SPACE)
    li_path(cell, (n[3].gate.cx, n[3].gate.cy), (n[3].gate.cx, cross_y), (p[2].gate.cx, cross_y),
            (p[2].gate.cx, p[2].gate.cy))
    bridge(cell, n[2], p[3], level(2))

    # B jogs above the crossing, x above B
    s_x = strap(cell, n[0], p[0])
    a_x = strap(cell, n[1], p[1])
    strap(cell, n[4], p[4], on_grid(cross_y + 2 * STRAP_HALF + LI_SPACE))
    strap(cell, n[5], p[5], level(3))

    # sb from the drains on the left edge to column 2's nfet pad
    sb_x = flush_left(p[0].left)
    m1_path(cell, (sb_x, n[0].left.cy), (sb_x, p[0].left.cy))
    x_x = flush_right(p[3].left)
    sb_pad = on_grid(x_x - M1_HALF - M1_SPACE - PAD_HALF)
    contact(cell, sb_pad, level(0))
    track(cell, sb_x, sb_pad, level(0))

    # x from the tristates' bar to the output inverter
    m1_path(cell, (x_x, n[3].left.cy), (x_x, p[3].left.cy))
    contact(cell, p[5].gate.cx, level(3))
    track(cell, x_x, p[5].gate.cx, level(3))

    # S from the select inverter to the crossing
    s_pad = on_grid(max(s_x, sb_x + M1_HALF + M1_SPACE + PAD_HALF))
    for x in (s_pad, p[2].gate.cx):
        contact(cell, x, level(2))
    track(cell, s_pad, p[2].gate.cx, level(2))

    # Y
    low_x, high_x = flush_right(n[5].right), flush_right(p[5].right)
    m1_path(cell, (low_x, n[5].right.cy), (low_x, level(1)), (high_x, level(1)),
            (high_x, p[5].right.cy))

    pin(cell, "A", a_x, level(1))
    pin(cell, "B", n[4].gate.cx, level(0))
    return finish(cell, n, p, {"S": (s_pad, level(2)), "Y": (low_x, level(1))})


def xor2_devices(wn=None, wp=None, length=None):
    return gate_devices() + [N_BOTTOM_DEVICE]


def xor2(wn=None, wp=None, length=None):
    cell = Row("xor2", xor2_devices())

    # Gates A, B, A, ab, bb, B below and A, B, ab, bb, A, B above. ab, VSS, n1, Y, n2, VSS, bb are
    # the nfet strips, ab, VDD, pm, Y, pm, VDD, bb the pfet strips. Column 2's A crosses to column
    # 4 in poly, ab and bb step one column left on li1, and B's nfets turn their pads to the VSS
    # band, where B's track runs clear of the output.
    n = chain(cell, "n", 6, N_EDGE, bottom=(1, 5))
    p = chain(cell, "p", 6, P_EDGE)
    for strip in (n[0].right, n[4].right):
        cell.to_rail(strip, 0.0)
    for strip in (p[0].right, p[4].right):
        cell.to_rail(strip, ROW_HEIGHT)

    # gates
    a_x = strap(cell, n[0], p[0])
    bridge(cell, n[1], p[1])
    bridge(cell, n[5], p[5], level(2))
    bridge(cell, n[2], p[4], level(2))
    ab_y = on_grid(IN_LOW + 2 * STRAP_HALF + LI_SPACE)
    strap(cell, n[3], p[2], ab_y)
    strap(cell, n[4], p[3], on_grid(ab_y + 2 * STRAP_HALF + LI_SPACE))

    # Y
    y_x = flush_right(p[3].left)
    m1_path(cell, (y_x, n[3].left.cy), (y_x, p[3].left.cy))

    # A from column 0 to column 2's nfet pad
    ab_x = flush_left(p[0].left)
    a_pad = on_grid(max(a_x, ab_x + M1_HALF + M1_SPACE + PAD_HALF))
    a_cross = on_grid(y_x - M1_HALF - M1_SPACE - PAD_HALF)
    for x in (a_pad, a_cross):
        contact(cell, x, level(0))
    track(cell, a_pad, a_cross, level(0))

    # ab from the drains on the left edge
    m1_path(cell, (ab_x, n[0].left.cy), (ab_x, p[0].left.cy))
    contact(cell, p[2].gate.cx, level(1))
    track(cell, ab_x, p[2].gate.cx, level(1))

    # bb from the drains on the right edge
    low_x, high_x = flush_right(n[5].right), flush_right(p[5].right)
    contact(cell, n[4].gate.cx, level(0))
    m1_path(cell, (low_x, n[5].right.cy), (low_x, level(0)), (n[4].gate.cx, level(0)))
    m1_path(cell, (high_x, p[5].right.cy), (high_x, level(0)))

    # pm over the pfets
    pm_y = on_grid(p[0].diff.top + M1_SPACE + M1_HALF)
    left, right = p[1].right.cx, p[3].right.cx
    m1_path(cell, (left, p[1].right.cy), (left, pm_y), (right, pm_y), (right, p[3].right.cy))

    # B in the VSS band
    b_y = n[1].gate.cy
    for fet in (n[1], n[5]):
        contact(cell, fet.gate.cx, b_y)
    track(cell, n[1].gate.cx, n[5].gate.cx, b_y)

    return finish(cell, n, p, {"A": (a_pad, level(0)), "B": (n[1].gate.cx, b_y),
                               "Y": (y_x, level(2))})


def sel_buf_devices(wn=None, wp=None, length=None):
    sizes = {kind: (w, l) for _, kind, _, _, _, w, l in SEL_BUF[2:]}
    return gate_devices() + [("n", *sizes["n"], "top"), ("p", *sizes["p"], "bottom")]


def sel_buf(wn=None, wp=None, length=None):
    devices = sel_buf_devices()
    cell = Row("sel_buf", devices)

    nfet, pfet, gate_x, mid_x, a_x = first_inverter(cell)

    # Output inverter as two halves, sources outside and Y in the middle. The nfets stand one
    # mcon space apart on a diffusion fill, and the pfets share Y's strip, centred over the fill.
    n_spec, p_spec = devices[2], devices[3]
    n_wide, p_wide = cell.generated(*n_spec), cell.generated(*p_spec)
    n_step = n_wide.right.cx - n_wide.left.cx + STRIP_STEP
    p_step = p_wide.right.cx - p_wide.left.cx
    y_offset = (n_wide.right.cx + n_step + n_wide.left.cx) / 2 - n_wide.diff.left
    p_left = pfet.diff.right + DIFF_SPACE
    n_left = on_grid(max(nfet.diff.right + DIFF_SPACE,
                         p_left + p_wide.right.cx - p_wide.diff.left - y_offset))
    y_x = on_grid(n_left + y_offset)
    n_a = cell.fet(*n_spec, n_left)
    n_b = cell.fet(*n_spec, on_grid(n_left + n_step))
    merge(cell, n_a, n_b)
    p_a = cell.fet(*p_spec, on_grid(y_x - (p_wide.right.cx - p_wide.diff.left)))
    p_b = cell.fet(*p_spec, on_grid(p_a.diff.left + p_step))
    cell.to_rail(n_a.left, 0.0)
    cell.to_rail(n_b.right, 0.0)
    cell.to_rail(p_a.left, ROW_HEIGHT)
    cell.to_rail(p_b.right, ROW_HEIGHT)
    m1_path(cell, (y_x, n_a.right.cy), (y_x, p_a.right.cy))

    # mid to both halves' gates on li1, its contact kept one li1 space clear of A's strap
    link_y = on_grid(p_a.gate.bottom - LI_SPACE - STRAP_HALF - 0.2)
    straps = [strap(cell, n_a, p_a), strap(cell, n_b, p_b)]
    link_x = on_grid(gate_x + 2 * STRAP_HALF + LI_SPACE + 0.2)
    cell.mcon(link_x, link_y)
    cell.box(MET1, mid_x - M1_HALF, link_y - PAD_HALF, link_x, link_y + PAD_HALF)
    li_path(cell, (link_x, link_y), (straps[-1], link_y))

    pin(cell, "A", a_x, IN_HIGH)
    return finish(cell, [nfet, n_a, n_b], [pfet, p_a, p_b], {"Y": (y_x, IN_HIGH)})
