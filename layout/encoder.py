"""The encoder block: its typed-out instances in rows of abutted cells, wired over channels."""

import os

import klayout.db as db

import flop
import gates
from kit import (M2_SPACE, M2_WIDTH, M3_SPACE, M4_SPACE, MET1, MET2, MET3, MET4, VIA,
                 VIA1_NARROW, VIA1_WIDE, VIA2_M2_NARROW, VIA2_M3, VIA2_SIZE, VIA3_M4, VIA3_SIZE,
                 Drawing, um)
from row import RAIL, ROW_HEIGHT
from tdc_encoder import CODE_BITS, sizing_encoder

SIZING = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "sizing",
                      "droop_sensor.json")

LEAVES = {"inv": gates, "nand2": gates, "nor2": gates, "xor2": gates, "mux2": gates,
          "sel_buf": gates, "dff": flop}
SUPPLIES = ("VDD", "VSS")

# met2 verticals, one per pin, each rising from a via1 on the pin's met1 to its net's track
M2_HALF = M2_WIDTH / 2
VIA2_M2_HALF = VIA2_SIZE / 2 + VIA2_M2_NARROW
PITCH = VIA2_M2_HALF + M2_SPACE + M2_HALF
EDGE = M2_SPACE / 2

# met3 tracks in the channel above the row, as wide as a via2's met3 pad
TRACK = VIA2_SIZE + 2 * VIA2_M3
TRACK_PITCH = TRACK + M3_SPACE
CHANNEL_BOTTOM = ROW_HEIGHT + 1.0
TRACK_MIN = 1.0

# rows, each with its channel above it, the next row this far above the top track
ROWS = 3
ROW_GAP = 1.0

# met4 columns join a net's tracks in several rows, and carry each port to the top edge
COLUMN = VIA3_SIZE + 2 * VIA3_M4
COLUMN_PITCH = COLUMN + M4_SPACE
PORT_RISE = 1.0

# tracks run this far past their last via, for the via3's met3 pad
TRACK_END = 0.25

# each row's VSS tie to its track, left of the row, and the rails' straps beyond
TIE_OFFSET = 0.6
STRAP_OFFSET = 1.0
STRAP = 0.5

# candidate via1 centres on a pin's met1, um
STEP_X, STEP_Y = 0.005, 0.02
REACH = 3.0
CANDIDATES = 80


def pad_half(wide_x):
    """Half sizes of a via1's pad along x and y."""
    wide, narrow = VIA / 2 + VIA1_WIDE, VIA / 2 + VIA1_NARROW
    return (wide, narrow) if wide_x else (narrow, wide)


def box(x1, y1, x2, y2):
    return db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))


# pin access in the leaf cells

def pin_options(drawing):
    """For each signal pin, via1 centres (x, y, wide_x) where the via's met1 pad keeps the spacing
    rule to the cell's other nets and leaves no notch on its own, nearest the label first."""
    metal = db.Region(drawing.cell.begin_shapes_rec(drawing.layer(MET1))).merged()
    space = um(M2_SPACE)
    options = {}
    for name, (x, y) in drawing.labels().items():
        if name in SUPPLIES:
            continue
        own = metal.interacting(box(x - 0.001, y - 0.001, x + 0.001, y + 0.001))
        others = metal - own
        bounds = own.bbox()
        points = []
        for i in range(int((bounds.width() * 0.001) / STEP_X) + 1):
            px = round(bounds.left * 0.001 + i * STEP_X, 3)
            if abs(px - x) > REACH:
                continue
            for j in range(int((bounds.height() * 0.001) / STEP_Y) + 1):
                py = round(bounds.bottom * 0.001 + j * STEP_Y, 3)
                if abs(py - y) <= REACH:
                    points.append((abs(px - x) + abs(py - y), px, py))
        points.sort()
        found, seen = [], set()
        for _, px, py in points:
            h = VIA / 2
            if not (box(px - h, py - h, px + h, py + h) - own).is_empty():
                continue
            for wide_x in (False, True):
                hx, hy = pad_half(wide_x)
                pad = box(px - hx, py - hy, px + hx, py + hy)
                if (px, wide_x) in seen or not (others & pad.sized(space - 1)).is_empty():
                    continue
                joined = (own + pad).merged()
                if not joined.notch_check(space).is_empty() or not joined.width_check(space).is_empty():
                    continue
                found.append((px, py, wide_x))
                seen.add((px, wide_x))
            if len(found) >= CANDIDATES:
                break
        if not found:
            raise RuntimeError(f"{drawing.cell.name}: no room for a via1 on pin {name}")
        options[name] = found
    return options


