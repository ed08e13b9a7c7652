import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.append(os.path.join(ROOT, "benches"))

from latch_check import WaveformError, read  # noqa: E402
from weydroopsizer import encoder  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "encoder")
SCRIPT = os.path.join(ROOT, "benches", "encoder.py")

# layout/encoder.py is the module "encoder" for the layout tests, so the bench loads by its path
# and benches/ goes last on the path
spec = importlib.util.spec_from_file_location("encoder_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return os.path.join(CASES, name)


def run(option, name):
    return subprocess.run([sys.executable, SCRIPT, option, case(name)], capture_output=True, text=True)


def expected():
    return bench.error_samples(*bench.design())[1]


def errors_of(name):
    return bench.count_errors(read(case(name), ("time", "v(vdd)")), expected())


def test_sample_list_is_valid_and_covers_both_end_rules_and_refs():
    bins, _, _ = bench.design()
    assert len(bench.SAMPLES) >= 16
    for edge, older, _, _ in bench.SAMPLES:
        assert older is None or older - edge >= encoder.least_gap(bins)
    assert {ref for _, _, ref, _ in bench.SAMPLES} == {0, 1}
    codes = expected()
    assert 0 in codes and bins in codes and bins - 1 in codes


def test_all_codes_right():
    errors, checks, _ = errors_of("codes_right.txt")
    assert (errors, checks) == (0, 16)


def test_one_code_wrong():
    errors, checks, read_codes = errors_of("codes_one_wrong.txt")
    assert (errors, checks) == (1, 16)
    assert read_codes[7] == expected()[7] ^ 4


def test_an_unsettled_bit_is_an_error():
    assert errors_of("codes_unsettled.txt")[:2] == (1, 16)


def test_one_sample_short_gives_fifteen_checks(monkeypatch):
    monkeypatch.setattr(bench, "SAMPLES", bench.SAMPLES[:15])
    assert errors_of("codes_right.txt")[:2] == (0, 15)


@pytest.mark.parametrize("name", ["current_first_higher.txt", "current_second_higher.txt"])
def test_worse_current_is_picked(name):
    done = run("--current", name)
    assert done.returncode == 0
    assert done.stdout.strip() == "encoder_current_ua = 52.000"


def test_current_averages_each_edge_alone():
    means = bench.supply_current(read(case("current_first_higher.txt"), ("time", "i(vdd)")), bench.current_windows())
    assert means == pytest.approx([52e-6, 47e-6])


@pytest.mark.parametrize("option", ["--codes", "--current"])
@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt"])
def test_bad_simulator_output_fails(option, name):
    done = run(option, name)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_a_run_cut_short_fails():
    columns = read(case("current_first_higher.txt"), ("time", "i(vdd)"))
    cut = len(columns["time"]) // 2
    with pytest.raises(WaveformError):
        bench.supply_current({name: values[:cut] for name, values in columns.items()}, bench.current_windows())


def test_a_missing_clk_q_point_stops_the_bench(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.clk_q("tt", 27, 1.25)
    table = tmp_path / "clk_q.csv"
    table.write_text("# generated\ncorner,temp,vdd,rise_ps,fall_ps\ntt,27,1.00,1708.6,1795.2\n")
    assert bench.clk_q("tt", 27, 1.0, str(table)) == pytest.approx((1708.6e-12, 1795.2e-12))
    with pytest.raises(bench.BenchError):
        bench.clk_q("ss", 27, 1.0, str(table))
