import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

import kit
import row

MAGICRC = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def test_device_list_of_the_buffer(tmp_path):
    listing = tmp_path / "list"
    cells = os.path.join(ROOT, "cells")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, (cells, os.environ.get("PYTHONPATH")))))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "assemble.py"), "dl_buffer",
                             "--wn", "0.5", "--wp", "1.2", "--l", "0.4", "--devices", str(listing)],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert listing.read_text().split("\n") == [
        "nlvt_w0p50_l0p40_top nfet_01v8_lvt 0.5 0.4 top",
        "plvt_w1p20_l0p40_bottom pfet_01v8_lvt 1.2 0.4 bottom",
        "",
    ]


def test_a_device_wider_than_the_row_is_refused():
    cell = row.Row("probe", [("p", 2.01, 0.35, "bottom")])
    with pytest.raises(ValueError, match="wider than the row"):
        cell.fet("p", 2.01, 0.35, "bottom", 0.0)


def test_an_undeclared_device_is_refused():
    cell = row.Row("probe", [("n", 0.42, 0.35, "top")])
    with pytest.raises(RuntimeError, match="not in the cell's device list"):
        cell.fet("n", 0.42, 0.5, "top", 0.0)


def garbled_device(path, diffusions):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("garbled")
    for i in range(diffusions):
        cell.shapes(layout.layer(*kit.DIFF)).insert(db.Box(i * 1000, 0, i * 1000 + 500, 420))
    layout.write(str(path))


@pytest.mark.parametrize("diffusions", [0, 2])
def test_a_garbled_device_is_refused(tmp_path, diffusions):
    path = tmp_path / "garbled.gds"
    garbled_device(path, diffusions)
    drawing = kit.Drawing("probe")
    with pytest.raises(RuntimeError, match="expected one diffusion box"):
        drawing.device(str(path))


def run_devices_tcl(tmp_path, text):
    listing = tmp_path / "list"
    listing.write_text(text)
    env = dict(os.environ, DEVICE_LIST=str(listing), DEVICE_DIR=str(tmp_path / "out"))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                           os.path.join(ROOT, "layout", "devices.tcl")],
                          capture_output=True, text=True, env=env, cwd=tmp_path, timeout=120)


def test_devices_tcl_draws_the_listed_device(tmp_path):
    result = run_devices_tcl(tmp_path, "nlvt_w0p42_l0p35_top nfet_01v8_lvt 0.42 0.35 top\n")
    assert "devices.tcl: wrote 1 devices" in result.stdout
    device = kit.Drawing("probe").device(str(tmp_path / "out" / "nlvt_w0p42_l0p35_top.gds"))
    assert device.diff.top - device.diff.bottom == pytest.approx(0.42)
    assert device.gate.bottom > device.diff.top


def test_devices_tcl_stops_on_a_garbled_line(tmp_path):
    result = run_devices_tcl(tmp_path, "nlvt_w0p42_l0p35_top nfet_01v8_lvt 0.42\n")
    assert "bad line" in result.stdout + result.stderr
    assert "wrote" not in result.stdout
    assert not (tmp_path / "out" / "nlvt_w0p42_l0p35_top.gds").exists()


# the encoder's gates in the common row

GATES = ("inv", "nand2", "nor2", "xor2", "mux2", "sel_buf")


@pytest.fixture(scope="module")
def gate_devices(tmp_path_factory):
    import gates

    folder = tmp_path_factory.mktemp("gate_devices")
    devices = sorted({device for name in GATES for device in getattr(gates, name + "_devices")()})
    listing = folder / "list"
    listing.write_text("".join(f"{row.device_name(*d)} {row.MODELS[d[0]]} {d[1]} {d[2]} {d[3]}\n"
                               for d in devices))
    env = dict(os.environ, DEVICE_LIST=str(listing), DEVICE_DIR=str(folder))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                             os.path.join(ROOT, "layout", "devices.tcl")],
                            capture_output=True, text=True, env=env, cwd=folder, timeout=120)
    wrote = f"devices.tcl: wrote {len(devices)} devices"
    assert wrote in result.stdout, result.stdout + result.stderr
    return str(folder)


def merged(drawing, spec):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layer(spec))).merged()


@pytest.mark.parametrize("name", GATES)
def test_a_gate_keeps_the_rails_wells_and_ports_of_the_row(name, gate_devices, monkeypatch):
    import gates
    import schematics

    monkeypatch.setattr(row, "DEVICE_DIR", gate_devices)
    drawing = getattr(gates, name)()
    rails = [polygon for polygon in merged(drawing, kit.MET1).each()
             if polygon.bbox().bottom == kit.um(-row.RAIL / 2)
             or polygon.bbox().top == kit.um(row.ROW_HEIGHT + row.RAIL / 2)]
    assert len(rails) == 2 and all(polygon.is_box() for polygon in rails)
    rails = [kit.Rect(polygon.bbox()) for polygon in rails]
    width = rails[0].right
    assert [(r.left, r.right) for r in rails] == [(0.0, width)] * 2
    assert width / row.SITE == pytest.approx(round(width / row.SITE))

    well = merged(drawing, kit.NWELL)
    assert well.count() == 1 and well.is_box()
    box = well.bbox()
    assert (box.left, box.bottom, box.right) == (0, kit.um(row.NWELL_BOTTOM), kit.um(width))
    assert box.top > kit.um(row.ROW_HEIGHT)

    inner = kit.um(kit.DIFF_SPACE / 2)
    for spec in (kit.DIFF, kit.POLY):
        box = merged(drawing, spec).bbox()
        assert box.left >= inner and box.right <= kit.um(width) - inner, spec

    ports = {port for port, _ in schematics.fixed_cells()[name][0]}
    assert set(drawing.labels()) == ports | {"VDD", "VSS"}


# the encoder block

@pytest.mark.parametrize("name", GATES)
def test_every_pin_of_a_gate_takes_its_own_met2_vertical(name, gate_devices, monkeypatch):
    import encoder
    import gates

    monkeypatch.setattr(row, "DEVICE_DIR", gate_devices)
    drawing = getattr(gates, name)()
    access = encoder.pin_access(drawing)
    assert set(access) == set(drawing.labels()) - {"VDD", "VSS"}
    columns = sorted(x for x, _, _ in access.values())
    assert all(right - left >= encoder.PITCH - 1e-9 for left, right in zip(columns, columns[1:]))


def test_the_encoder_places_each_register_and_its_buffer_beside_its_input():
    import encoder
    from tdc_encoder import sizing_encoder

    instances = sizing_encoder(encoder.SIZING).build().instances
    order = encoder.placement(instances)
    assert sorted(order) == sorted(instances)
    outputs = {nets["Q"] for _, cell, nets in instances if cell == "dff"}
    for index, (_, cell, nets) in enumerate(order):
        if cell != "dff":
            continue
        assert order[index + 1][1] == "sel_buf" and order[index + 1][2]["A"] == nets["Q"]
        before = index - 1
        while (order[before][1] == "dff" or order[before][2].get("A") in outputs) \
                and nets["D"] not in order[before][2].values():
            before -= 1
        assert nets["D"] in order[before][2].values()


def test_tracks_share_a_height_only_a_met3_space_apart():
    import encoder

    tracks, count = encoder.left_edge([("a", 0.0, 2.0), ("b", 2.2, 3.0), ("c", 2.3, 4.0),
                                       ("d", 4.3, 5.0)])
    assert count == 2
    assert tracks == {"a": 0, "b": 1, "c": 0, "d": 0}