def shapes(access, top):
    x, y, wide_x = access
    hx, hy = pad_half(wide_x)
    return [(x - hx, y - hy, x + hx, y + hy), (x - M2_HALF, y, x + M2_HALF, top)]


def apart(a, b, top):
    if abs(a[0] - b[0]) < PITCH - 1e-9:
        return False
    for p in shapes(a, top):
        for q in shapes(b, top):
            gap_x = max(q[0] - p[2], p[0] - q[2])
            gap_y = max(q[1] - p[3], p[1] - q[3])
            if gap_x < M2_SPACE - 1e-9 and gap_y < M2_SPACE - 1e-9:
                return False
    return True


def pin_access(drawing):
    """One via1 for each signal pin of a leaf cell, chosen so that all their met2 verticals rise
    apart and keep half a spacing inside the cell's edges, so that any two cells abut."""
    for layer in (MET2, MET3):
        if not drawing.cell.bbox_per_layer(drawing.layer(layer)).empty():
            raise RuntimeError(f"{drawing.cell.name}: uses met2 or met3, where the verticals run")
    options = pin_options(drawing)
    margin = {name: [a for a in found
                     if a[0] - max(pad_half(a[2])[0], VIA2_M2_HALF) >= EDGE - 1e-9
                     and a[0] + max(pad_half(a[2])[0], VIA2_M2_HALF) <= drawing.width - EDGE + 1e-9]
              for name, found in options.items()}
    names = sorted(margin, key=lambda name: len(margin[name]))

    def search(chosen):
        if len(chosen) == len(names):
            return chosen
        for option in margin[names[len(chosen)]]:
            if all(apart(option, other, CHANNEL_BOTTOM) for other in chosen):
                result = search(chosen + [option])
                if result:
                    return result
        return None

    chosen = search([])
    if chosen is None:
        raise RuntimeError(f"{drawing.cell.name}: no via1 places keep the pins' met2 apart")
    return dict(zip(names, chosen))


# the block

def tdc_encoder_devices(wn=None, wp=None, length=None):
    devices = []
    for name, module in LEAVES.items():
        for device in getattr(module, name + "_devices")():
            if device not in devices:
                devices.append(device)
    return devices


def left_edge(spans):
    """Tracks for net spans (net, left, right): each on the lowest track whose last span ends one
    met3 space before it begins."""
    ends, assigned = [], {}
    for net, left, right in sorted(spans, key=lambda span: span[1]):
        for index, end in enumerate(ends):
            if end + M3_SPACE <= left + 1e-9:
                ends[index] = right
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(right)
    return assigned, len(ends)


