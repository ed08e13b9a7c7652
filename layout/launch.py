"""The launch path: LAUNCH's buffer, the gate onto s, OUT's inverters and the toggle's latch."""

from kit import (DIFF, DIFF_SPACE, LI1, LI_EDGE, LI_SPACE, M1_HALF, M1_SPACE, MET1, MET2, MET_EDGE,
                 PAD_HALF, STRAP_HALF, STRIP_STEP, TRACK_HALF, Rect, contact, path)
from row import N_BOTTOM, N_WIDTH_MAX, P_TRACK, PB_TRACK, ROW_HEIGHT, Row, merge, snap_width
from schematics import LAUNCH_PATH

# Strips of unequal widths carry their mcons at other heights, and Magic flags two such columns
# one mcon space apart where their ends pass each other; they stand 0.01 um further apart.
UNEVEN_STEP = 0.37
M2_HALF = 0.07
VIA_PAD_HALF = 0.16
# risers that face each other carry mcon pads at the same height
RISER_STEP = 0.43

# Diffusion keeps 0.18 um from the cell edges, as the pfets need to hold their generated n-well
# inside the cell.
DIFF_EDGE = 0.18

# Left to right: nfet, pfet, and whether the drain strips are on the left. Every gate pad faces
# the channel, where lb and lc run at the heights of the nfet and the pfet pads, and the two
# swap levels at the buffer. Left of it lb is low and lc high, as MN3 and MP3 need them. Right of
# it lc is low and lb high, for MN5, MP5, MN8 and MP8. MN9 and MP9 stand right of the buffer as
# well, beside MN10 and MP10, because kn and kp load s through them during the edge, and each of
# their pads reaches across the channel beside the other's. MN3 and MP3 stay apart from MN4 and
# MP4, so mn and mp run the length of the cell in the rail bands.
COLUMNS = (
    ("MN3", "MP3", True),
    ("MN1", "MP1", False),
    ("MN2", "MP2", True),
    ("MN5", "MP5", False),
    ("MN6", "MP6", False),
    ("MN7", "MP7", False),
    ("MN8", "MP8", False),
    ("MN10", "MP10", True),
    ("MN9", "MP9", True),
    ("MN11", "MP11", False),
    ("MN12", "MP12", False),
    ("MN4", "MP4", False),
)
BUFFER = ("MN1", "MN2")
# the output inverters keep diffusions of their own, so that they stay alike
ALONE = ("MN11", "MN12")

TABLE = {name: (kind, drain, gate, source, w, l)
         for name, kind, drain, gate, source, w, l in LAUNCH_PATH}
RAILS = {"VSS": 0.0, "VDD": ROW_HEIGHT}


def spec(name):
    kind, _, _, _, w, l = TABLE[name]
    return kind, w, l, "top" if kind == "n" else "bottom"


def launch_path_devices(wn=None, wp=None, length=None):
    names = [name for nfet, pfet, _ in COLUMNS for name in (nfet, pfet)]
    if sorted(names) != sorted(TABLE):
        raise RuntimeError("launch_path: the columns do not match the schematic's devices")
    devices = []
    for name in names:
        if spec(name) not in devices:
            devices.append(spec(name))
    return devices


def grid_up(value):
    return round(value / 0.005 + 0.4999) * 0.005


def height(rect):
    return rect.top - rect.bottom


