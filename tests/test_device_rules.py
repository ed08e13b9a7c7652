import os
import subprocess
import sys

import pytest

from conftest import ROOT

import device_rules

SCRIPT = os.path.join(ROOT, "cells", "device_rules.py")
CASES = os.path.join(ROOT, "tests", "cases", "device_rules")


def run(*names):
    paths = [os.path.join(CASES, name) for name in names]
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def test_devices_at_every_limit_pass():
    result = run("at_limits.spice")
    assert result.returncode == 0, result.stderr
    assert "1 netlists pass" in result.stdout


@pytest.mark.parametrize("case, instance, rule", [
    ("element_length.spice", "dl_buffer XMP1", "L 0.34 um is under 0.35 um"),
    ("width.spice", "tdc_flop XMN1", "W 0.41 um per finger is under 0.42 um"),
    ("finger_width.spice", "tdc_bin XMP1", "W 0.41 um per finger is under 0.42 um"),
    ("element_not_lvt.spice", "tdc_bin XMN1", "on nfet_01v8, not lvt"),
    ("multiplied_subcircuit.spice", "tdc_bin x1", "m=2 on our subcircuit tdc_flop"),
])
def test_a_device_past_a_limit_fails(case, instance, rule):
    result = run(case)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert lines[0].startswith(f"{os.path.join(CASES, case)}: {instance}: ")
    assert rule in lines[0]
    assert len(lines) == 2 and lines[1] == "device rules: FAIL"


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "cannot read it"),
    ("empty.spice", "no subcircuit"),
    ("no_ends.spice", "has no .ends"),
    ("unread_line.spice", "line 5: cannot read"),
    ("unread_width.spice", "W of XMN1 is not a number"),
    ("unknown_subcircuit.spice", "neither defined here nor a MOSFET of the kit"),
    ("ideal_capacitor.spice", "C1 is an ideal element"),
])
def test_a_netlist_that_cannot_be_read_fails(case, message):
    result = run(case)
    assert result.returncode == 1
    assert message in result.stderr
    assert "pass" not in result.stdout


def test_one_bad_netlist_among_good_ones_fails_the_run():
    result = run("at_limits.spice", "element_length.spice", "at_limits.spice")
    assert result.returncode == 1
    assert result.stderr.count("dl_buffer XMP1") == 1


def test_every_broken_rule_of_a_device_is_named():
    netlist = """.subckt dl_tgate A Y VDD VSS
XMN1 Y VDD A VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1
.ends
"""
    rules = [rule for _, _, rule in device_rules.violations(device_rules.parse(netlist))]
    assert len(rules) == 3
    assert any("W 0.36" in rule for rule in rules)
    assert any("not lvt" in rule for rule in rules)
    assert any("L 0.15" in rule for rule in rules)


def test_the_element_rules_reach_only_the_elements_own_devices():
    netlist = """.subckt droop_line A Y VDD VSS
x1 A mid VDD VSS dl_buffer
x2 mid Y VDD VSS dl_buffer
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
.subckt dl_buffer A Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
.ends
"""
    assert device_rules.violations(device_rules.parse(netlist)) == []
