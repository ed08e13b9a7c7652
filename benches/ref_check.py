"""Counts the samples that REF loses in the waveforms that benches/ref_drive.sp writes.

A sample is taken at each rising CLK edge. It is lost when a REF net, read 9.7 ns after the edge,
just before the next edge clocks the encoder's registers, is not at the level that D had at the
edge, or sits between 20 % and 80 % of the supply. Every column other than time, v(vdd), v(clk)
and v(d) is a REF net, and there must be at least one.
"""

import argparse
import os
import sys

from latch_check import WaveformError, crossings, read, value_at

COLUMNS = ("time", "v(vdd)", "v(clk)", "v(d)")
READ_AFTER = 9.7e-9
LOW, HIGH = 0.2, 0.8


def level(volts, vdd):
    """1 or 0, or None between the levels."""
    if volts >= HIGH * vdd:
        return 1
    if volts <= LOW * vdd:
        return 0
    return None


def count_lost(columns):
    """Returns (lost, checks, the first lost sample's words or None)."""
    time, vdd = columns["time"], columns["v(vdd)"][0]
    nets = [name for name in columns if name not in COLUMNS]
    if not nets:
        raise WaveformError("no REF net to check")
    edges = [t for t in crossings(time, columns["v(clk)"], vdd / 2, True) if t + READ_AFTER <= time[-1]]
    if not edges:
        raise WaveformError("no CLK edge with a read point inside the run")
    lost, first = 0, None
    for number, edge in enumerate(edges):
        d = level(value_at(time, columns["v(d)"], edge), vdd)
        if d is None:
            raise WaveformError(f"D is between the levels at the CLK edge at {edge:.4g} s")
        wrong = [name for name in nets
                 if level(value_at(time, columns[name], edge + READ_AFTER), vdd) != d]
        if wrong:
            lost += 1
            first = first or f"sample {number} (CLK at {edge * 1e9:.2f} ns, D {d}): {', '.join(wrong)}"
    return lost, len(edges), first


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ref_drive.txt"))
    args = parser.parse_args()
    try:
        lost, checks, first = count_lost(read(args.waveforms, COLUMNS))
    except WaveformError as error:
        print(f"ref_check: {error}", file=sys.stderr)
        return 1
    if first:
        print(f"ref_check: first lost: {first}", file=sys.stderr)
    print(f"ref_lost = {lost}")
    print(f"ref_checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