class Pair:
    """An nfet under a pfet on one gate line, with both gate pads facing the channel."""

    def __init__(self, cell, nfet, pfet, drain_left):
        self.cell = cell
        self.names = {"n": nfet, "p": pfet}
        self.models = {}
        self.nets = {}
        self.gates = {}
        for row, name in self.names.items():
            _, drain, gate, source, _, _ = TABLE[name]
            model = cell.generated(*spec(name))
            centre = model.gate.cx
            self.models[row] = {key: getattr(model, key).moved(-centre, 0)
                                for key in ("diff", "left", "right", "gate")}
            self.nets[row] = (drain, source) if drain_left else (source, drain)
            self.gates[row] = gate
        self.risers = []
        self.merged = False
        self.crossed = False

    @property
    def strapped(self):
        return self.gates["n"] == self.gates["p"]

    def joined(self, side):
        return self.nets["n"][side] == self.nets["p"][side]

    def pad_half(self, row):
        return self.models[row]["gate"].right

    def riser_offset(self):
        return max(self.pad_half("n"), self.pad_half("p")) + LI_SPACE + STRAP_HALF

    def riser(self, side):
        return self.x + (self.riser_offset() if side else -self.riser_offset())

    def reach(self, row):
        """Where a crossed pair's gate pad climbs across the channel: the nfet's right of the
        pfet's pad, the pfet's left of the nfet's pad."""
        if row == "n":
            return self.x + self.pad_half("p") + LI_SPACE + STRAP_HALF
        return self.x - self.pad_half("n") - LI_SPACE - STRAP_HALF

    def li_extent(self):
        lefts, rights = [], []
        for model in self.models.values():
            for key in ("left", "right", "gate"):
                lefts.append(model[key].left)
                rights.append(model[key].right)
        if 0 in self.risers:
            lefts.append(-self.riser_offset() - STRAP_HALF)
        if 1 in self.risers:
            rights.append(self.riser_offset() + STRAP_HALF)
        if self.crossed:
            lefts.append(-self.pad_half("n") - LI_SPACE - 2 * STRAP_HALF)
            rights.append(self.pad_half("p") + LI_SPACE + 2 * STRAP_HALF)
        return min(lefts), max(rights)

    def after(self, other):
        """The least gate x that keeps this pair clear of `other` on its left."""
        least = []
        for row in ("n", "p"):
            mine, theirs = self.models[row], other.models[row]
            if self.merged:
                even = abs(height(mine["diff"]) - height(theirs["diff"])) < 1e-6
                step = STRIP_STEP if even else UNEVEN_STEP
                least.append(other.x + theirs["right"].cx + step - mine["left"].cx)
            else:
                least.append(other.x + theirs["diff"].right + DIFF_SPACE - mine["diff"].left)
        least.append(other.x + other.li_extent()[1] + LI_SPACE - self.li_extent()[0])
        if 1 in other.risers and 0 in self.risers:
            least.append(other.riser(1) + RISER_STEP + self.riser_offset())
        return grid_up(max(least))

    def first(self):
        """The least gate x that keeps this pair half a spacing rule inside the left edge."""
        least = [LI_EDGE - self.li_extent()[0]]
        for model in self.models.values():
            least.append(DIFF_EDGE - model["diff"].left)
            least.append(MET_EDGE + PAD_HALF - model["left"].cx)
        return grid_up(max(least))

    def draw(self, x, n_top):
        self.x = x
        n_spec = spec(self.names["n"])
        if n_spec[1] > N_WIDTH_MAX + 1e-9:
            raise ValueError(f"launch_path: {self.names['n']} is wider than the row allows")
        self.n = self.cell.place(self.cell.generated(*n_spec), x + self.models["n"]["diff"].left,
                                 n_top - n_spec[1])
        self.p = self.cell.fet(*spec(self.names["p"]), x + self.models["p"]["diff"].left)
        for row, placed in (("n", self.n), ("p", self.p)):
            for side, strip in enumerate((placed.left, placed.right)):
                net = self.nets[row][side]
                if net in RAILS:
                    self.cell.to_rail(strip, RAILS[net])
        if self.strapped:
            self.cell.gate_strap(self.n, self.p)
        for side in self.risers:
            self._riser(side)
        return self

    def _riser(self, side):
        """Join the drain strips on one side across the channel with li1 beside the gate pads."""
        x = self.riser(side)
        n = self.n.right if side else self.n.left
        p = self.p.right if side else self.p.left
        left, right = x - STRAP_HALF, x + STRAP_HALF
        self.cell.box(LI1, min(n.left, left), n.top - 0.17, max(n.right, right), n.top)
        self.cell.box(LI1, left, n.top - 0.17, right, p.bottom + 0.17)
        self.cell.box(LI1, min(p.left, left), p.bottom, max(p.right, right), p.bottom + 0.17)

    def clock(self, low, high):
        """Take the gate pads to the lanes at heights low and high; returns the mcon x on each."""
        cell, n, p = self.cell, self.n.gate, self.p.gate
        if not self.crossed:
            contact(cell, self.x, low)
            contact(cell, self.x, high)
            return self.x, self.x
        up, down = self.reach("n"), self.reach("p")
        cell.box(LI1, n.left, n.bottom, up + STRAP_HALF, n.top)
        cell.box(LI1, up - STRAP_HALF, n.bottom, up + STRAP_HALF, high)
        cell.box(LI1, down - STRAP_HALF, p.bottom, p.right, p.top)
        cell.box(LI1, down - STRAP_HALF, low, down + STRAP_HALF, p.top)
        contact(cell, up, high)
        contact(cell, down, low)
        return down, up

    def strip(self, row, side):
        placed = self.n if row == "n" else self.p
        return placed.right if side else placed.left


def stub(cell, strip, y):
    """Run a strip on li1 into a rail band, to an mcon at height y."""
    if y < strip.bottom:
        cell.box(LI1, strip.left, y - STRAP_HALF, strip.right, strip.bottom)
    else:
        cell.box(LI1, strip.left, strip.top, strip.right, y + STRAP_HALF)
    contact(cell, strip.cx, y)


def run(cell, x1, x2, y):
    """A minimum-width met1 run between mcon pads."""
    cell.box(MET1, x1, y - M1_HALF, x2, y + M1_HALF)


def lane(cell, points, y):
    for x in points:
        contact(cell, x, y)
    run(cell, min(points), max(points), y)


def leg(cell, x, via_y, y):
    """A met2 leg from a via1 to a run at height y, as wide as the via's pad, so that it leaves
    no notch beside the run."""
    end = y + (M2_HALF if y > via_y else -M2_HALF)
    cell.box(MET2, x - VIA_PAD_HALF, via_y, x + VIA_PAD_HALF, end)


