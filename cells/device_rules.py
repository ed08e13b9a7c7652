#!/usr/bin/env python3
"""Device rules over the netlists that make views writes."""

import argparse
import collections
import fnmatch
import re
import sys

MIN_WIDTH = 0.42
MIN_ELEMENT_LENGTH = 0.35
ELEMENTS = ("dl_*", "tdc_bin*")
LVT = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
KIT = "sky130_fd_pr__"
IDEAL = "rcleifghbvkt"
DIRECTIVES = {".global", ".end"}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)u?$")


class NetlistError(Exception):
    pass


Instance = collections.namedtuple("Instance", "name model params line")


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number of each."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse(text):
    """Subcircuit name to its list of instances."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = words[1]
            if current in subcircuits:
                raise NetlistError(f"line {number}: subcircuit {current} is defined twice")
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif keyword in DIRECTIVES:
            continue
        elif keyword[0] in "xm":
            if current is None:
                raise NetlistError(f"line {number}: instance {words[0]} outside a subcircuit")
            subcircuits[current].append(instance(words, number))
        elif keyword[0] in IDEAL:
            raise NetlistError(f"line {number}: {words[0]} is an ideal element, not a device of the kit")
        else:
            raise NetlistError(f"line {number}: cannot read '{line}'")
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    if not subcircuits:
        raise NetlistError("no subcircuit")
    return subcircuits


def instance(words, number):
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: cannot read parameter '{word}' of {words[0]}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"line {number}: '{word}' after the parameters of {words[0]}")
        else:
            nodes.append(word)
    # a MOSFET line names four nodes before its model, a subcircuit call any number
    if words[0][0].lower() == "m" and len(nodes) != 5:
        raise NetlistError(f"line {number}: {words[0]} does not have four nodes and a model")
    if len(nodes) < 2:
        raise NetlistError(f"line {number}: {words[0]} has no nodes or no model")
    return Instance(words[0], nodes[-1], params, number)


def size(device, key):
    value = device.params.get(key)
    if value is None:
        raise NetlistError(f"line {device.line}: {device.name} has no {key.upper()}")
    match = NUMBER.match(value.lower())
    if not match:
        raise NetlistError(f"line {device.line}: {key.upper()} of {device.name} is not a number in um ({value})")
    return float(match.group(1))


# Only the devices drawn directly in an element are held to the element rules: the subcircuits it
# calls, such as the bin's sampling flop, are judged by their own names.
def is_element(name):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in ELEMENTS)


def violations(subcircuits):
    """(subcircuit, instance, rule) for every broken rule."""
    found = []
    for name, instances in subcircuits.items():
        element = is_element(name)
        for device in instances:
            if device.model in subcircuits:
                if "m" in device.params:
                    found.append((name, device.name,
                                  f"m={device.params['m']} on our subcircuit {device.model}; repeat the instance"))
                continue
            if not FET.match(device.model):
                if device.model.startswith(KIT):
                    raise NetlistError(f"line {device.line}: {device.name} is a {device.model}, "
                                       "which these rules do not cover")
                raise NetlistError(f"line {device.line}: {device.name} calls {device.model}, "
                                   "which is neither defined here nor a MOSFET of the kit")
            width = size(device, "w")
            length = size(device, "l")
            fingers = size(device, "nf") if "nf" in device.params else 1.0
            if fingers < 1 or fingers != int(fingers):
                raise NetlistError(f"line {device.line}: nf of {device.name} is not a whole number")
            if width / fingers < MIN_WIDTH - 1e-9:
                found.append((name, device.name, f"W {width / fingers:g} um per finger is under {MIN_WIDTH} um"))
            if element and device.model not in LVT:
                found.append((name, device.name, f"element device on {device.model[len(KIT):]}, not lvt"))
            if element and length < MIN_ELEMENT_LENGTH - 1e-9:
                found.append((name, device.name, f"element device L {length:g} um is under {MIN_ELEMENT_LENGTH} um"))
    return found


def check(path):
    """Messages for one netlist; an unreadable netlist raises NetlistError."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read it ({error.strerror})")
    return [f"{path}: {subcircuit} {name}: {rule}" for subcircuit, name, rule in violations(parse(text))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlists", nargs="+", metavar="NETLIST")
    args = parser.parse_args(argv)
    failed = False
    for path in args.netlists:
        try:
            messages = check(path)
        except NetlistError as error:
            messages = [f"{path}: {error}"]
        for message in messages:
            print(message, file=sys.stderr)
        failed = failed or bool(messages)
    if failed:
        print("device rules: FAIL", file=sys.stderr)
        return 1
    print(f"device rules: {len(args.netlists)} netlists pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
