import json

import pytest

from weydroopsizer import cli, compare, data


def rows(delay=300.0, energy=10.0, leakage=2.0, vdds=(1.0, 1.2)):
    return [{"element": "dl_buffer_l35", "corner": "tt", "temp_c": 27, "vdd_v": v, "edge": edge,
             "delay_ps": delay, "energy_fj": energy, "leakage_na": leakage}
            for v in vdds for edge in ("rise", "fall")]


def folders(tmp_path, committed, fresh):
    data.write_all(str(tmp_path / "committed"), {"dl_buffer_l35": committed})
    data.write_all(str(tmp_path / "fresh"), {"dl_buffer_l35": fresh})
    return str(tmp_path / "committed"), str(tmp_path / "fresh")


@pytest.mark.parametrize("column", ["delay_ps", "energy_fj", "leakage_na"])
@pytest.mark.parametrize("factor, differs", [(1.0051, True), (1.0049, False), (0.9949, True), (0.9951, False)])
def test_a_value_just_past_half_a_percent_differs(tmp_path, column, factor, differs):
    fresh = rows()
    for row in fresh:
        row[column] *= factor
    problems = compare.compare_data(*folders(tmp_path, rows(), fresh), ["dl_buffer_l35"])
    assert bool(problems) == differs
    if differs:
        assert column in problems[0]


def test_a_missing_row_differs(tmp_path):
    problems = compare.compare_data(*folders(tmp_path, rows(), rows(vdds=(1.0,))), ["dl_buffer_l35"])
    assert any("only in the committed file" in line for line in problems)


def test_values_under_the_floor_do_not_differ(tmp_path):
    problems = compare.compare_data(*folders(tmp_path, rows(leakage=0.0004), rows(leakage=0.0008)),
                                    ["dl_buffer_l35"])
    assert problems == []


def models_file(path, k):
    path.write_text(json.dumps({"models": {"dl_buffer_l35": {"tt": {"27": {"rise": {
        "k": k, "vt": 0.45, "a": 1.3, "worst_residual_pct": 0.4, "worst_vdd_v": 1.0}}}}}}))
    return str(path)


@pytest.mark.parametrize("k, differs", [(60.31, True), (60.29, False)])
def test_models_are_compared_by_their_delays(tmp_path, k, differs):
    old, new = models_file(tmp_path / "a.json", 60.0), models_file(tmp_path / "b.json", k)
    assert bool(compare.compare_models(old, new, ["dl_buffer_l35"], (1.0, 1.2))) == differs


def test_compare_command_fails_on_a_difference_and_on_a_garbled_file(tmp_path, capsys):
    fresh = rows(delay=310.0)
    committed, new = folders(tmp_path, rows(), fresh)
    assert cli.main(["compare", committed, new]) == 1
    assert "compared 1 elements: 4 differences past 0.5 %" in capsys.readouterr().out
    (tmp_path / "fresh" / "dl_buffer_l35.csv").write_text("garbled\n")
    assert cli.main(["compare", committed, new]) == 1
    assert "does not say that the file is generated" in capsys.readouterr().err
    assert cli.main(["compare", committed, str(tmp_path / "empty")]) == 1
