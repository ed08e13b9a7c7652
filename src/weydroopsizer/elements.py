"""The elements of k(V), each characterised on the extracted netlists of its drawn cells."""

import dataclasses
import re

LENGTHS = ("l35", "l50", "l70")
# nfet W of the drawn line element and bin inverter, um, for names without a width tag
DRAWN_WN = {"line": 0.42, "bin": 0.5}


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    kind: str
    cells: tuple
    inverting: bool = False
    # half period of a chain bench, ns: the driver, the element and its load settle within it at
    # ss, -40 C, 0.9 V (about three and a half of the element's slowest delays and 1.5 ns)
    settle_ns: int = 0

    @property
    def length_um(self):
        tag = self.name.rsplit("_", 1)[-1]
        return int(tag[1:]) / 100 if tag in LENGTHS else None

    @property
    def width_um(self):
        """The nfet W of a line element or bin: the wNN tag ahead of the L tag, or the drawn
        size. The pfet is twice as wide in a bin, and 1.0 um in a line element."""
        if self.length_um is None:
            return None
        tags = self.name.split("_")
        if re.fullmatch(r"w\d+", tags[-2]):
            return int(tags[-2][1:]) / 100
        return DRAWN_WN.get(self.kind)


# chain elements: kind, whether they invert, and the half period at each L
CHAINS = {
    "dl_buffer": ("line", False, (5, 7, 10)),
    "dl_latch": ("line", False, (8, 14, 23)),
    "dl_tgate": ("line", True, (6, 9, 13)),
    "tdc_bin": ("bin", True, (5, 5, 8)),
    "tdc_bin_buffer": ("bin", False, (5, 8, 13)),
}
# wider bins at L 0.35 um and their half periods, for weighing the bin's W against its L
WIDE_BINS = {"tdc_bin_w64_l35": 5, "tdc_bin_w100_l35": 5}


def _elements():
    table = []
    for index, length in enumerate(LENGTHS):
        for base, (kind, inverting, settle) in CHAINS.items():
            name = f"{base}_{length}"
            table.append(Element(name, kind, (name,), inverting, settle[index]))
    for name, settle in WIDE_BINS.items():
        table.append(Element(name, "bin", (name,), True, settle))
    table.append(Element("launch_path", "launch", ("launch_path", "dl_buffer_l35")))
    table.append(Element("clk_spine", "spine", ("clk_spine",)))
    table.append(Element("tdc_clock", "stage", ("tdc_pulse", "tdc_clock", "tdc_bin_l35")))
    table.append(Element("tdc_latch", "aperture", ("tdc_pulse", "tdc_clock", "tdc_bin_l35")))
    return {element.name: element for element in table}


ELEMENTS = _elements()

# what the edge names, and what the delay and energy are, for each kind
MEANING = {
    "line": ("input edge", "input to output, 50 % to 50 %", "per input edge"),
    "bin": ("input edge", "input to output, 50 % to 50 %, latch closed", "per input edge"),
    "launch": ("OUT edge", "LAUNCH rising to OUT", "per LAUNCH period"),
    "spine": ("P edge", "CLK rising to P (rise opens, fall closes the latches)", "per CLK period"),
    "stage": ("P edge", "PULSE_N to P (PULSE_N falling opens, rising closes the latches)",
              "per CLK period, with eight bins' clock load"),
    "aperture": ("D edge", "aperture a: P falling less D, at which Q resolves either way",
                 "per sampling pulse in which Q changes, latch and bin"),
}
