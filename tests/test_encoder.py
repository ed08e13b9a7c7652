import pytest

from weydroopsizer import encoder


def pattern(bins, edge, older=None):
    """Ones below the measured edge, zeros up to the older edge, ones again from it."""
    return [1 if j < edge or (older is not None and j >= older) else 0 for j in range(bins)]


def exact_for_every_edge(bins, gap):
    return all(encoder.code(pattern(bins, edge, edge + gap), bins) == edge for edge in range(1, bins))


@pytest.mark.parametrize("bins", [40, 48, 49, 64])
def test_thermometer_codes_and_end_rules(bins):
    for edge in range(bins + 1):
        assert encoder.code(pattern(bins, edge), bins) == edge
    assert encoder.code([0] + [1] * (bins - 1), bins) == 0
    assert encoder.code([1] * bins, bins) == bins
    assert encoder.code(pattern(bins, bins - 1), bins) == bins - 1


def test_first_probe_falls_on_the_middle_bin():
    assert encoder.probes(encoder.offset(48) + 10)[0] - encoder.offset(48) == 23
    assert encoder.probes(encoder.offset(64) + 10)[0] == 31


@pytest.mark.parametrize("bins", range(2, 65))
def test_least_gap_agrees_with_every_edge_and_older_edge(bins):
    least = encoder.least_gap(bins)
    wrong = [older - edge for edge in range(1, bins + 1) for older in range(edge + 1, bins + 1)
             if encoder.code(pattern(bins, edge, older), bins) != edge]
    assert (max(wrong) + 1 if wrong else 1) == least


@pytest.mark.parametrize("bins", [40, 48, 50, 64])
def test_centred_search_holds_just_above_the_gap_limit_and_not_below(bins):
    assert exact_for_every_edge(bins, encoder.least_gap(bins))
    assert not exact_for_every_edge(bins, encoder.least_gap(bins) - 1)
    assert encoder.least_gap(bins) <= bins / 2


def test_padding_above_alone_needs_a_32_bin_gap():
    # the first drawn plan: chain from position 0, zeros above it, first probe at bin 31
    def padded_above(values, bins):
        return encoder.search(list(values) + [0] * (encoder.POSITIONS - bins))

    bins = 48
    wrong = [edge for edge in range(1, 31) if padded_above(pattern(bins, edge, edge + 27), bins) != edge]
    assert wrong
    assert all(padded_above(pattern(bins, edge, edge + 32), bins) == edge for edge in range(1, bins - 32))


@pytest.mark.parametrize("values, bins", [([1, 0, 2], 3), ([1, 0], 3), ([1.0, 0, 0], 3), ([1] * 65, 65),
                                          (["1", 0], 2)])
def test_garbled_patterns_fail(values, bins):
    with pytest.raises(encoder.EncoderError):
        encoder.code(values, bins)
