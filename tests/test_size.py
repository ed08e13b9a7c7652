import json
import os
import shutil

import numpy as np
import pytest

from weydroopsizer import cli, encoder, size

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(ROOT, "data", "models.json")
DATA = os.path.join(ROOT, "data", "characterisation")
SPEC = os.path.join(ROOT, "signoff", "droop_monitor.limits.toml")
SIZING = os.path.join(ROOT, "sizing", "droop_sensor.json")
LIMITS = {"step_min": 5.0, "step_max": 20.0, "span_max": 64}
REQUEST = size.Request(10)
BINS = 48


def pair(**figures):
    """A line element and bin element whose first line length has the given figures and meets
    every condition otherwise, at 48 bins."""
    stages, counts = size.MAX_STAGES, REQUEST.max_bins + 1
    values = {"step": 10.0, "split": 0.5, "span": BINS - 10, "top": BINS - 5, "gap": BINS / 2 + 3,
              "margin": 100.0, "current": 300.0}
    values.update(figures)
    current = np.full((stages, counts), values["current"])
    return size.Pair("dl_buffer_l35", "tdc_bin_l35", np.zeros((9, stages)), np.full((3, stages), values["step"]),
                     np.full(stages, values["split"]), np.zeros(stages, int), np.full(stages, float(values["span"])),
                     np.zeros(stages, int), np.full(stages, float(values["top"])), np.zeros(stages, int),
                     np.full(stages, values["gap"]), np.zeros(stages, int), np.full(stages, values["margin"]),
                     np.ones(stages, int), current)


def passes(**figures):
    table = size.conditions(pair(**figures), REQUEST, LIMITS)
    return {name: bool(table[name][0, BINS]) for name in size.CONDITIONS}


def test_a_candidate_inside_every_limit_is_kept():
    assert all(passes().values())


@pytest.mark.parametrize("name, inside, outside", [
    ("margin", 0.0, -0.01),
    ("step", 5.0, 4.99),
    ("step", 20.0, 20.01),
    ("split", 0.99, 1.0),
    ("gap", BINS / 2 + 0.01, BINS / 2),
    ("span", BINS - 4, BINS - 3),
    ("top", BINS - 1, BINS),
    ("current", 450.0, 450.01),
])
def test_each_condition_keeps_just_inside_and_rejects_just_past(name, inside, outside):
    condition = {"margin": "tap", "split": "polarity"}.get(name, name)
    kept, dropped = passes(**{name: inside}), passes(**{name: outside})
    assert all(kept.values())
    assert [key for key, value in dropped.items() if not value] == [condition]


def test_one_temperature_off_the_step_rejects():
    candidate = pair()
    candidate.step[2, 0] = 20.5
    assert not size.conditions(candidate, REQUEST, LIMITS)["step"][0, BINS]


def candidate(step, current, bins=BINS, stages=10, line="dl_buffer_l35", element="tdc_bin_l35"):
    chosen = pair(step=step, current=current)
    chosen.line, chosen.bins = line, element
    return size.Candidate(chosen, stages, bins, ())


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_is_the_same_in_both_orders(order):
    pool = [candidate(12.0, 300), candidate(10.4, 420), candidate(9.7, 440), candidate(8.0, 200)]
    ranked = size.rank(pool[::order], REQUEST)
    # 8.0 and 12.0 are equally far from the request, and 8.0 draws less
    assert [c.step for c in ranked] == [9.7, 10.4, 8.0, 12.0]


@pytest.mark.parametrize("order", [1, -1])
def test_ties_go_to_less_current_then_fewer_bins_then_shorter_lines_then_names(order):
    pool = [candidate(10.5, 400), candidate(9.5, 390)]
    assert size.rank(pool[::order], REQUEST)[0].current == 390
    pool = [candidate(10.5, 400, bins=50), candidate(9.5, 400, bins=46)]
    assert size.rank(pool[::order], REQUEST)[0].bins == 46
    pool = [candidate(10.0, 400, stages=12), candidate(10.0, 400, stages=9)]
    assert size.rank(pool[::order], REQUEST)[0].stages == 9
    pool = [candidate(10.0, 400, line="dl_tgate_l35"), candidate(10.0, 400, line="dl_latch_l35")]
    assert size.rank(pool[::order], REQUEST)[0].pair.line == "dl_latch_l35"


