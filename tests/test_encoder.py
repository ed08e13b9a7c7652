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


# the model from the latches' Q and REF, as the hardware sees them

import json
import math
import os

SIZING = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sizing", "droop_sensor.json")
SIZED_BINS = json.load(open(SIZING))["sensor"]["bins"]


def latches(bins, edge, gap, ref, parity=0):
    """The latches' Q for a measured edge at position `edge` (bins) and the older edge `gap` bins
    beyond it, positions taken as whole bins passed, in a chain of inverting bins."""
    passed = [1 if j < math.floor(edge) or j >= math.floor(edge + gap) else 0 for j in range(bins)]
    return [p ^ ref ^ (j % 2) ^ parity for j, p in enumerate(passed)]


@pytest.mark.parametrize("bins", [40, 48, SIZED_BINS, 64])
@pytest.mark.parametrize("ref", [0, 1])
def test_model_is_exact_just_above_the_gap_limit_and_wrong_a_few_bins_below(bins, ref):
    gap = encoder.least_gap(bins)
    for edge in range(1, bins):
        assert encoder.code_from_latches(latches(bins, edge + 0.5, gap + 0.5, ref), ref, bins) == edge
    wrong = [edge for edge in range(1, bins)
             if encoder.code_from_latches(latches(bins, edge, gap - 3, ref), ref, bins) != edge]
    assert wrong


def test_padding_above_alone_needs_32_bins_whatever_the_count():
    def above_only(values, bins):
        return encoder.search(list(values) + [0] * (encoder.POSITIONS - bins))

    for bins in (40, 48, SIZED_BINS, 64):
        for edge in range(1, min(bins - 32, 32)):
            assert above_only(pattern(bins, edge, edge + 32), bins) == edge
        assert any(above_only(pattern(bins, edge, edge + 29), bins) != edge for edge in range(1, 31))


@pytest.mark.parametrize("ref", [0, 1])
def test_end_rules_on_the_latches(ref):
    assert encoder.code_from_latches(latches(64, -3.5, 34, ref), ref, 64) == 0
    for bins in (40, 48, SIZED_BINS, 64):
        gap = bins / 2 + 1
        assert encoder.code_from_latches(latches(bins, bins, gap, ref), ref, bins) == bins
        assert encoder.code_from_latches(latches(bins, bins - 1, gap, ref), ref, bins) == bins - 1
        assert encoder.code_from_latches(latches(bins, 2, gap, ref), ref, bins) == 2


@pytest.mark.parametrize("bins", [40, 48, SIZED_BINS, 64])
def test_a_bubble_next_to_the_edge_reads_within_a_bin(bins):
    gap = bins // 2 + 1
    for edge in range(2, bins - 2):
        for bubble in (edge - 1, edge):
            values = latches(bins, edge, gap, 0)
            values[bubble] ^= 1
            assert abs(encoder.code_from_latches(values, 0, bins) - edge) <= 1


@pytest.mark.parametrize("values, ref", [([0] * 47, 0), ([0] * 48 + [1], 0), ([0] * 47 + [2], 0),
                                         ([0] * 48, 2), ([0] * 47 + [0.0], 0), ([0] * 47 + [None], 0)])
def test_garbled_latches_fail(values, ref):
    with pytest.raises(encoder.EncoderError):
        encoder.code_from_latches(values, ref, 48)


def test_the_pattern_worked_in_the_sensor_notes():
    passed = [1 if j < 20 or j >= 50 else 0 for j in range(54)]
    values = [p ^ 1 ^ (j % 2) for j, p in enumerate(passed)]
    assert [values[j] for j in (26, 10, 18, 22, 20, 19)] == [1, 0, 0, 1, 1, 1]
    assert [probe - encoder.offset(54) for probe in encoder.probes(25)] == [26, 10, 18, 22, 20, 19]
    assert encoder.code_from_latches(values, 1, 54) == 20
