"""Holds a fresh characterisation and fit to the committed ones."""

import json
import os

from weydroopsizer import data
from weydroopsizer.fit import model

TOLERANCE_PCT = 0.5
# below these a difference is noise, not drift
FLOORS = {"delay_ps": 0.01, "energy_fj": 0.01, "leakage_na": 0.001}


def close(a, b, floor, tolerance=TOLERANCE_PCT):
    return abs(a - b) <= max(floor, tolerance / 100 * max(abs(a), abs(b)))


def compare_data(committed, fresh, names):
    """Differences between two characterisations of the named elements, one line each."""
    problems = []
    for name in names:
        old = {data.row_key(row): row for row in data.read(committed, name)}
        new = {data.row_key(row): row for row in data.read(fresh, name)}
        for key in sorted(set(old) ^ set(new)):
            side = "committed" if key in old else "fresh"
            problems.append(f"{name} {key}: only in the {side} file")
        for key in sorted(set(old) & set(new)):
            for column, floor in FLOORS.items():
                a, b = old[key][column], new[key][column]
                if not close(a, b, floor):
                    problems.append(f"{name} {key} {column}: {a:g} committed, {b:g} now")
    return problems


def load_models(path):
    try:
        with open(path) as handle:
            return json.load(handle)["models"]
    except FileNotFoundError:
        raise data.DataError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError) as error:
        raise data.DataError(f"{path}: not a models file ({error})") from None


def compare_models(committed, fresh, names, supplies):
    """The two fits' delays at each supply, and their worst residuals, side by side."""
    old, new = load_models(committed), load_models(fresh)
    problems = []
    for name in names:
        for side, table in (("committed", old), ("fresh", new)):
            if name not in table:
                problems.append(f"{name}: no model in the {side} file")
        if name not in old or name not in new:
            continue
        for corner, temperatures in old[name].items():
            for temperature, edges in temperatures.items():
                for edge, a in edges.items():
                    b = new[name].get(corner, {}).get(temperature, {}).get(edge)
                    where = f"{name} {corner} {temperature} C {edge}"
                    if b is None:
                        problems.append(f"{where}: no fresh model")
                        continue
                    for v in supplies:
                        ta = float(model(v, a["k"], a["vt"], a["a"]))
                        tb = float(model(v, b["k"], b["vt"], b["a"]))
                        if not close(ta, tb, FLOORS["delay_ps"]):
                            problems.append(f"{where}: {ta:.4g} ps committed, {tb:.4g} now at {v:.2f} V")
                            break
                    if not close(a["worst_residual_pct"], b["worst_residual_pct"], 0.01, 5.0):
                        problems.append(f"{where}: worst residual {a['worst_residual_pct']} % committed, "
                                        f"{b['worst_residual_pct']} % now")
    return problems


def present(directory, names):
    return [name for name in names if os.path.exists(os.path.join(directory, name + ".csv"))]