def placement(instances):
    """The generator's order, with each register moved next to what drives its D, or for a
    port, next to the first gate that reads it, so that no latch's Q runs the row's length. The
    buffer on a register's Q goes with it."""
    registers = [instance for instance in instances if instance[1] == "dff"]
    outputs = {nets["Q"] for _, _, nets in registers}
    buffers = {instance[2]["A"]: instance for instance in instances
               if instance[1] == "sel_buf" and instance[2]["A"] in outputs}
    gates_first = [instance for instance in instances
                   if instance[1] != "dff" and instance not in buffers.values()]
    drivers = {nets["Y"]: name for name, _, nets in gates_first}
    readers = {}
    for name, _, nets in gates_first:
        for pin, net in nets.items():
            if pin not in SUPPLIES and pin != "Y":
                readers.setdefault(net, name)
    anchors = {}
    for name, _, nets in registers:
        anchors[name] = drivers.get(nets["D"]) or readers.get(nets["D"])
        drivers[nets["Q"]] = name
        if nets["Q"] in buffers:
            drivers[buffers[nets["Q"]][2]["Y"]] = name
    for name, _, nets in registers:
        if anchors[name] is None:
            anchors[name] = drivers.get(nets["D"])

    order = list(gates_first)
    waiting = list(registers)
    while waiting:
        placed = {instance[0]: index for index, instance in enumerate(order)}
        ready = [instance for instance in waiting if anchors[instance[0]] in placed]
        if not ready:
            raise RuntimeError("tdc_encoder: a register has no placed driver or reader")
        for instance in ready:
            index = placed[anchors[instance[0]]] + 1
            while index < len(order) and (order[index][1] == "dff" or order[index] in buffers.values()):
                index += 1
            unit = [instance] + ([buffers[instance[2]["Q"]]] if instance[2]["Q"] in buffers else [])
            order[index:index] = unit
            placed = {instance[0]: index for index, instance in enumerate(order)}
            waiting.remove(instance)
    return order