# the gap check against the encoder's centred search, worked over every edge position

def exact_everywhere(bins, gap):
    """The centred search returns every edge exactly for a gap of `gap` bins, whatever the edges'
    fractions: the whole gap is then floor(gap) or one more."""
    whole = int(np.floor(gap))
    for spacing in (whole, whole + 1):
        for edge in range(1, bins):
            values = [1 if j < edge or j >= edge + spacing else 0 for j in range(bins)]
            if encoder.code(values, bins) != edge:
                return False
    return True


@pytest.mark.parametrize("bins", [40, 48, 50, 64])
def test_gap_check_agrees_with_the_search_just_above_and_below_its_limit(bins):
    def kept(gap):
        return bool(size.conditions(pair(gap=gap, span=bins - 10, top=bins - 5), REQUEST, LIMITS)["gap"][0, bins])

    above = bins / 2 + 0.05
    assert kept(above) and exact_everywhere(bins, above)
    below = encoder.least_gap(bins) - 0.05
    assert not kept(below) and not exact_everywhere(bins, below)
    # between the two the check keeps the plan's margin of about a bin
    assert not kept(bins / 2 - 0.05) and exact_everywhere(bins, bins / 2 - 0.05)


# the committed models

@pytest.fixture(scope="module")
def library():
    return size.load(MODELS, DATA, SPEC)


@pytest.fixture(scope="module")
def result(library):
    return size.search(library, REQUEST, size.spec_limits(SPEC))


def test_search_figures_agree_with_the_winner_worked_bin_by_bin(result):
    winner = result.winner
    grid = result.grid
    for index, point in enumerate(result.points):
        tables = size.reaches(point, winner.pair.line, size.MAX_STAGES)
        found = size.figures(point, tables, size.lookups(point, winner.pair.bins, grid), winner.pair.bins,
                             REQUEST, grid)
        phase = found["phase"][winner.index]
        for edge in size.EDGES:
            worked = [size.position_at(point, winner.pair.line, winner.stages, winner.pair.bins, phase, edge, j)
                      for j in grid.sweep]
            assert found["measured"][edge][winner.index] == pytest.approx(worked, abs=1e-6)


def test_calibration_puts_the_lower_code_at_two_at_vmin(result):
    winner = result.winner
    for index, point in enumerate(result.points):
        phase = winner.pair.phase[index, winner.index]
        low = result.grid.low
        codes = [int(np.floor(size.position_at(point, winner.pair.line, winner.stages, winner.pair.bins, value,
                                               edge, low))) for value in (phase, phase - REQUEST.setting_ps)
                 for edge in size.EDGES]
        assert min(codes[:2]) >= 2 > min(codes[2:])


def test_committed_sizing_is_made_again(tmp_path):
    out = tmp_path / "droop_sensor.json"
    assert cli.main(["size", "--mv-per-bin", "10", "--models", MODELS, "--data", DATA, "--spec", SPEC,
                     "--out", str(out)]) == 0
    assert out.read_text() == open(SIZING).read()


# requests and inputs that must stop with nothing written

def run(tmp_path, *options, models=MODELS):
    out = tmp_path / "sizing" / "droop_sensor.json"
    code = cli.main(["size", *options, "--models", str(models), "--data", DATA, "--spec", SPEC, "--out", str(out)])
    return code, out


@pytest.mark.parametrize("options", [
    ["--mv-per-bin", "4.9"], ["--mv-per-bin", "20.1"], ["--mv-per-bin", "10", "--vmin", "0.9"],
    ["--mv-per-bin", "10", "--vmax", "1.62"], ["--mv-per-bin", "10", "--max-bins", "65"],
    ["--mv-per-bin", "10", "--clock-mhz", "0"], ["--mv-per-bin", "10", "--current-ua", "-1"],
])
def test_requests_out_of_range_stop(tmp_path, capsys, options):
    code, out = run(tmp_path, *options)
    assert code == 1 and not out.exists()
    assert "weydroopsizer size:" in capsys.readouterr().err


