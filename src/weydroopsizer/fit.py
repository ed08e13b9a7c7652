"""Alpha-power delay models, t = k V / (V - Vt)^a, fitted to the characterisation."""

import json
import os

import numpy as np
from scipy import optimize

from weydroopsizer import data
from weydroopsizer.elements import ELEMENTS, MEANING

# the range over which a model is held to its points, and the limit past which the fit report
# lists it
RESIDUAL_RANGE = (1.0, 1.5)
RESIDUAL_LIMIT = 2.0
STARTS = [(vt, a) for vt in (0.2, 0.4, 0.6) for a in (1.0, 1.5, 2.0)]


class FitError(Exception):
    pass


def model(v, k, vt, a):
    v = np.asarray(v, dtype=float)
    return k * v / (v - vt) ** a


def fit_curve(v, t):
    """Least squares on the relative error over every point; returns k, Vt and a."""
    v, t = np.asarray(v, dtype=float), np.asarray(t, dtype=float)
    if len(v) < 4:
        raise FitError(f"{len(v)} points are too few for three parameters")
    if np.any(t == 0):
        raise FitError("a delay of zero")
    best = None
    for vt0, a0 in STARTS:
        k0 = t[len(t) // 2] * (v[len(v) // 2] - vt0) ** a0 / v[len(v) // 2]

        def residuals(p):
            return model(v, *p) / t - 1

        try:
            result = optimize.least_squares(residuals, (k0, vt0, a0),
                                            bounds=([-np.inf, -2.0, 0.05], [np.inf, v.min() - 0.02, 6.0]))
        except ValueError:
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None:
        raise FitError("no start converged")
    return tuple(float(x) for x in best.x)


def worst_residual(v, t, parameters, span=RESIDUAL_RANGE):
    """Largest relative error of a model in percent over the span, and the supply it is at."""
    v, t = np.asarray(v, dtype=float), np.asarray(t, dtype=float)
    inside = (v >= span[0] - 1e-9) & (v <= span[1] + 1e-9)
    if not inside.any():
        raise FitError(f"no points between {span[0]} and {span[1]} V")
    errors = np.abs(model(v[inside], *parameters) / t[inside] - 1) * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), float(v[inside][worst])


def series(rows):
    """Points of each corner, temperature and edge, in supply order."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["temp_c"], row["edge"]), []).append(row)
    return {key: sorted(group, key=lambda row: row["vdd_v"]) for key, group in sorted(groups.items())}


def fit_element(rows):
    models = {}
    for (corner, temperature, edge), group in series(rows).items():
        v = [row["vdd_v"] for row in group]
        t = [row["delay_ps"] for row in group]
        k, vt, a = fit_curve(v, t)
        worst, at = worst_residual(v, t, (k, vt, a))
        entry = {"k": float(f"{k:.7g}"), "vt": float(f"{vt:.7g}"), "a": float(f"{a:.7g}"),
                 "worst_residual_pct": round(worst, 4), "worst_vdd_v": round(at, 2)}
        models.setdefault(corner, {}).setdefault(f"{temperature:g}", {})[edge] = entry
    return models


def over_limit(models, limit=RESIDUAL_LIMIT):
    """(element, corner, temperature, edge, residual, supply) of every model past the limit,
    worst first."""
    listed = []
    for element, corners in models.items():
        for corner, temperatures in corners.items():
            for temperature, edges in temperatures.items():
                for edge, entry in edges.items():
                    if entry["worst_residual_pct"] > limit:
                        listed.append((element, corner, temperature, edge,
                                       entry["worst_residual_pct"], entry["worst_vdd_v"]))
    return sorted(listed, key=lambda item: (-item[4], item[:4]))


def worst_model(models):
    """The model with the largest residual, as over_limit lists it."""
    everything = over_limit(models, limit=-1.0)
    if not everything:
        raise FitError("no models")
    return everything[0]


def report(models, limit=RESIDUAL_LIMIT):
    count = sum(len(edges) for corners in models.values()
                for temperatures in corners.values() for edges in temperatures.values())
    element, corner, temperature, edge, worst, at = worst_model(models)
    lines = [f"{count} models of {len(models)} elements, fitted over 0.9 to 1.6 V and held to "
             f"their points from {RESIDUAL_RANGE[0]} to {RESIDUAL_RANGE[1]} V.",
             f"Worst residual: {worst:.2f} % ({element}, {corner}, {temperature} C, {edge}, "
             f"at {at:.2f} V)."]
    listed = over_limit(models, limit)
    if listed:
        lines.append(f"Models whose worst residual passes {limit:g} %:")
        lines += [f"  {e} {c} {t} C {d}: {r:.2f} % at {v:.2f} V" for e, c, t, d, r, v in listed]
    else:
        lines.append(f"No model's worst residual passes {limit:g} %.")
    return "\n".join(lines) + "\n"


def fit(directory, names):
    models = {}
    for name in names:
        try:
            models[name] = fit_element(data.read(directory, name))
        except FitError as error:
            raise FitError(f"{name}: {error}") from None
    return models


def document(models):
    return {
        "generated_by": "weydroopsizer fit",
        "form": "t = k V / (V - vt)^a, t in ps and V in volts",
        "fit_range_v": [0.9, 1.6],
        "residual_range_v": list(RESIDUAL_RANGE),
        "meaning": {kind: {"edge": edge, "delay": delay, "energy": energy}
                    for kind, (edge, delay, energy) in MEANING.items()},
        "kinds": {name: ELEMENTS[name].kind for name in models},
        "models": models,
    }


def write(path, models):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path + ".new", "w") as handle:
        json.dump(document(models), handle, indent=1, sort_keys=True)
        handle.write("\n")
    os.replace(path + ".new", path)


def plot(directory, name, models, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = data.read(directory, name)
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    styles = {-40: ":", 27: "-", 125: "--"}
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for axis, edge in zip(axes, data.EDGES):
        for (corner, temperature, group_edge), group in series(rows).items():
            if group_edge != edge:
                continue
            v = np.array([row["vdd_v"] for row in group])
            t = np.array([row["delay_ps"] for row in group])
            entry = models[corner][f"{temperature:g}"][edge]
            fine = np.linspace(v.min(), v.max(), 100)
            colour = colours.get(corner, "black")
            axis.plot(v, t, "o", color=colour, markersize=3)
            axis.plot(fine, model(fine, entry["k"], entry["vt"], entry["a"]), styles.get(temperature, "-"),
                      color=colour, linewidth=1, label=f"{corner.upper()} {temperature:g} C")
        axis.set_title(f"{name}, {edge}")
        axis.set_xlabel("VDD (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("aperture (ps)" if ELEMENTS[name].kind == "aperture" else "delay (ps)")
    axes[1].legend(fontsize=7, ncol=3)
    figure.tight_layout()
    os.makedirs(out, exist_ok=True)
    figure.savefig(os.path.join(out, name + ".png"), dpi=64, metadata={"Software": "weydroopsizer fit"})
    plt.close(figure)
