"""Reads the launch path's OUT edges and the bin delays that benches/launch.sp writes.

The launches from 10 ns on are measured, one of each polarity, so that no figure rests on the
state the toggle started in. Each period must hold exactly one OUT edge, and the two measured
edges must be of opposite sense. A bin's delay is taken from c1 to c2 for the edge that OUT has
just launched, and the split is the difference of OUT's rise and fall delays from LAUNCH rising
over the mean of the bin's two delays.
"""

import argparse
import os
import sys

import latch_check
from latch_check import WaveformError, crossings

COLUMNS = ("time", "v(vdd)", "v(launch)", "v(out)", "v(c1)", "v(c2)")
FIRST = 10e-9
MEASURED = 2


def read(path):
    return latch_check.read(path, COLUMNS)


def edges(time, values, level):
    """Every crossing of level as (time, rising), in time order."""
    found = [(t, True) for t in crossings(time, values, level, True)]
    found += [(t, False) for t in crossings(time, values, level, False)]
    return sorted(found)


def first_after(found, start, end, name):
    inside = [edge for edge in found if start < edge[0] < end]
    if not inside:
        raise WaveformError(f"no {name} edge between {start:.4g} and {end:.4g} s")
    return inside[0]


def split(columns):
    """Returns the OUT rise and fall delays, the mean bin delay, all in s, and the split in bins."""
    time = columns["time"]
    half = columns["v(vdd)"][0] / 2
    launches = [t for t in crossings(time, columns["v(launch)"], half, True) if t > FIRST]
    if len(launches) < MEASURED:
        raise WaveformError(f"{len(launches)} LAUNCH rising edges after {FIRST:.3g} s, {MEASURED} needed")
    out = edges(time, columns["v(out)"], half)
    c1 = edges(time, columns["v(c1)"], half)
    c2 = edges(time, columns["v(c2)"], half)

    delays, bins = {}, []
    for k, launched in enumerate(launches[:MEASURED]):
        end = launches[k + 1] if k + 1 < len(launches) else time[-1]
        in_period = [edge for edge in out if launched < edge[0] < end]
        if len(in_period) != 1:
            raise WaveformError(f"{len(in_period)} OUT edges in the period from {launched:.4g} s, one expected")
        edge, rising = in_period[0]
        sense = "rise" if rising else "fall"
        if sense in delays:
            raise WaveformError(f"OUT makes two {sense} edges in a row: the launch path does not toggle")
        delays[sense] = edge - launched
        into, _ = first_after(c1, edge, end, "c1")
        out_of, _ = first_after(c2, into, end, "c2")
        bins.append(out_of - into)
    mean_bin = sum(bins) / len(bins)
    if mean_bin <= 0:
        raise WaveformError("the bin delay is not positive")
    return delays["rise"], delays["fall"], mean_bin, abs(delays["rise"] - delays["fall"]) / mean_bin


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "launch_edges.txt"))
    args = parser.parse_args()
    try:
        rise, fall, mean_bin, bins = split(read(args.waveforms))
    except WaveformError as error:
        print(f"launch_split: {error}", file=sys.stderr)
        return 1
    print(f"launch_rise_ps = {rise * 1e12:.2f}")
    print(f"launch_fall_ps = {fall * 1e12:.2f}")
    print(f"launch_bin_ps = {mean_bin * 1e12:.2f}")
    print(f"launch_split_bins = {bins:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