def test_a_request_no_candidate_meets_names_its_binding_condition(tmp_path, capsys):
    code, out = run(tmp_path, "--mv-per-bin", "10", "--current-ua", "100")
    assert code == 1 and not out.exists()
    error = capsys.readouterr().err
    assert "current binds" in error and "uA at best" in error


@pytest.mark.parametrize("damage", ["missing", "not json", "no models", "no element", "bad number"])
def test_missing_or_garbled_models_stop(tmp_path, capsys, damage):
    models = tmp_path / "models.json"
    document = json.load(open(MODELS))
    if damage == "not json":
        models.write_text(open(MODELS).read()[:-200])
    elif damage == "no models":
        models.write_text(json.dumps({"models": []}))
    elif damage == "no element":
        del document["models"]["tdc_latch"]
        models.write_text(json.dumps(document))
    elif damage == "bad number":
        document["models"]["clk_spine"]["ss"]["-40"]["fall"]["k"] = "fast"
        models.write_text(json.dumps(document))
    code, out = run(tmp_path, "--mv-per-bin", "10", models=models)
    assert code == 1 and not out.exists()
    assert "weydroopsizer size:" in capsys.readouterr().err


def test_missing_energy_rows_stop(tmp_path, capsys):
    data = tmp_path / "data"
    shutil.copytree(DATA, data)
    (data / "tdc_clock.csv").unlink()
    out = tmp_path / "out.json"
    code = cli.main(["size", "--mv-per-bin", "10", "--models", MODELS, "--data", str(data), "--spec", SPEC,
                     "--out", str(out)])
    assert code == 1 and not out.exists()
    assert "tdc_clock" in capsys.readouterr().err


# the worked examples of doc/sizing.md

def test_one_code_worked_by_hand(result):
    """At 1.2 V, tt, 27 C, OUT rising: x = phi + S - L - D, and k is about (x - a) / t with the
    bins' mean delay and the two apertures' mean, as doc/sizing.md works it."""
    assert result.winner.pair.line == "dl_buffer_l70" and result.winner.stages == 7
    assert result.winner.pair.bins == "tdc_bin_w64_l35"
    phase = 7812.5
    sample, launch, stage = 1900.82, 720.46, 814.35
    aperture, bin_delay = (305.96 + 288.81) / 2, (181.35 + 167.01) / 2
    by_hand = (phase + sample - launch - 7 * stage - aperture) / bin_delay
    index = [i for i, point in enumerate(result.points) if point.corner == "tt" and point.temperature == 27][0]
    point = result.points[index]
    supply = int(np.argmin(abs(result.grid.supplies - 1.2)))
    assert result.winner.pair.phase[index, result.winner.index] == phase
    tool = size.position_at(point, "dl_buffer_l70", 7, "tdc_bin_w64_l35", phase, "rise", supply)
    assert tool == pytest.approx(by_hand, abs=0.1)


def test_one_current_item_worked_by_hand(library):
    """The delay line: seven dl_buffer_l70 stages, one edge a period each, at ff, 125 C, 1.2 V."""
    energy_fj, leakage_na = (15.8427 + 15.5419) / 2, 49.6218
    by_hand = 7 * (energy_fj * 1e-15 * 100e6 / 1.2 * 1e6 + leakage_na / 1000)
    items = size.current_items(library, "dl_buffer_l70", 7, "tdc_bin_w64_l35", 54, REQUEST)
    assert items["delay line"] == pytest.approx(by_hand, rel=1e-6)
    assert by_hand == pytest.approx(9.50, abs=0.01)


def test_the_ref_buffers_item_worked_by_hand(library):
    """205.1 fF charged from 1.2 V each time REF rises, once every two 10 ns periods."""
    by_hand = 205.1e-15 * 1.2 / 20e-9 * 1e6
    items = size.current_items(library, "dl_buffer_l70", 7, "tdc_bin_w64_l35", 54, REQUEST)
    assert items["REF buffers in the encoder"] == pytest.approx(by_hand, rel=1e-6)
    assert by_hand == pytest.approx(12.31, abs=0.01)


