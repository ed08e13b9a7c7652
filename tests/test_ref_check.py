import os
import subprocess
import sys

import pytest

from conftest import ROOT, value

sys.path.append(os.path.join(ROOT, "benches"))

import latch_check  # noqa: E402
import ref_check  # noqa: E402

NS = 1e-9
SCRIPT = os.path.join(ROOT, "benches", "ref_check.py")

# CLK rises at 5, 15 and 25 ns; the run ends at 35 ns, so each edge has its read point at
# 14.7, 24.7 and 34.7 ns. D is 1, 0, 1 at the three edges.
CLK = [(0, 0), (5.0, 0), (5.1, 1), (10.0, 1), (10.1, 0), (15.0, 0), (15.1, 1), (20.0, 1), (20.1, 0),
       (25.0, 0), (25.1, 1), (30.0, 1), (30.1, 0)]
D = [(0, 1), (10.0, 1), (10.1, 0), (20.0, 0), (20.1, 1)]
# REF follows D's sample about 2 ns after each edge
REF = [(0, 1), (17.0, 1), (17.2, 0), (27.0, 0), (27.2, 1)]


def write(path, signals, end=35.0):
    names = ["time", "v(vdd)", *signals]
    lines = [" ".join(names)]
    for k in range(int(end / 0.05) + 1):
        t = k * 0.05
        lines.append(" ".join(f"{x:.6e}" for x in [t * NS, 1.0, *(value(s, t) for s in signals.values())]))
    path.write_text("\n".join(lines) + "\n")
    return path


def case(tmp_path, **changes):
    signals = {"v(clk)": CLK, "v(d)": D, "v(ref)": REF}
    signals.update(changes)
    return write(tmp_path / "ref_drive.txt", {name: s for name, s in signals.items() if s is not None})


def count(path):
    return ref_check.count_lost(latch_check.read(path, ref_check.COLUMNS))[:2]


def test_a_ref_that_follows_d_loses_nothing(tmp_path):
    assert count(case(tmp_path)) == (0, 3)


def test_a_ref_that_cannot_rise_loses_the_high_sample(tmp_path):
    # REF falls after the second edge and stays low, so the third sample (D at 1) is lost
    assert count(case(tmp_path, **{"v(ref)": [(0, 1), (17.0, 1), (17.2, 0)]})) == (1, 3)


def test_a_ref_just_past_the_upper_level_at_the_read_point_is_lost(tmp_path):
    # at 34.7 ns REF has reached only 0.79 V of the supply's 1.0 V
    path = case(tmp_path, **{"v(ref)": [(0, 1), (17.0, 1), (17.2, 0), (27.0, 0), (34.7, 0.79)]})
    assert count(path) == (1, 3)


def test_a_ref_just_inside_the_upper_level_at_the_read_point_is_kept(tmp_path):
    path = case(tmp_path, **{"v(ref)": [(0, 1), (17.0, 1), (17.2, 0), (27.0, 0), (34.7, 0.81)]})
    assert count(path) == (0, 3)


def test_a_ref_just_past_the_lower_level_at_the_read_point_is_lost(tmp_path):
    # the second sample's REF is still at 0.21 V at 24.8 ns
    path = case(tmp_path, **{"v(ref)": [(0, 1), (17.0, 1), (24.8, 0.21), (27.0, 0), (27.2, 1)]})
    assert count(path) == (1, 3)


def test_a_loss_on_either_ref_net_counts_in_both_orders(tmp_path):
    late = [(0, 1), (17.0, 1), (17.2, 0)]
    first = case(tmp_path, **{"v(xenc.ref_a)": late})
    assert count(first) == (1, 3)
    second = case(tmp_path, **{"v(ref)": late, "v(xenc.ref_a)": REF})
    assert count(second) == (1, 3)


def test_two_nets_losing_the_same_sample_count_once(tmp_path):
    late = [(0, 1), (17.0, 1), (17.2, 0)]
    assert count(case(tmp_path, **{"v(ref)": late, "v(xenc.ref_a)": late})) == (1, 3)


def test_no_ref_net_fails(tmp_path):
    with pytest.raises(latch_check.WaveformError, match="no REF net"):
        count(case(tmp_path, **{"v(ref)": None}))


def test_a_missing_clk_column_fails(tmp_path):
    with pytest.raises(latch_check.WaveformError, match="no column v\\(clk\\)"):
        count(case(tmp_path, **{"v(clk)": None}))


def test_no_clk_edge_fails(tmp_path):
    with pytest.raises(latch_check.WaveformError, match="no CLK edge"):
        count(case(tmp_path, **{"v(clk)": [(0, 0)]}))


def test_d_between_the_levels_at_an_edge_fails(tmp_path):
    path = case(tmp_path, **{"v(d)": [(0, 1), (14.0, 1), (16.0, 0), (20.0, 0), (20.1, 1)]})
    with pytest.raises(latch_check.WaveformError, match="D is between the levels"):
        count(path)


def test_the_script_prints_its_counts(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(case(tmp_path))], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["ref_lost = 0", "ref_checks = 3"]


def test_the_script_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "ref_lost" not in done.stdout


def test_the_script_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "ref_drive.txt"
    path.write_text("time v(vdd) v(clk) v(d) v(ref)\n0 1 0 1 x\n1e-9 1 0 1 1\n")
    done = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_the_deck_steps_no_larger_than_its_checked_step():
    """The deck's largest step is the one held against a 20 ps step (doc/sensor.md, REF from the
    reference latch); 0.5 ns lost samples that finer steps keep."""
    with open(os.path.join(ROOT, "benches", "ref_drive.sp")) as handle:
        trans = [line.split() for line in handle if line.split()[:1] == ["tran"]]
    assert len(trans) == 1
    words = trans[0]
    assert len(words) == 5, "the deck must name its largest step"
    assert picoseconds(words[4]) <= 100


def picoseconds(text):
    scale = {"p": 1, "n": 1e3}
    return round(float(text[:-1]) * scale[text[-1]], 3)


def test_the_step_reading_tells_units_apart():
    assert picoseconds("0.1n") == 100
    assert picoseconds("0.5n") > 100
    assert picoseconds("20p") == 20
