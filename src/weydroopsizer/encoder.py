"""The encoder's search as the hardware will make it: a six-level binary search over 64
positions with the chain centred in them, and the end rules of doc/sensor.md."""

POSITIONS = 64
LEVELS = 6
CODE_BITS = 7


class EncoderError(Exception):
    pass


def offset(bins):
    """Positions below the chain, which read as ones."""
    return POSITIONS // 2 - bins // 2


def bit(value):
    if isinstance(value, float) or value not in (0, 1):
        raise EncoderError(f"{value!r} is neither 0 nor 1")
    return int(value)


def check(pattern, bins):
    if not 2 <= bins <= POSITIONS:
        raise EncoderError(f"{bins} bins: the search covers 2 to {POSITIONS}")
    if len(pattern) != bins:
        raise EncoderError(f"{len(pattern)} values for {bins} bins")
    for value in pattern:
        bit(value)


def compare(latches, ref, inverting=True, parity=0):
    """The compared pattern from the latches' Q: 1 where the measured edge has passed. A bin
    reads its passed level as REF does, inverted at odd bins when the bins invert, and inverted
    everywhere when `parity` is 1 (an inverting line with an odd count of stages from the tap
    to the chain)."""
    ref, parity = bit(ref), bit(parity)
    return [bit(q) ^ ref ^ (j % 2 if inverting else 0) ^ parity for j, q in enumerate(latches)]


def code_from_latches(latches, ref, bins, inverting=True, parity=0):
    """The code the hardware gives for one sample of the latches and REF."""
    check(latches, bins)
    return code(compare(latches, ref, inverting, parity), bins)


def probes(position):
    """The positions the search reads on its way to `position` when every read is right."""
    found, read = 0, []
    for level in range(LEVELS - 1, -1, -1):
        probe = found + (1 << level) - 1
        read.append(probe)
        if probe < position:
            found += 1 << level
    return read


def search(padded):
    found = 0
    for level in range(LEVELS - 1, -1, -1):
        if padded[found + (1 << level) - 1]:
            found += 1 << level
    return found


def code(pattern, bins):
    """The code for a compared pattern of the chain (1 where the measured edge has passed)."""
    check(pattern, bins)
    low = offset(bins)
    padded = [1] * low + list(pattern) + [0] * (POSITIONS - low - bins)
    # the hardware subtracts the offset in CODE_BITS bits
    found = (search(padded) - low) % (1 << CODE_BITS)

    # underflow first, then overflow
    if pattern[0] == 0:
        return 0
    if found == bins - 1 and pattern[bins - 1] == 1:
        return bins
    return found


def least_gap(bins):
    """The least whole gap, in bins from the measured edge to the older one, for which the search
    returns the edge exactly at every position: every probe at or above the edge must lie below
    the older edge."""
    low = offset(bins)
    least = 1
    for edge in range(1, bins):
        above = [probe - low for probe in probes(low + edge) if low + edge <= probe < low + bins]
        if above:
            least = max(least, max(above) - edge + 1)
    return least