def tdc_encoder(wn=None, wp=None, length=None):
    design = sizing_encoder(SIZING)
    block = design.build()
    cell = Drawing("tdc_encoder")
    ports = ([f"T{j}" for j in range(design.bins)] + ["REF", "CK"]
             + [f"CODE{bit}" for bit in range(CODE_BITS)])

    # leaf cells and their pin access
    leaves = {}
    for name, module in LEAVES.items():
        drawing = getattr(module, name)()
        leaves[name] = (drawing, pin_access(drawing))

    # rows of about equal length, in placement order
    order = placement(block.instances)
    total = sum(leaves[name][0].width for _, name, _ in order)
    members, done = [[]], 0.0
    for instance in order:
        width = leaves[instance[1]][0].width
        # a cell stays in the row of the two cells before it when it reads them
        recent = {net for _, _, nets in members[-1][-2:] for pin, net in nets.items() if pin in ("Y", "Q")}
        reads = {net for pin, net in instance[2].items() if pin not in ("Y", "Q", *SUPPLIES)}
        if len(members) < ROWS and done + width / 2 > len(members) * total / ROWS and not reads & recent:
            members.append([])
        members[-1].append(instance)
        done += width

    # Every other row runs right to left, so that a net across a row's end stays short.
    for index, row in enumerate(members):
        if index % 2:
            row.reverse()

    # pins of each row, x from the row's left end and y from its VSS rail
    rows = []
    for row in members:
        x, pins = 0.0, {}
        for _, name, nets in row:
            for pin, net in nets.items():
                if pin not in SUPPLIES:
                    ax, ay, wide_x = leaves[name][1][pin]
                    pins.setdefault(net, []).append((round(x + ax, 3), ay, wide_x))
            x = round(x + leaves[name][0].width, 3)
        if "VSS" in pins:
            pins["VSS"].append((-TIE_OFFSET, 0.0, True))
        columns = sorted(p[0] for net in pins if net != "VDD" for p in pins[net])
        for left, right in zip(columns, columns[1:]):
            if right - left < PITCH - 1e-9:
                raise RuntimeError(f"tdc_encoder: met2 verticals at {left} and {right} um crowd")
        rows.append({"cells": row, "pins": pins, "width": x})
    width = max(row["width"] for row in rows)

    # a met4 column for each port and each net that spans rows, nearest the mean of its pins
    spread = {}
    for index, row in enumerate(rows):
        for net in row["pins"]:
            if net not in SUPPLIES:
                spread.setdefault(net, set()).add(index)
    wanted = {}
    for net, indices in spread.items():
        if net in ports or len(indices) > 1:
            xs = [p[0] for index in indices for p in rows[index]["pins"][net]]
            wanted[net] = sum(xs) / len(xs)
    slots = int((width - COLUMN_PITCH) // COLUMN_PITCH)
    taken, column = set(), {}
    for net in sorted(wanted, key=lambda net: wanted[net]):
        best = min((k for k in range(slots + 1) if k not in taken),
                   key=lambda k: abs(COLUMN_PITCH / 2 + k * COLUMN_PITCH - wanted[net]))
        taken.add(best)
        column[net] = round(COLUMN_PITCH / 2 + best * COLUMN_PITCH, 3)

    # met3 tracks of each row: its nets with two pins or a column there
    for row in rows:
        spans = []
        for net, places in row["pins"].items():
            if net == "VDD" or (len(places) < 2 and net not in column):
                continue
            xs = [p[0] for p in places] + ([column[net]] if net in column else [])
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            spans.append((net, left, max(right, left + TRACK_MIN)))
        row["spans"] = spans
        row["tracks"], row["count"] = left_edge(spans)

    # Rows top to bottom in placement order, each with its channel above it, so that the first
    # stage, which reads the latches, has the shortest rise to the ports.
    base = 0.0
    for row in reversed(rows):
        row["base"] = base
        base = round(base + CHANNEL_BOTTOM + (row["count"] - 1) * TRACK_PITCH + TRACK / 2 + ROW_GAP, 3)
    top = round(base - ROW_GAP + PORT_RISE, 3)

    heights = {}
    for row in rows:
        b = row["base"]
        x = 0.0
        for _, name, _ in row["cells"]:
            drawing = leaves[name][0]
            child = cell.adopt(drawing)
            cell.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(b))))
            x = round(x + drawing.width, 3)

        # pins tied to VDD take a via1 onto the rail they rise through
        for px, py, wide_x in row["pins"].get("VDD", []):
            cell.via1(px, b + py, wide_x)
            cell.box(MET2, px - M2_HALF, b + py, px + M2_HALF, b + ROW_HEIGHT)
            cell.via1(px, b + ROW_HEIGHT, True)

        # tracks, and each pin's vertical up to its track
        for net, left, right in row["spans"]:
            y = round(b + CHANNEL_BOTTOM + row["tracks"][net] * TRACK_PITCH, 3)
            heights.setdefault(net, []).append(y)
            cell.box(MET3, left, y - TRACK / 2, right, y + TRACK / 2)
            for px, py, wide_x in row["pins"][net]:
                cell.via1(px, b + py, wide_x)
                cell.box(MET2, px - M2_HALF, b + py, px + M2_HALF, y)
                cell.via2(px, y)
            if net in column:
                cell.via3(column[net], y)

    # columns between a net's tracks, and for a port on up to the top edge, where it is labelled
    for net, x in column.items():
        low, high = min(heights[net]), max(heights[net])
        if net in ports:
            high = top
            cell.port(net, x, top - COLUMN / 2, metal=4)
        cell.box(MET4, x - COLUMN / 2, low - COLUMN / 2, x + COLUMN / 2, high)
    for name in ports:
        if name not in column:
            raise RuntimeError(f"tdc_encoder: port {name} reaches no pin")

    # Rails: each row's VSS runs left to a strap that joins them all, and each row's VDD right
    # to another. The VSS ties of the rows' tracks stand on the left runs.
    strap_left = -TIE_OFFSET - STRAP_OFFSET
    strap_right = width + STRAP_OFFSET
    first, last = rows[-1]["base"], rows[0]["base"]
    for row in rows:
        b = row["base"]
        cell.box(MET1, strap_left, b - RAIL / 2, RAIL, b + RAIL / 2)
        cell.box(MET1, row["width"] - RAIL, b + ROW_HEIGHT - RAIL / 2, strap_right,
                 b + ROW_HEIGHT + RAIL / 2)
    cell.box(MET1, strap_left - STRAP, first - RAIL / 2, strap_left, last + RAIL / 2)
    cell.box(MET1, strap_right, first + ROW_HEIGHT - RAIL / 2, strap_right + STRAP,
             last + ROW_HEIGHT + RAIL / 2)
    cell.port("VSS", rows[-1]["width"] / 2, 0.0)
    cell.port("VDD", rows[-1]["width"] / 2, ROW_HEIGHT)
    cell.width = width
    cell.tracks = [row["count"] for row in rows]
    cell.columns = len(column)
    return cell
