import json

import numpy as np
import pytest

from weydroopsizer import cli, data, fit

SUPPLIES = [round(0.9 + 0.05 * k, 2) for k in range(15)]


def rows_from(parameters, element="dl_buffer_l35", scale=None):
    """Rows of a characterisation made from known models: corner, temperature, edge to (k, Vt, a)."""
    rows = []
    for (corner, temperature, edge), (k, vt, a) in parameters.items():
        for v in SUPPLIES:
            delay = float(fit.model(v, k, vt, a))
            if scale:
                delay *= scale(corner, temperature, edge, v)
            rows.append({"element": element, "corner": corner, "temp_c": temperature, "vdd_v": v,
                         "edge": edge, "delay_ps": delay, "energy_fj": 1.0, "leakage_na": 1.0})
    return rows


def write_case(tmp_path, rows, element="dl_buffer_l35"):
    folder = tmp_path / "data"
    data.write_all(str(folder), {element: rows})
    return folder


@pytest.mark.parametrize("parameters", [(60.0, 0.45, 1.3), (25.0, 0.3, 1.8), (-8.0, 0.5, 1.1)])
def test_fit_returns_known_parameters(parameters):
    v = np.array(SUPPLIES)
    k, vt, a = fit.fit_curve(v, fit.model(v, *parameters))
    assert k == pytest.approx(parameters[0], rel=0.01)
    assert vt == pytest.approx(parameters[1], rel=0.01)
    assert a == pytest.approx(parameters[2], rel=0.01)


def bump(size_pct, at):
    """A scale that moves one point of tt 27 C rise by size_pct."""
    def scale(corner, temperature, edge, v):
        if (corner, temperature, edge) == ("tt", 27, "rise") and v == at:
            return 1 + size_pct / 100
        return 1.0
    return scale


def test_worst_residual_is_the_largest_in_range():
    v = np.array(SUPPLIES)
    t = fit.model(v, 60.0, 0.45, 1.3)
    t[2] *= 1.010   # 1.00 V
    t[8] *= 0.985   # 1.30 V
    t[0] *= 1.10    # 0.90 V, outside the range
    worst, at = fit.worst_residual(v, t, (60.0, 0.45, 1.3))
    assert at == 1.3 and worst == pytest.approx(100 * (1 / 0.985 - 1), rel=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_report_names_the_worst_model_in_either_order(order):
    residuals = {"a": 0.7, "b": 1.4}
    models = {name: {"tt": {"27": {"rise": {"k": 1, "vt": 0.4, "a": 1.3,
                                             "worst_residual_pct": residuals[name],
                                             "worst_vdd_v": 1.1}}}}
              for name in order}
    assert fit.worst_model(models)[0] == "b"
    assert "Worst residual: 1.40 % (b, tt, 27 C, rise" in fit.report(models)


@pytest.mark.parametrize("order", [("fall", "rise"), ("rise", "fall")])
def test_worst_of_two_edges_in_either_order(order):
    residuals = {"rise": 0.3, "fall": 0.9}
    models = {"x": {"ss": {"-40": {edge: {"k": 1, "vt": 0.4, "a": 1.3, "worst_residual_pct": residuals[edge],
                                         "worst_vdd_v": 1.0} for edge in order}}}}
    assert fit.worst_model(models)[3] == "fall"


def entry(residual):
    return {"k": 1, "vt": 0.4, "a": 1.3, "worst_residual_pct": residual, "worst_vdd_v": 1.0}


def test_a_residual_just_past_the_limit_is_listed_and_one_just_under_is_not():
    models = {"over": {"tt": {"27": {"rise": entry(2.01)}}},
              "under": {"tt": {"27": {"rise": entry(1.99)}}}}
    listed = [item[0] for item in fit.over_limit(models)]
    assert listed == ["over"]
    text = fit.report(models)
    assert "over tt 27 C rise: 2.01 % at 1.00 V" in text and "under tt" not in text


def test_fitted_residual_just_past_and_just_under_the_limit(tmp_path):
    parameters = {("tt", 27, "rise"): (60.0, 0.45, 1.3), ("tt", 27, "fall"): (60.0, 0.45, 1.3)}
    # one point 2.4 % or 2.3 % high at 1.2 V: the fit takes a sixth of it, and leaves 2.01 % or
    # 1.93 % there
    for size, listed in ((2.4, True), (2.3, False)):
        folder = write_case(tmp_path / str(size), rows_from(parameters, scale=bump(size, 1.2)))
        models = fit.fit(str(folder), ["dl_buffer_l35"])
        residual = models["dl_buffer_l35"]["tt"]["27"]["rise"]["worst_residual_pct"]
        assert abs(residual - fit.RESIDUAL_LIMIT) < 0.1, residual
        assert (residual > fit.RESIDUAL_LIMIT) == listed, residual
        assert bool(fit.over_limit(models)) == listed


def test_fit_command_writes_models_report_and_plot(tmp_path):
    parameters = {(c, t, e): (60.0 * (1 + 0.1 * i), 0.45, 1.3)
                  for i, (c, t, e) in enumerate([("tt", 27, "rise"), ("tt", 27, "fall"),
                                                 ("ss", -40, "rise"), ("ss", -40, "fall")])}
    folder = write_case(tmp_path, rows_from(parameters))
    models, report, plots = tmp_path / "models.json", tmp_path / "report.txt", tmp_path / "plots"
    assert cli.main(["fit", "--data", str(folder), "--elements", "dl_buffer_l35", "--models", str(models),
                     "--report", str(report), "--plots", str(plots)]) == 0
    document = json.loads(models.read_text())
    assert document["models"]["dl_buffer_l35"]["ss"]["-40"]["fall"]["k"] == pytest.approx(60 * 1.3, rel=0.01)
    assert "No model's worst residual passes 2 %" in report.read_text()
    assert (plots / "dl_buffer_l35.png").stat().st_size > 1000


@pytest.mark.parametrize("case", ["garbled.csv", "missing_column.csv", "not_generated.csv", "no_rows.csv",
                                  "bad_edge.csv"])
def test_a_broken_file_fails_with_a_message_and_writes_nothing(tmp_path, case, capsys):
    folder = tmp_path / "data"
    folder.mkdir()
    text = open(f"{__file__.rsplit('/', 1)[0]}/cases/characterisation/{case}").read()
    (folder / "dl_buffer_l35.csv").write_text(text)
    models = tmp_path / "models.json"
    code = cli.main(["fit", "--data", str(folder), "--elements", "dl_buffer_l35", "--models", str(models),
                     "--report", str(tmp_path / "report.txt"), "--plots", str(tmp_path / "plots")])
    assert code == 1
    message = capsys.readouterr().err
    assert "dl_buffer_l35.csv" in message
    assert not models.exists() and not (tmp_path / "report.txt").exists() and not (tmp_path / "plots").exists()


def test_a_missing_file_fails(tmp_path, capsys):
    code = cli.main(["fit", "--data", str(tmp_path), "--elements", "dl_buffer_l35",
                     "--models", str(tmp_path / "m.json"), "--no-plots"])
    assert code == 1 and "no such file" in capsys.readouterr().err