def launch_path(wn=None, wp=None, length=None):
    cell = Row("launch_path", launch_path_devices())
    pairs = [Pair(cell, nfet, pfet, drain_left) for nfet, pfet, drain_left in COLUMNS]
    by_name = {pair.names["n"]: pair for pair in pairs}
    first, second = (by_name[name] for name in BUFFER)
    start, end = pairs.index(first), pairs.index(second)

    # shared diffusions, risers, and the clocked pairs whose pads meet the wrong lanes
    for left, right in zip(pairs, pairs[1:]):
        right.merged = (all(left.nets[row][1] == right.nets[row][0] for row in ("n", "p"))
                        and not {left.names["n"], right.names["n"]} & set(ALONE))
    for pair in pairs:
        if pair.joined(1):
            pair.risers.append(1)
        if pair.joined(0) and not pair.merged:
            pair.risers.append(0)
    sides = (("lb", "lc", pairs[:start]), ("lc", "lb", pairs[end + 1:]))
    for low_net, high_net, side in sides:
        for pair in side:
            if not pair.strapped:
                pair.crossed = (pair.gates["n"], pair.gates["p"]) == (high_net, low_net)

    # The nfets hang from one top edge, so that their gate pads stand level with the low lane
    # and the straps across the channel stay short.
    n_top = N_BOTTOM + max(w for kind, _, _, _, w, _ in TABLE.values() if kind == "n")
    previous = None
    for pair in pairs:
        pair.draw(pair.first() if previous is None else pair.after(previous), n_top)
        if pair.merged:
            merge(cell, previous.n, pair.n)
            merge(cell, previous.p, pair.p)
        previous = pair

    # channel levels: the clock lanes at the pad heights, two data lanes between them
    low = first.n.gate.cy
    high = first.p.gate.cy
    step = grid_up((high - low) / 3)
    if step < 2 * TRACK_HALF + M1_SPACE - 1e-9:
        raise RuntimeError("launch_path: the channel is too narrow for two data lanes")
    lane_a, lane_b = low + step, low + 2 * step

    # Right of the buffer, lb takes its high lane from MP2's pad, which it reaches on lane_a
    # over lc's riser.
    lb_x, lc_x = first.riser(1), second.riser(0)
    starts = ({"lb": lb_x, "lc": lc_x}, {"lc": lc_x, "lb": second.p.gate.right - STRAP_HALF})
    for (low_net, high_net, side), start_x in zip(sides, starts):
        clocked = [pair.clock(low, high) for pair in side if not pair.strapped]
        if clocked:
            lane(cell, [start_x[low_net]] + [x for x, _ in clocked], low)
            lane(cell, [start_x[high_net]] + [x for _, x in clocked], high)
    lane(cell, [lb_x, second.x], lane_a)

    # LAUNCH
    cell.mcon(first.x, lane_b)

    # tb and tq
    latch_keeper, tb_driver, gate = by_name["MN6"], by_name["MN7"], by_name["MN8"]
    lane(cell, [latch_keeper.x, tb_driver.riser(1)], lane_a)
    lane(cell, [latch_keeper.riser(1), tb_driver.x], lane_b)

    # s and sb
    s_keeper, first_out, second_out = by_name["MN10"], by_name["MN11"], by_name["MN12"]
    latch_clock, latch_input = by_name["MN3"], by_name["MN4"]
    lane(cell, [gate.riser(1), first_out.x], lane_a)
    lane(cell, [s_keeper.x, first_out.riser(1), second_out.x, latch_input.x], lane_b)

    # tq on to MN4 over the sb lane, on met2
    tq_x = latch_input.riser(1)
    contact(cell, tq_x, lane_a)
    cell.via1(tb_driver.x, lane_b)
    cell.via1(tq_x, lane_a)
    tq_y = grid_up((lane_b + high) / 2)
    leg(cell, tb_driver.x, lane_b, tq_y)
    leg(cell, tq_x, lane_a, tq_y)
    path(cell, MET2, M2_HALF, [(tb_driver.x, tq_y), (tq_x, tq_y)])

    # OUT
    out_x = second_out.riser(1)
    cell.mcon(out_x, lane_a)

    # mn and mp along the rail bands
    for row, y in (("n", P_TRACK), ("p", PB_TRACK)):
        ends = [latch_clock.strip(row, 0), latch_input.strip(row, 0)]
        for strip in ends:
            stub(cell, strip, y)
        run(cell, ends[0].cx, ends[1].cx, y)

    width = cell_width(cell)
    cell.frame(width)
    cell.port("LAUNCH", first.x, lane_b)
    cell.port("OUT", out_x, lane_a)
    cell.rail_ports()
    return cell


def cell_width(cell):
    def right(layer):
        return Rect(cell.cell.bbox_per_layer(cell.layer(layer))).right
    return snap_width(max(right(DIFF) + DIFF_EDGE, right(LI1) + LI_EDGE,
                          right(MET1) + MET_EDGE, right(MET2) + MET_EDGE))
