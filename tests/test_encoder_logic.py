"""The typed-out tdc_encoder netlist evaluated as logic, cell by cell, against the encoder model."""

import json
import math
import os
import re

import pytest

import schematics
from schematics import LOGIC
from tdc_encoder import CODE_BITS, NAME, sizing_encoder
from weydroopsizer import encoder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "netlist", NAME + ".spice")
SIZING = os.path.join(ROOT, "sizing", "droop_sensor.json")


class NetlistError(Exception):
    pass


def read_netlist(path):
    """Ports and instances (name, cell, nets) of the block's subcircuit."""
    try:
        text = open(path).read()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file; make netlists builds it") from None
    text = re.sub(r"\n\+", " ", text)
    ports, instances, inside = None, [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == NAME:
            ports, inside = fields[2:], True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            instances.append((fields[0], fields[-1], fields[1:-1]))
        elif inside:
            raise NetlistError(f"{path}: a line the logic test cannot read: {line}")
    if ports is None or not instances:
        raise NetlistError(f"{path}: no subcircuit {NAME} with instances")
    return ports, instances


def pin_order(cell):
    """The leaf cell's pins in netlist order: its ports, then VDD and VSS."""
    table = schematics.fixed_cells()
    if cell not in table or cell not in LOGIC:
        raise NetlistError(f"no logic function for cell {cell}")
    return [name for name, _ in table[cell][0]] + ["VDD", "VSS"]


class Logic:
    """The block as an ordered list of cell evaluations."""

    def __init__(self, path):
        self.ports, instances = read_netlist(path)
        self.steps = []
        driven = {}
        for name, cell, nets in instances:
            pins = pin_order(cell)
            if len(pins) != len(nets):
                raise NetlistError(f"{name}: {len(nets)} nets for the {len(pins)} pins of {cell}")
            connection = dict(zip(pins, nets))
            function = LOGIC[cell]
            inputs = function.__code__.co_varnames[:function.__code__.co_argcount]
            outputs = [pin for pin in pins if pin not in inputs and pin not in ("VDD", "VSS")]
            for pin in outputs:
                if connection[pin] in driven:
                    raise NetlistError(f"net {connection[pin]} driven by {driven[connection[pin]]} and {name}")
                driven[connection[pin]] = name
            self.steps.append((name, function, {pin: connection[pin] for pin in inputs},
                               {pin: connection[pin] for pin in outputs}))
        self.order()

    def order(self):
        known = set(self.ports) | {"VDD", "VSS"}
        ordered, waiting = [], list(self.steps)
        while waiting:
            ready = [step for step in waiting if all(net in known for net in step[2].values())]
            if not ready:
                raise NetlistError(f"{len(waiting)} cells wait on nets that nothing drives, or on a loop")
            for step in ready:
                known.update(step[3].values())
            ordered += ready
            waiting = [step for step in waiting if step not in ready]
        self.steps = ordered

    def code(self, latches, ref):
        values = {"VDD": 1, "VSS": 0, "REF": ref, "CK": 0}
        values.update({f"T{j}": value for j, value in enumerate(latches)})
        for _, function, inputs, outputs in self.steps:
            result = function(**{pin: values[net] for pin, net in inputs.items()})
            for pin, net in outputs.items():
                values[net] = result[pin]
        return sum(values[f"CODE{bit}"] << bit for bit in range(CODE_BITS))


def patterns(bins, inverting, parity):
    """Every valid sample: the measured edge from below bin 0 to past the last bin, the older
    edge from the gap limit up to beyond the chain, both REF values."""
    for ref in (0, 1):
        for gap in range(math.floor(bins / 2) + 1, bins + 1):
            for edge in range(-4, bins + 1):
                passed = [1 if j < edge or j >= edge + gap else 0 for j in range(bins)]
                latches = [p ^ ref ^ (j % 2 if inverting else 0) ^ parity for j, p in enumerate(passed)]
                yield edge, gap, ref, latches


def mismatches(path, design):
    logic = Logic(path)
    wrong = []
    for edge, gap, ref, latches in patterns(design.bins, design.inverting, design.parity):
        model = encoder.code_from_latches(latches, ref, design.bins, design.inverting, design.parity)
        hardware = logic.code(latches, ref)
        if hardware != model or model != min(max(edge, 0), design.bins):
            wrong.append((edge, gap, ref, hardware, model))
    return wrong


def test_typed_out_encoder_gives_the_model_code_for_every_valid_pattern():
    design = sizing_encoder(SIZING)
    assert json.load(open(SIZING))["sensor"]["bins"] == design.bins
    wrong = mismatches(NETLIST, design)
    assert not wrong, f"{len(wrong)} patterns differ from the model, the first (edge, gap, ref, netlist, model): {wrong[:3]}"


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        Logic(str(tmp_path / "none.spice"))


def test_an_unknown_cell_or_a_short_pin_list_fails(tmp_path):
    text = open(NETLIST).read()
    for broken in (text.replace(" xor2\n", " xnor9\n", 1), re.sub(r"(xinv_1 \S+) \S+", r"\1", text, count=1)):
        path = tmp_path / "broken.spice"
        path.write_text(broken)
        with pytest.raises(NetlistError):
            Logic(str(path))
