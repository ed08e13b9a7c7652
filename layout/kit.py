"""SKY130 layers, the few rules we draw to, and drawing helpers for klayout.db."""

import klayout.db as db

DBU = 0.001

# layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# rules, um
LI_WIDTH = 0.17
LI_SPACE = 0.17
M1_WIDTH = 0.14
M1_SPACE = 0.14
M2_WIDTH = 0.14
M2_SPACE = 0.14
DIFF_SPACE = 0.27
POLY_WIDTH = 0.15
M3_WIDTH = 0.3
M3_SPACE = 0.3
M4_WIDTH = 0.3
M4_SPACE = 0.3
CONTACT = 0.17
VIA = 0.15
VIA2_SIZE = 0.2

# via1 pads: enclosure 0.055 um, and 0.085 um on two opposite sides
VIA1_NARROW = 0.055
VIA1_WIDE = 0.085
# via2: met2 encloses it by 0.04 um, and 0.085 um on two opposite sides, met3 by 0.065 um
VIA2_M2_NARROW = 0.04
VIA2_M2_WIDE = 0.085
VIA2_M3 = 0.065
# via3: met3 encloses it by 0.06 um, and 0.09 um on two opposite sides, met4 by 0.065 um
VIA3_SIZE = 0.2
VIA3_M3_NARROW = 0.06
VIA3_M3_WIDE = 0.09
VIA3_M4 = 0.065

# poly on field keeps this far from diffusion (0.075 um rule)
POLY_FIELD = 0.08

# half widths of li1 straps, met1 wires, met1 tracks and the mcon pads on them
STRAP_HALF = 0.085
M1_HALF = 0.07
TRACK_HALF = 0.115
PAD_HALF = 0.145

# facing strips of neighbours on one diffusion, one mcon space apart
STRIP_STEP = 0.36

# Clearances from the cell edge are half of each spacing rule, so that any two cells abut.
# Pfets keep 0.18 um instead, which holds their generated n-well inside the cell.
P_EDGE = 0.18
LI_EDGE = 0.085
MET_EDGE = 0.07


def um(value):
    return int(round(value / DBU))


