"""Process corners, temperatures and supplies of the characterisation, and the model header
of each corner."""

import os
import tomllib

TEMPERATURES = (-40, 27, 125)
SUPPLIES = tuple(round(0.9 + 0.05 * k, 2) for k in range(15))
SPEC = "signoff/droop_monitor.limits.toml"

RESCAP = {"nom": "typical", "low": "low", "high": "high"}


class CornerError(Exception):
    pass


def read_spec(path=SPEC):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def read_corners(path=SPEC):
    """The specification's corners: name to (process, res, cap)."""
    table = read_spec(path)
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = (entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"))
        except KeyError as error:
            raise CornerError(f"{path}: a corner without {error.args[0]}") from None
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    for name, (process, res, cap) in corners.items():
        if res not in RESCAP or cap not in RESCAP:
            raise CornerError(f"{path}: corner {name} has res {res!r} and cap {cap!r}")
    return corners


def header(process, res, cap, pdk_root):
    """Model lines for one corner, as signoff writes them, so that both simulate alike."""
    combined = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{kind}.spice"
                 for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {os.path.join(combined, name)}" for name in includes]
    return "\n".join(lines)
