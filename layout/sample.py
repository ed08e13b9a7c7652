"""The sample path: CLK's buffer, the pulse generator, one spine stage and eight bins on its tracks."""

import klayout.db as db

import latch
import spine
from kit import M2_WIDTH, MET2, contact, track, um
from row import ROW_HEIGHT, Row
from schematics import CLK_BUFFER, SPINE_BIN, SPINE_BINS, variants

# the spine stage sits between bins 4 and 5, as in the sensor, so that P and PB reach four bins
# on each side and the chain track through it carries c4
CLOCK_AFTER = SPINE_BINS // 2

BUFFER_COLUMNS = (("MN1", "MP1"), ("MN2", "MP2"))


def bin_sizes():
    return variants()[SPINE_BIN][1:]


def clk_spine_devices(wn=None, wp=None, length=None):
    devices = spine.devices_of(CLK_BUFFER, [(n, p, None) for n, p in BUFFER_COLUMNS])
    for device in (spine.tdc_pulse_devices() + spine.tdc_clock_devices()
                   + latch.tdc_bin_devices(*bin_sizes())):
        if device not in devices:
            devices.append(device)
    return devices


def clk_spine(wn=None, wp=None, length=None):
    cell = Row("clk_spine", clk_spine_devices())

    # CLK buffer
    columns = [spine.Column(cell, CLK_BUFFER, n, p, riser=True) for n, p in BUFFER_COLUMNS]
    first, second = columns
    width = spine.row_of(cell, columns)
    for column in columns:
        column.sources_to_rails()
    first.feed(second)
    second.spine()
    cell.frame(width)

    # Subcells left to right, abutting. tdc_pulse keeps its met1 0.31 um inside its right edge
    # and off the P and PB heights, so the tracks and IN that end on bin 1's left edge touch
    # nothing there.
    bin_cell = latch.tdc_bin(*bin_sizes())
    bin_cell.cell.name = SPINE_BIN
    pulse = spine.tdc_pulse()
    clock = spine.tdc_clock()
    order = [pulse] + [bin_cell] * CLOCK_AFTER + [clock] + [bin_cell] * (SPINE_BINS - CLOCK_AFTER)
    placed = []
    for drawing in order:
        child = cell.adopt(drawing)
        cell.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(width), 0)))
        placed.append(drawing.labels(width))
        width += drawing.width
    pulse, clock = placed[0], placed[1 + CLOCK_AFTER]
    bins = placed[1:1 + CLOCK_AFTER] + placed[2 + CLOCK_AFTER:]

    # ck to the pulse generator's CLK track
    clk_x, clk_y = pulse["CLK"]
    ck_x = second.x + second.riser_x
    contact(cell, ck_x, clk_y)
    track(cell, ck_x, clk_x, clk_y)

    # PULSE_N over bins 1 to 4 on met2, straight at the spine stage's pad height, which the
    # pulse generator's output bar spans
    start_x, _ = pulse["PULSE_N"]
    end_x, pn_y = clock["PULSE_N"]
    cell.via1(start_x, pn_y, wide_x=False)
    cell.via1(end_x, pn_y, wide_x=False)
    cell.hwire(MET2, start_x, end_x, pn_y, M2_WIDTH)

    # ports
    cell.mcon(first.gate, clk_y)
    cell.port("CLK", first.gate, clk_y)
    cell.port("IN", *bins[0]["IN"])
    cell.port("OUT", *bins[-1]["OUT"])
    cell.port("P", *clock["P"])
    cell.port("PB", *clock["PB"])
    cell.width = width
    cell.rail_ports()
    return cell
