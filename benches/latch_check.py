"""Counts sampling-latch errors in the waveforms that benches/cell_current.sp writes.

A latch is open while P is high and PB is low, so the pulse is read from the lower of P and
VDD - PB. For every pulse, each latch must end up holding the value that D had a quarter of the
pulse width before the pulse closed, and its Q must stay there from one pulse width after the
close until the next pulse opens. A D edge between that sampling point and the moment the pulse
has fallen to a tenth of VDD is inside the aperture, and the bench must never place one there.
"""

import argparse
import os
import re
import sys

SIGNAL = re.compile(r"v\((d|ql)(\d+)\)$")


class WaveformError(Exception):
    pass


COLUMNS = ("time", "v(vdd)", "v(tp)", "v(tpb)")


def read(path, required=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name appears twice")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    for name in required:
        if name not in columns:
            raise WaveformError(f"{path}: no column {name}")
    if len(columns["time"]) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    return columns


def crossings(time, values, level, rising):
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found


def value_at(time, values, at):
    for i in range(1, len(time)):
        if time[i] >= at:
            t0, t1 = time[i - 1], time[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (at - t0) / (t1 - t0)
    raise WaveformError(f"no sample at {at:.4g} s")


def pulses(columns):
    time = columns["time"]
    vdd = columns["v(vdd)"][0]
    pulse = [min(p, vdd - pb) for p, pb in zip(columns["v(tp)"], columns["v(tpb)"])]
    opens = crossings(time, pulse, vdd / 2, True)
    closes = crossings(time, pulse, vdd / 2, False)
    if not opens:
        raise WaveformError("no pulse on the latches")
    found = []
    for k, opened in enumerate(opens):
        closed = [t for t in closes if t > opened]
        if not closed:
            raise WaveformError(f"the pulse opened at {opened:.4g} s never closes")
        low = [t for t in crossings(time, pulse, vdd / 10, False) if t > closed[0]]
        if not low:
            raise WaveformError(f"the pulse closed at {closed[0]:.4g} s never falls to a tenth of VDD")
        following = opens[k + 1] if k + 1 < len(opens) else time[-1]
        found.append((opened, closed[0], low[0], following))
    return found


def latches(columns):
    numbers = {}
    for name in columns:
        match = SIGNAL.match(name)
        if match:
            numbers.setdefault(int(match.group(2)), set()).add(match.group(1))
    pairs = sorted(n for n, kinds in numbers.items() if kinds == {"d", "ql"})
    if not pairs or len(pairs) != len(numbers):
        raise WaveformError("every latch needs both a D and a Q column")
    return pairs


def count_errors(columns):
    """Returns (errors, checks) over every pulse and latch."""
    time = columns["time"]
    vdd = columns["v(vdd)"][0]
    errors = checks = 0
    for opened, closed, low, following in pulses(columns):
        width = closed - opened
        sample = closed - width / 4
        settled = closed + width
        if settled >= following:
            raise WaveformError(f"the pulse closed at {closed:.4g} s leaves no hold time to check")
        for n in latches(columns):
            d, q = columns[f"v(d{n})"], columns[f"v(ql{n})"]
            edges = crossings(time, d, vdd / 2, True) + crossings(time, d, vdd / 2, False)
            inside = [t for t in edges if sample < t <= low]
            if inside:
                raise WaveformError(f"latch {n}: D edge at {inside[0]:.4g} s is inside the aperture")
            expected = value_at(time, d, sample) > vdd / 2
            window = [i for i, t in enumerate(time) if settled <= t < following]
            if not window:
                raise WaveformError(f"no time points between {settled:.4g} and {following:.4g} s")
            held = {q[i] > vdd / 2 for i in window}
            checks += 1
            if held != {expected}:
                errors += 1
    return errors, checks


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "latch_test.txt"))
    args = parser.parse_args()
    try:
        errors, checks = count_errors(read(args.waveforms))
    except WaveformError as error:
        print(f"latch_check: {error}", file=sys.stderr)
        return 1
    print(f"latch_errors = {errors}")
    print(f"latch_checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
