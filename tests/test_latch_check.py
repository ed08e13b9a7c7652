import os
import subprocess
import sys

import pytest

from conftest import ROOT, value

sys.path.append(os.path.join(ROOT, "benches"))

import latch_check  # noqa: E402

NS = 1e-9
SCRIPT = os.path.join(ROOT, "benches", "latch_check.py")


def ramp(*points):
    """A piecewise-linear signal from (ns, volts) points."""
    return [(t * NS, v) for t, v in points]


def write(path, signals, end=20.0):
    times = sorted({t for signal in signals.values() for t, _ in signal} | {0.0, end * NS})
    times = sorted(set(times) | {k * 0.05 * NS for k in range(int(end / 0.05) + 1)})
    names = ["time", "v(vdd)", *signals]
    lines = [" ".join(names)]
    for t in times:
        lines.append(" ".join(f"{x:.6e}" for x in [t, 1.0, *(value(s, t) for s in signals.values())]))
    path.write_text("\n".join(lines) + "\n")
    return path


# two pulses: P high 1.05 to 2.05 ns and 11.05 to 12.05 ns, PB low around them
P = ramp((0, 0), (1.0, 0), (1.1, 1), (2.0, 1), (2.1, 0), (11.0, 0), (11.1, 1), (12.0, 1), (12.1, 0))
PB = ramp((0, 1), (0.9, 1), (1.0, 0), (2.1, 0), (2.2, 1), (10.9, 1), (11.0, 0), (12.1, 0), (12.2, 1))
# D rises while the latch holds, and the second pulse takes it
D = ramp((0, 0), (5.0, 0), (5.05, 1))
Q = ramp((0, 0), (11.3, 0), (11.4, 1))


def case(tmp_path, **changes):
    signals = {"v(tp)": P, "v(tpb)": PB, "v(d1)": D, "v(ql1)": Q}
    signals.update(changes)
    return write(tmp_path / "latch_test.txt", signals)


def test_a_latch_that_samples_and_holds_has_no_error(tmp_path):
    assert latch_check.count_errors(latch_check.read(case(tmp_path))) == (0, 2)


def test_a_missed_sample_is_one_error(tmp_path):
    path = case(tmp_path, **{"v(ql1)": ramp((0, 0), (20, 0))})
    assert latch_check.count_errors(latch_check.read(path)) == (1, 2)


def test_a_change_that_passes_the_closed_latch_is_one_error(tmp_path):
    path = case(tmp_path, **{"v(ql1)": ramp((0, 0), (5.3, 0), (5.4, 1))})
    assert latch_check.count_errors(latch_check.read(path)) == (1, 2)


def test_a_glitch_on_q_while_holding_is_an_error(tmp_path):
    path = case(tmp_path, **{"v(ql1)": ramp((0, 0), (6.0, 0), (6.1, 1), (6.3, 1), (6.4, 0), (11.3, 0), (11.4, 1))})
    assert latch_check.count_errors(latch_check.read(path)) == (1, 2)


def test_a_d_edge_inside_the_aperture_fails(tmp_path):
    # the first pulse samples D at 1.8 ns and is below a tenth of VDD at 2.09 ns
    path = case(tmp_path, **{"v(d1)": ramp((0, 0), (1.9, 0), (1.95, 1))})
    with pytest.raises(latch_check.WaveformError, match="inside the aperture"):
        latch_check.count_errors(latch_check.read(path))


@pytest.mark.parametrize("early, late", [("v(tp)", "v(tpb)"), ("v(tpb)", "v(tp)")])
def test_the_pulse_closes_with_whichever_of_p_and_pb_closes_first(tmp_path, early, late):
    # one of P and PB closes at 1.8 ns and the other at 2.4 ns; D changes at 2.1 ns, which is
    # after the earlier close has fallen to a tenth, so the latch must hold the old value
    closing = {
        "v(tp)": {"early": ramp((0, 0), (1.0, 0), (1.1, 1), (1.75, 1), (1.85, 0), (11.0, 0), (11.1, 1),
                                (12.0, 1), (12.1, 0)),
                  "late": ramp((0, 0), (1.0, 0), (1.1, 1), (2.35, 1), (2.45, 0), (11.0, 0), (11.1, 1),
                               (12.0, 1), (12.1, 0))},
        "v(tpb)": {"early": ramp((0, 1), (0.9, 1), (1.0, 0), (1.75, 0), (1.85, 1), (10.9, 1), (11.0, 0),
                                 (12.1, 0), (12.2, 1)),
                   "late": ramp((0, 1), (0.9, 1), (1.0, 0), (2.35, 0), (2.45, 1), (10.9, 1), (11.0, 0),
                                (12.1, 0), (12.2, 1))},
    }
    path = case(tmp_path, **{early: closing[early]["early"], late: closing[late]["late"],
                             "v(d1)": ramp((0, 0), (2.1, 0), (2.15, 1))})
    first = latch_check.pulses(latch_check.read(path))[0]
    assert first[1] == pytest.approx(1.8 * NS, abs=0.01 * NS)
    assert latch_check.count_errors(latch_check.read(path)) == (0, 2)


def test_no_pulse_fails(tmp_path):
    path = case(tmp_path, **{"v(tp)": ramp((0, 0), (20, 0))})
    with pytest.raises(latch_check.WaveformError, match="no pulse"):
        latch_check.count_errors(latch_check.read(path))


def test_a_latch_without_its_q_fails(tmp_path):
    signals = {"v(tp)": P, "v(tpb)": PB, "v(d1)": D, "v(ql1)": Q, "v(d2)": D}
    path = write(tmp_path / "latch_test.txt", signals)
    with pytest.raises(latch_check.WaveformError, match="both a D and a Q"):
        latch_check.count_errors(latch_check.read(path))


def test_a_missing_pb_column_fails(tmp_path):
    path = write(tmp_path / "latch_test.txt", {"v(tp)": P, "v(d1)": D, "v(ql1)": Q})
    with pytest.raises(latch_check.WaveformError, match=r"no column v\(tpb\)"):
        latch_check.read(path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(vdd) v(tp) v(tpb)\n0 1 0\n", "3 values for 4 columns"),
    ("time v(vdd) v(tp) v(tpb)\n0 1 0 x\n", "not a number"),
    ("time v(vdd) v(tp) v(tp) v(tpb)\n0 1 0 0 1\n1 1 0 0 1\n", "appears twice"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "latch_test.txt"
    path.write_text(text)
    with pytest.raises(latch_check.WaveformError, match=message):
        latch_check.read(path)


def test_the_command_prints_both_figures(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(case(tmp_path))], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["latch_errors = 0", "latch_checks = 2"]


def test_the_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "nothing.txt")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "latch_check:" in result.stderr and result.stdout == ""
