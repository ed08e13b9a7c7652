"""The characterisation held to a second simulation and to a hand calculation."""

import os
import re
import subprocess

import pytest

from conftest import ROOT

from weydroopsizer import data

CHARACTERISATION = os.path.join(ROOT, "data", "characterisation")


def committed(element, corner, temperature, vdd, edge):
    for row in data.read(CHARACTERISATION, element):
        if (row["corner"], row["temp_c"], row["vdd_v"], row["edge"]) == (corner, temperature, vdd, edge):
            return row
    raise AssertionError(f"no {element} row at {corner}, {temperature} C, {vdd} V, {edge}")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(\w+)=(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)}


@pytest.fixture(scope="module")
def element_bench():
    """signoff sim of benches/elements.sp at tt, 27 C, 1.2 V, on the extracted cells."""
    result = subprocess.run(["signoff", "sim", "signoff/droop_monitor.toml", "elements", "--corner", "tt",
                             "--at", "temp=27", "--at", "vdd=1.2"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("elements tt"))
    return figures(line.split(":", 1)[1])


@pytest.mark.parametrize("figure, element, edge", [
    ("buffer_rise_ps", "dl_buffer_l35", "rise"), ("buffer_fall_ps", "dl_buffer_l35", "fall"),
    ("bin_rise_ps", "tdc_bin_l35", "rise"), ("bin_fall_ps", "tdc_bin_l35", "fall"),
])
def test_characterised_delay_matches_signoff_sim(element_bench, figure, element, edge):
    row = committed(element, "tt", 27, 1.2, edge)
    assert row["delay_ps"] == pytest.approx(element_bench[figure], rel=0.02)


# Hand calculation of the energy that dl_buffer_l35 draws for a rising input at tt, 27 C, 1.2 V:
# its output Y rises, and the charge comes from the element's own supply. What counts is every
# capacitance on Y and on the load copy's input A to a node other than the element's own VDD,
# the Y-to-mid and A-to-mid couplings twice (mid falls as Y rises), the load inverter's gate
# area at Cox, and the element's nfet drain junction at its zero-bias area capacitance.
COX_FF_PER_UM2 = 3.9 * 8.854e-3 / 4.148e-3   # eps0 in fF/um, toxe 4.148 nm
CJ_FF_PER_UM2 = 1.21                        # nfet_01v8_lvt cjs
CJSW_FF_PER_UM = 0.0323                     # nfet_01v8_lvt cjsws


def extracted_caps(path):
    caps = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("Cw"):
                caps.append((words[1], words[2], float(words[3]) * 1e15))
    return caps


def on(caps, net, exclude):
    total = 0.0
    for a, b, value in caps:
        if net in (a, b):
            other = b if a == net else a
            if other not in exclude:
                total += 2 * value if other == "mid" else value
    return total


def test_energy_is_c_v_squared_of_the_extracted_cell():
    caps = extracted_caps(os.path.join(ROOT, "build", "extracted", "dl_buffer_l35.spice"))
    wiring = on(caps, "Y", exclude={"VDD"}) + on(caps, "A", exclude=set())
    gates = COX_FF_PER_UM2 * (0.42 + 1.0) * 0.35
    junction = CJ_FF_PER_UM2 * 0.1218 + CJSW_FF_PER_UM * 1.42
    hand = (wiring + gates + junction) * 1.2 ** 2
    simulated = committed("dl_buffer_l35", "tt", 27, 1.2, "rise")["energy_fj"]
    assert 4.0 < hand < 12.0, hand
    assert simulated == pytest.approx(hand, rel=0.3)


def test_aperture_holds_in_a_second_simulation():
    """benches/aperture.sp puts D 10 ps before and after the committed aperture at tt, 27 C,
    1.2 V: the latch must take the early edge and miss the late one, on both edges. The two
    edges' apertures differ by 15 ps, so swapping them fails."""
    rise = committed("tdc_latch", "tt", 27, 1.2, "rise")["delay_ps"]
    fall = committed("tdc_latch", "tt", 27, 1.2, "fall")["delay_ps"]
    result = subprocess.run(["signoff", "sim", "signoff/droop_monitor.toml", "aperture", "--corner", "tt",
                             "--at", "temp=27", "--at", "vdd=1.2", "--at", f"a_rise={rise * 1e-12:.5g}",
                             "--at", f"a_fall={fall * 1e-12:.5g}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("aperture tt"))
    found = figures(line.split(":", 1)[1])
    assert (found["rise_early"], found["rise_late"]) == (1, 0)
    assert (found["fall_early"], found["fall_late"]) == (1, 0)


# A buffer always has one of its two 1.0 um pfets off, and the plan's leakage and drive table
# puts an lvt pfet of L 0.35 um at 0.67 uA per um off at ff, 125 C, 1.2 V; its 0.42 um nfets add
# under 1 nA.
PFET_OFF_NA_PER_UM = 670


def test_leakage_is_one_off_pfet_of_the_buffer():
    for edge in ("rise", "fall"):
        leakage = committed("dl_buffer_l35", "ff", 125, 1.2, edge)["leakage_na"]
        assert leakage == pytest.approx(PFET_OFF_NA_PER_UM * 1.0, rel=0.1)


def launch_bench(corner, temperature, vdd):
    """signoff sim of benches/launch.sp on the extracted cells."""
    result = subprocess.run(["signoff", "sim", "signoff/droop_monitor.toml", "launch", "--corner", corner,
                             "--at", f"temp={temperature}", "--at", f"vdd={vdd}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"launch {corner}"))
    return figures(line.split(":", 1)[1])


def test_launch_split_matches_the_characterisation():
    """The launch bench's split at tt, 27 C, 1.2 V against the characterised rise and fall of
    launch_path over the characterised bin, both signed, within 0.05 bin; each delay within 3 %,
    so that a swapped pair or a factor of 2 fails even where the split is small."""
    bench = launch_bench("tt", 27, 1.2)
    rise = committed("launch_path", "tt", 27, 1.2, "rise")["delay_ps"]
    fall = committed("launch_path", "tt", 27, 1.2, "fall")["delay_ps"]
    bin_delay = (committed("tdc_bin_l35", "tt", 27, 1.2, "rise")["delay_ps"]
                 + committed("tdc_bin_l35", "tt", 27, 1.2, "fall")["delay_ps"]) / 2
    measured = (bench["launch_rise_ps"] - bench["launch_fall_ps"]) / bench["launch_bin_ps"]
    assert measured == pytest.approx((rise - fall) / bin_delay, abs=0.05)
    assert bench["launch_split_bins"] == pytest.approx(abs(measured), abs=1e-3)
    assert bench["launch_rise_ps"] == pytest.approx(rise, rel=0.03)
    assert bench["launch_fall_ps"] == pytest.approx(fall, rel=0.03)


def test_launch_current_matches_the_characterised_energy_and_leakage():
    """The launch bench's supply current at ff, 125 C, 1.2 V against the characterised energy
    per period, one rise and one fall in two periods at 100 MHz, plus the mean leakage."""
    bench = launch_bench("ff", 125, 1.2)
    rows = [committed("launch_path", "ff", 125, 1.2, edge) for edge in ("rise", "fall")]
    energy_fj = sum(row["energy_fj"] for row in rows) / 2
    leakage_na = sum(row["leakage_na"] for row in rows) / 2
    predicted_ua = energy_fj * 1e-15 * 100e6 / 1.2 * 1e6 + leakage_na * 1e-3
    assert bench["launch_ua"] == pytest.approx(predicted_ua, rel=0.1)
