import filecmp
import os
import subprocess
import sys

import pytest

from conftest import ROOT

import schematics

SCRIPT = os.path.join(ROOT, "cells", "schematics.py")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_committed_schematics_are_the_scripts_output(tmp_path):
    assert run("--out", str(tmp_path)).returncode == 0
    written = sorted(os.listdir(tmp_path))
    assert len(written) == 68
    for name in written:
        assert filecmp.cmp(tmp_path / name, os.path.join(ROOT, "cells", name), shallow=False), name


@pytest.mark.parametrize("args", [["--l", "0.34"], ["--wn", "0.41"], ["--wp", "0.30"]])
def test_element_below_the_kit_minimum_is_refused(tmp_path, args):
    result = run("--out", str(tmp_path), *args)
    assert result.returncode == 2
    assert not os.listdir(tmp_path)


def test_element_size_reaches_every_element_device(tmp_path):
    assert run("--out", str(tmp_path), "--wn", "0.6", "--wp", "1.5", "--l", "0.5", "dl_latch").returncode == 0
    text = (tmp_path / "dl_latch.sch").read_text()
    assert text.count("model=nfet_01v8_lvt") == 4 and text.count("W=0.6 ") == 4
    assert text.count("model=pfet_01v8_lvt") == 4 and text.count("W=1.5 ") == 4
    assert text.count("L=0.5 ") == 8


def test_unknown_cell_is_refused(tmp_path):
    result = run("--out", str(tmp_path), "nocell")
    assert result.returncode != 0


@pytest.mark.parametrize("table", ["DFF", "LATCH", "PULSE", "CLOCK"])
def test_fixed_cell_pfets_come_from_the_leakage_table(table):
    lengths = {l for _, kind, *_, l in getattr(schematics, table) if kind == "p"}
    assert lengths <= {0.35, 0.5, 0.7, 1.0}


FIXED = {"dff": "DFF", "tdc_latch": "LATCH", "tdc_pulse": "PULSE", "tdc_clock": "CLOCK"}


@pytest.mark.parametrize("cell", sorted(FIXED))
def test_no_inner_net_folds_onto_a_port(cell):
    # SPICE folds case, so an inner net d would be the port D
    ports = {name for name, _ in schematics.cells((0.42, 1.0, 0.35), (1.0, 2.0, 0.35))[cell][0]}
    ports |= {"VDD", "VSS"}
    folded = {port.lower() for port in ports}
    for _, _, drain, gate, source, _, _ in getattr(schematics, FIXED[cell]):
        for net in (drain, gate, source):
            assert net in ports or net.lower() not in folded, net


def test_bin_size_reaches_only_the_bin(tmp_path):
    assert run("--out", str(tmp_path), "--bin-wn", "0.84", "--bin-wp", "2", "--bin-l", "0.5").returncode == 0
    bin_text = (tmp_path / "tdc_bin.sch").read_text()
    assert "W=0.84 " in bin_text and "W=2 " in bin_text and "L=0.5 " in bin_text
    assert "W=0.84 " not in (tmp_path / "dl_buffer.sch").read_text()


def test_bin_below_the_kit_minimum_is_refused(tmp_path):
    assert run("--out", str(tmp_path), "--bin-l", "0.3").returncode == 2
