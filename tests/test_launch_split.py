import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.append(os.path.join(ROOT, "benches"))

import launch_split  # noqa: E402
from latch_check import WaveformError  # noqa: E402

NS = 1e-9
PS = 1e-12
SCRIPT = os.path.join(ROOT, "benches", "launch_split.py")
STEP = 5 * PS
END = 31 * NS
RAMP = 50 * PS


def step_signal(edges, start):
    """A 0/1 V signal from its start level and (time, rising) edges, each a 50 ps ramp."""
    def value(t):
        level = start
        for at, rising in edges:
            if t <= at:
                break
            target = 1.0 if rising else 0.0
            level = target if t >= at + RAMP else level + (target - level) * (t - at) / RAMP
        return level
    return value


def waveforms(path, rise=400, fall=380, bins=(200, 180), first_out=True, toggle=True, glitch=False,
              drop=None):
    """LAUNCH rising at 1, 11 and 21 ns; OUT rises after the launch at 11 ns when first_out."""
    launches = [1 * NS, 11 * NS, 21 * NS]
    senses = [not first_out, first_out, not first_out if toggle else first_out]
    out_edges, c1_edges, c2_edges = [], [], []
    level = not senses[0]
    for launched, rising in zip(launches, senses):
        delay = (rise if rising else fall) * PS
        # both ramps take 50 ps, so their midpoints are delay apart
        at = launched + delay
        if rising != level:
            out_edges.append((at, rising))
            level = rising
        into = at + 1 * NS
        c1_edges.append((into, rising))
        c2_edges.append((into + bins[0 if rising else 1] * PS, not rising))
    if glitch:
        out_edges += [(14 * NS, not senses[1]), (14.5 * NS, senses[1])]
        out_edges.sort()
    launch = step_signal([e for t in launches for e in ((t, True), (t + 5 * NS, False))], 0.0)
    out = step_signal(out_edges, 1.0 if not senses[0] else 0.0)
    c1 = step_signal(c1_edges, 0.0 if senses[0] else 1.0)
    c2 = step_signal(c2_edges, 1.0 if senses[0] else 0.0)
    names = ["time", "v(vdd)", "v(launch)", "v(out)", "v(c1)", "v(c2)"]
    if drop:
        names.remove(drop)
    lines = [" ".join(names)]
    for k in range(int(END / STEP) + 1):
        t = k * STEP
        row = {"time": t, "v(vdd)": 1.0, "v(launch)": launch(t), "v(out)": out(t), "v(c1)": c1(t),
               "v(c2)": c2(t)}
        lines.append(" ".join(f"{row[name]:.6e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("first_out", [True, False])
def test_rise_and_fall_are_told_apart_in_either_order(tmp_path, first_out):
    rise, fall, mean_bin, bins = launch_split.split(launch_split.read(
        waveforms(tmp_path / "w.txt", rise=430, fall=380, first_out=first_out)))
    assert rise == pytest.approx(430 * PS, abs=1 * PS)
    assert fall == pytest.approx(380 * PS, abs=1 * PS)
    assert mean_bin == pytest.approx(190 * PS, abs=1 * PS)
    assert bins == pytest.approx(50 / 190, abs=0.01)


def test_the_split_is_the_same_whichever_edge_is_slower(tmp_path):
    slow_rise = launch_split.split(launch_split.read(waveforms(tmp_path / "a.txt", rise=430, fall=380)))
    slow_fall = launch_split.split(launch_split.read(waveforms(tmp_path / "b.txt", rise=380, fall=430)))
    assert slow_rise[3] == pytest.approx(slow_fall[3], abs=0.005)
    assert slow_rise[0] > slow_rise[1] and slow_fall[0] < slow_fall[1]


def test_a_split_of_a_quarter_bin_is_printed_as_measured(tmp_path):
    path = waveforms(tmp_path / "w.txt", rise=450, fall=400, bins=(200, 200))
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["launch_split_bins"]) == pytest.approx(0.25, abs=0.005)
    assert float(figures["launch_rise_ps"]) == pytest.approx(450, abs=1)
    assert float(figures["launch_fall_ps"]) == pytest.approx(400, abs=1)
    assert float(figures["launch_bin_ps"]) == pytest.approx(200, abs=1)


def test_an_out_that_does_not_toggle_fails(tmp_path):
    with pytest.raises(WaveformError, match="edges in the period|does not toggle"):
        launch_split.split(launch_split.read(waveforms(tmp_path / "w.txt", toggle=False)))


def test_a_glitch_on_out_fails(tmp_path):
    with pytest.raises(WaveformError, match="3 OUT edges"):
        launch_split.split(launch_split.read(waveforms(tmp_path / "w.txt", glitch=True)))


@pytest.mark.parametrize("column", ["v(out)", "v(c2)", "v(launch)"])
def test_a_missing_column_fails(tmp_path, column):
    with pytest.raises(WaveformError, match="no column"):
        launch_split.read(waveforms(tmp_path / "w.txt", drop=column))


def test_a_garbled_line_fails(tmp_path):
    path = waveforms(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        launch_split.read(path)


def test_a_missing_file_fails_the_script(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "launch_split:" in result.stderr
    assert "launch_split_bins" not in result.stdout
