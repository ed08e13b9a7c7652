import os

import pytest

from weydroopsizer import characterise, cli, corners, data, decks
from weydroopsizer.elements import ELEMENTS

SUPPLIES = (1.0, 1.05)


def job(name="dl_buffer_l35", corner="ss", temperature=-40):
    return characterise.Job(ELEMENTS[name], corner, temperature)


def output(*lines):
    return "Circuit: * characterise\n" + "\n".join(lines) + "\n"


GOOD = ["point 1.00 rise 3.8e-10 2.1e-15 6.9e-09", "point 1.00 fall 3.7e-10 0.4e-15 6.8e-09",
        "point 1.05 rise 3.4e-10 2.2e-15 7.1e-09", "point 1.05 fall 3.3e-10 0.5e-15 7.0e-09",
        "check 1.00 toggled 0.2"]


def test_output_is_read_in_units_of_the_files():
    rows = characterise.parse(output(*GOOD), SUPPLIES, job())
    assert len(rows) == 4
    first = rows[0]
    assert (first["vdd_v"], first["edge"]) == (1.0, "rise")
    assert first["delay_ps"] == pytest.approx(380.0)
    assert first["energy_fj"] == pytest.approx(2.1)
    assert first["leakage_na"] == pytest.approx(6.9)


@pytest.mark.parametrize("lines, says", [
    (GOOD[:3], "no fall measurement at 1.05 V"),
    (GOOD[:3] + ["point 1.05 fall 3.3e-1O 0.5e-15 7.0e-09"], "unparsed measurement"),
    (GOOD + ["point 1.05 fall 3.3e-10 0.5e-15 7.0e-09"], "two fall points at 1.05 V"),
    (GOOD[:4] + ["check 1.05 bracket_r -0.5"], "check bracket_r failed at 1.05 V"),
    (GOOD[:4] + ["Error: measure  d_rise  TRIG: out of interval"], "ngspice: Error"),
    (GOOD[:4] + [" meas tran d_fall when v(a1)=0.5 cross=2 failed!"], "failed!"),
    (["point 1.00 rise -3.8e-10 2.1e-15 6.9e-09"] + GOOD[1:4], "rise delay"),
    (["point 1.00 up 3.8e-10 2.1e-15 6.9e-09"] + GOOD[1:4], "unparsed measurement"),
])
def test_a_bad_run_names_the_element_corner_and_temperature(lines, says):
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.parse(output(*lines), SUPPLIES, job())
    assert str(error.value).startswith("dl_buffer_l35 at ss, -40 C: ")
    assert says in str(error.value)


def test_a_negative_aperture_is_a_figure_not_a_failure():
    lines = ["point 1.00 rise -2e-11 2.1e-15 6.9e-09"] + GOOD[1:4]
    rows = characterise.parse(output(*lines), SUPPLIES, job("tdc_latch"))
    assert rows[0]["delay_ps"] == pytest.approx(-20.0)


def committed(tmp_path):
    folder = tmp_path / "data"
    folder.mkdir()
    (folder / "dl_buffer_l35.csv").write_text("committed\n")
    return folder


def run_cli(tmp_path, folder, netlists):
    return cli.main(["characterise", "--elements", "dl_buffer_l35", "--corners", "tt",
                     "--temperatures", "27", "--jobs", "1", "--no-extract", "--out", str(folder),
                     "--netlists", str(netlists), "--runs", str(tmp_path / "runs")])


def test_a_missing_simulator_fails_and_leaves_the_files(tmp_path, monkeypatch, capsys):
    folder = committed(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert run_cli(tmp_path, folder, tmp_path) == 1
    assert "dl_buffer_l35 at tt, 27 C: ngspice is not on PATH" in capsys.readouterr().err
    assert (folder / "dl_buffer_l35.csv").read_text() == "committed\n"


def fake_ngspice(tmp_path, text):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\n")
    script.chmod(0o755)
    return bin_dir


def test_a_failed_run_fails_and_leaves_the_files(tmp_path, monkeypatch, capsys):
    folder = committed(tmp_path)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "dl_buffer_l35.spice").write_text(".subckt dl_buffer_l35 A Y VDD VSS\n.ends\n")
    bin_dir = fake_ngspice(tmp_path, output(*GOOD[:2], "point 1.05 rise garbage"))
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    assert run_cli(tmp_path, folder, netlists) == 1
    message = capsys.readouterr().err
    assert "dl_buffer_l35 at tt, 27 C:" in message
    assert (folder / "dl_buffer_l35.csv").read_text() == "committed\n"


def test_a_missing_netlist_fails_and_leaves_the_files(tmp_path, capsys):
    folder = committed(tmp_path)
    assert run_cli(tmp_path, folder, tmp_path / "nowhere") == 1
    assert "dl_buffer_l35 at tt, 27 C: no extracted netlist" in capsys.readouterr().err
    assert (folder / "dl_buffer_l35.csv").read_text() == "committed\n"


def test_an_unknown_corner_is_refused(tmp_path, capsys):
    code = cli.main(["characterise", "--corners", "nokit", "--no-extract", "--out", str(tmp_path / "out")])
    assert code == 1 and "no such corner" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_corner_headers_follow_the_specification():
    table = corners.read_corners()
    assert table == {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
    text = corners.header(*table["ss"], "pdk")
    assert ".include pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text


def test_every_deck_sweeps_every_supply():
    for element in ELEMENTS.values():
        text = decks.deck(element, "tt", 27, "* models", ["cell.spice"], corners.SUPPLIES)
        for v in corners.SUPPLIES:
            assert f"set v = {v:.2f}\n" in text, element.name
        assert text.count("\n.control\n") == 1 and text.endswith(".end\n")


def test_written_files_read_back(tmp_path):
    rows = characterise.parse(output(*GOOD), SUPPLIES, job())
    data.write_all(str(tmp_path), {"dl_buffer_l35": rows})
    again = data.read(str(tmp_path), "dl_buffer_l35")
    assert [data.row_key(row) for row in again] == [data.row_key(row) for row in rows]
    assert again[1]["delay_ps"] == pytest.approx(370.0)


def test_a_job_count_under_one_is_refused(tmp_path):
    with pytest.raises(SystemExit) as exit_code:
        cli.main(["characterise", "--jobs", "0", "--out", str(tmp_path / "out")])
    assert exit_code.value.code == 2
    assert not (tmp_path / "out").exists()


def test_the_stage_takes_the_measured_supply_and_the_pulse_does_not():
    text = decks.deck(ELEMENTS["tdc_clock"], "tt", 27, "* models", ["cell.spice"], (1.2,))
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    supplies = {words[-1]: set() for words in instances}
    for words in instances:
        supplies[words[-1]].add(words[-3])
    assert supplies == {"tdc_pulse": {"vdd"}, "tdc_clock": {"vdd_dut"}, "tdc_bin_l35": {"vdd_dut"}}
    assert sum(words[-1] == "tdc_bin_l35" for words in instances) == 8
    assert "trig v(pn) val=$&half td=0.95n fall=1 targ v(p) val=$&half td=0.95n rise=1" in text