# the pickers and the small pieces

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_point_in_both_orders(order):
    values = np.array([[1.0, 5.0], [3.0, 2.0]])[::order]
    found, at = size.worst(values, np.argmax)
    assert list(found) == [3.0, 5.0]
    assert [values[i, k] for k, i in enumerate(at)] == [3.0, 5.0]


def test_code_zero_gap_reads_the_older_edge_where_the_code_crosses_zero():
    measured = np.array([[-2.0, -1.0, 1.0, 3.0], [0.5, 1.0, 2.0, 3.0], [-1.0, 0.0, 1.0, 2.0]])
    older = np.array([[20.0, 22.0, 26.0, 30.0], [20.0, 22.0, 26.0, 30.0], [20.0, 22.0, 24.0, 26.0]])
    gap = size.code_zero_gap(measured, older, 2)
    # the first crosses zero halfway from index 1 to 2, where the older edge is at 24
    assert gap[0] == pytest.approx(24.0)
    # the second never reads zero on the grid, so the gap cannot be checked there
    assert np.isnan(gap[1])
    assert gap[2] == pytest.approx(22.0)


def test_least_squares_step():
    supplies = np.array([1.1, 1.15, 1.2, 1.25, 1.3])
    assert size.least_squares_step(supplies, np.array([[10.0, 15, 20, 25, 30]]))[0] == pytest.approx(10.0)
    assert size.least_squares_step(supplies, np.array([[30.0, 25, 20, 15, 10]]))[0] == np.inf


def test_tap_window_holds_one_set_up_either_side_of_the_sampling_instant():
    supplies = np.array([1.0])
    flat = {edge: np.array([value]) for edge, value in (("rise", 100.0), ("fall", 100.0))}
    point = size.Point("tt", 27, supplies, np.array([1000.0]), flat,
                       {"rise": np.array([20.0]), "fall": np.array([30.0])},
                       {"dl_buffer_l35": {"rise": np.array([50.0]), "fall": np.array([50.0])}}, {}, {})
    least, greatest = size.tap_window(point, "dl_buffer_l35", REQUEST, 4)
    # stage 2's output sees the measured edge at 200 ps less the phase; the worse set-up is 30 ps
    assert least[2] == pytest.approx(200 + 2 * 30 - 1000)
    assert greatest[2] == pytest.approx(REQUEST.period_ps + 200 - 1000)


def test_datasheet_table_is_the_committed_sizing():
    document = json.load(open(SIZING))
    sweep = document["sweep_v"]
    columns = [sweep.index(v) for v in (1.0, 1.25, 1.5)]
    rows = {}
    for line in open(os.path.join(ROOT, "doc", "datasheet.md")):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 10 and cells[0] in document["points"]:
            rows[cells[0], cells[1]] = cells[2:]
    assert len(rows) == 9
    for corner, temperatures in document["points"].items():
        for temperature, point in temperatures.items():
            codes = [f"{point['codes']['rise'][i]} / {point['codes']['fall'][i]}" for i in columns]
            steps = [f"{point['steps_mv_per_bin'][k]:g}" for k in ("1.10", "1.20", "1.30", "1.40")]
            assert rows[corner, temperature] == [str(point["setting"]), *codes, *steps]


def test_plots_are_written(tmp_path):
    folder = tmp_path / "figures"
    assert cli.main(["size", "--mv-per-bin", "12", "--models", MODELS, "--data", DATA, "--spec", SPEC,
                     "--out", str(tmp_path / "sizing.json"), "--plots", str(folder)]) == 0
    for name in ("size_codes.png", "size_step_current.png"):
        assert (folder / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", [None, "[[spec]\nname = ", '[[spec]]\nname = "span"\nmax = 64\n'])
def test_missing_or_garbled_specification_stops(tmp_path, text):
    spec = tmp_path / "limits.toml"
    if text is not None:
        spec.write_text(text)
    with pytest.raises(size.SizeError):
        size.spec_limits(str(spec))
