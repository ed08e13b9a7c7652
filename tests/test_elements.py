import pytest

from weydroopsizer.elements import ELEMENTS

import schematics


@pytest.mark.parametrize("name, width, length", [
    ("tdc_bin_w64_l35", 0.64, 0.35),
    ("tdc_bin_w100_l35", 1.0, 0.35),
    ("tdc_bin_l50", 0.5, 0.5),
    ("tdc_bin_buffer_l70", 0.5, 0.7),
    ("dl_tgate_l35", 0.42, 0.35),
    ("clk_spine", None, None),
])
def test_sizes_read_from_the_name(name, width, length):
    element = ELEMENTS[name]
    assert (element.width_um, element.length_um) == (width, length)


def test_every_characterisation_copy_has_the_size_it_is_drawn_at():
    copies = schematics.variants()
    chains = [element for element in ELEMENTS.values() if element.kind in ("line", "bin")]
    assert sorted(element.name for element in chains) == sorted(copies)
    for element in chains:
        _, wn, _, length = copies[element.name]
        assert (element.width_um, element.length_um) == (wn, length), element.name