class Drawing:
    """A top cell in a layout, with boxes given in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.devices = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer(spec)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def hwire(self, spec, x1, x2, y, width):
        self.box(spec, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, spec, x, y1, y2, width):
        self.box(spec, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    # contacts and vias, each centred on (x, y)

    def mcon(self, x, y):
        """li1 to met1; the met1 pad is 0.29 um square, so that it meets the area rule alone."""
        h = CONTACT / 2
        self.box(MCON, x - h, y - h, x + h, y + h)
        self.box(LI1, x - h, y - h, x + h, y + h)
        self.box(MET1, x - h - 0.06, y - h - 0.06, x + h + 0.06, y + h + 0.06)

    def via1(self, x, y, wide_x=True):
        """met1 to met2: enclosure 0.055, and 0.085 along wide_x."""
        h = VIA / 2
        self.box(VIA1, x - h, y - h, x + h, y + h)
        ex, ey = (VIA1_WIDE, VIA1_NARROW) if wide_x else (VIA1_NARROW, VIA1_WIDE)
        self.box(MET1, x - h - ex, y - h - ey, x + h + ex, y + h + ey)
        self.box(MET2, x - h - ex, y - h - ey, x + h + ex, y + h + ey)

    def via2(self, x, y):
        """met2 to met3, the met2 pad long along y."""
        h = VIA2_SIZE / 2
        self.box(VIA2, x - h, y - h, x + h, y + h)
        self.box(MET2, x - h - VIA2_M2_NARROW, y - h - VIA2_M2_WIDE, x + h + VIA2_M2_NARROW,
                 y + h + VIA2_M2_WIDE)
        self.box(MET3, x - h - VIA2_M3, y - h - VIA2_M3, x + h + VIA2_M3, y + h + VIA2_M3)

    def via3(self, x, y):
        """met3 to met4, the met3 pad long along x."""
        h = VIA3_SIZE / 2
        self.box(VIA3, x - h, y - h, x + h, y + h)
        self.box(MET3, x - h - VIA3_M3_WIDE, y - h - VIA3_M3_NARROW, x + h + VIA3_M3_WIDE,
                 y + h + VIA3_M3_NARROW)
        self.box(MET4, x - h - VIA3_M4, y - h - VIA3_M4, x + h + VIA3_M4, y + h + VIA3_M4)

    def port(self, name, x, y, metal=1):
        label, pin = {1: (MET1_LABEL, MET1_PIN), 2: (MET2_LABEL, MET2_PIN),
                      4: (MET4_LABEL, MET4_PIN)}[metal]
        self.box(pin, x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        self.cell.shapes(self.layer(label)).insert(db.Text(name, db.Trans(um(x), um(y))))

    # devices drawn by Magic's generator

    def device(self, path):
        """Read one generated device GDS and return its cell and its terminal geometry."""
        if path in self.devices:
            return self.devices[path]
        before = {c.cell_index() for c in self.layout.each_cell()}
        self.layout.read(path)
        new = [c for c in self.layout.each_cell() if c.cell_index() not in before and c.name != self.cell.name]
        cells = new or [c for c in self.layout.each_cell() if c.name == _top_name(path)]
        if len(cells) != 1:
            raise RuntimeError(f"{path}: expected one device cell, found {len(cells)}")
        device = Device(self.layout, cells[0])
        self.devices[path] = device
        return device

    def place(self, device, x, y):
        """Place a device so that its diffusion's lower left corner lands on (x, y)."""
        dx = x - device.diff.left
        dy = y - device.diff.bottom
        self.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(um(dx), um(dy))))
        return Placed(device, dx, dy)

    def write(self, path):
        self.layout.write(path)

    # other drawn cells as subcells

    def adopt(self, other):
        """Copy another drawing's cell tree into this layout and return the copy of its top
        cell. A cell whose name is already here is taken as it is: generated devices are named
        after their parameters, and a cell placed twice is copied once."""
        def copy(source):
            existing = self.layout.cell(source.name)
            if existing is not None:
                return existing
            target = self.layout.create_cell(source.name)
            origin = source.layout()
            for index in origin.layer_indexes():
                target.shapes(self.layout.layer(origin.get_info(index))).insert(source.shapes(index))
            for instance in source.each_inst():
                array = instance.cell_inst.dup()
                array.cell_index = copy(instance.cell).cell_index()
                target.insert(array)
            return target
        return copy(other.cell)

    def labels(self, x=0.0):
        """Port positions of this drawing by name, in um, for the cell placed at x."""
        texts = self.cell.shapes(self.layer(MET1_LABEL)).each()
        return {t.text_string: (t.text_pos.x * DBU + x, t.text_pos.y * DBU) for t in texts if t.is_text()}


def _top_name(path):
    layout = db.Layout()
    layout.read(path)
    return layout.top_cell().name


# wiring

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


def path(cell, layer, half, points):
    """A wire through Manhattan corners, each leg widened by `half` on every side."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        cell.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Rect:
    def __init__(self, box, dbu=DBU):
        self.left = box.left * dbu
        self.bottom = box.bottom * dbu
        self.right = box.right * dbu
        self.top = box.top * dbu

    @property
    def cx(self):
        return (self.left + self.right) / 2

    @property
    def cy(self):
        return (self.bottom + self.top) / 2

    def moved(self, dx, dy):
        r = Rect(db.Box())
        r.left, r.right = self.left + dx, self.right + dx
        r.bottom, r.top = self.bottom + dy, self.top + dy
        return r


class Device:
    """A generated MOS device: diffusion, the two source/drain li1 strips and the gate's li1 pad."""

    def __init__(self, layout, cell):
        self.cell = cell
        diff = list(cell.shapes(layout.layer(*DIFF)).each())
        if len(diff) != 1:
            raise RuntimeError(f"{cell.name}: expected one diffusion box")
        self.diff = Rect(diff[0].box)
        strips, gates = [], []
        for shape in cell.shapes(layout.layer(*LI1)).each():
            r = Rect(shape.box)
            inside = r.cy > self.diff.bottom and r.cy < self.diff.top
            (strips if inside else gates).append(r)
        strips.sort(key=lambda r: r.cx)
        if len(strips) != 2 or len(gates) != 1:
            raise RuntimeError(f"{cell.name}: expected two source/drain strips and one gate pad")
        self.left, self.right = strips
        self.gate = gates[0]


class Placed:
    def __init__(self, device, dx, dy):
        self.device = device
        self.diff = device.diff.moved(dx, dy)
        self.left = device.left.moved(dx, dy)
        self.right = device.right.moved(dx, dy)
        self.gate = device.gate.moved(dx, dy)
