"""Runs ngspice on the extracted netlist of every element, at every corner and temperature."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

from weydroopsizer import corners as corner_table
from weydroopsizer import data, decks
from weydroopsizer.elements import ELEMENTS

# worst case seen is about a minute (the aperture search at ss, -40 C); a run that takes ten
# times that has hung
TIMEOUT = 900
# longest first, so that the aperture searches do not finish last on their own
ORDER = {"aperture": 0, "spine": 1, "stage": 1, "launch": 2, "bin": 3, "line": 4}
FAILED = re.compile(r"^\s*(error\b|.*\bfailed!)", re.IGNORECASE | re.MULTILINE)


class CharacteriseError(Exception):
    pass


class Job:
    def __init__(self, element, corner, temperature):
        self.element, self.corner, self.temperature = element, corner, temperature

    def __str__(self):
        return f"{self.element.name} at {self.corner}, {self.temperature} C"

    @property
    def folder(self):
        return os.path.join(self.element.name, f"{self.corner}_{self.temperature}")


def parse(text, supplies, job):
    """Rows of one run's output, or an error naming the run."""
    failure = FAILED.search(text)
    if failure:
        raise CharacteriseError(f"{job}: ngspice: {failure.group(0).strip()}")
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("point", "check"):
            continue
        try:
            if words[0] == "check":
                _, vdd, name, value = words
                if float(value) <= 0:
                    raise CharacteriseError(f"{job}: check {name} failed at {float(vdd):.2f} V ({value})")
                continue
            _, vdd, edge, delay, energy, leakage = words
            key = (round(float(vdd), 2), edge)
            values = (float(delay), float(energy), float(leakage))
        except ValueError:
            raise CharacteriseError(f"{job}: unparsed measurement: {line.strip()}") from None
        if edge not in data.EDGES:
            raise CharacteriseError(f"{job}: unparsed measurement: {line.strip()}")
        if key in points:
            raise CharacteriseError(f"{job}: two {edge} points at {key[0]:.2f} V")
        points[key] = values
    rows = []
    for vdd in supplies:
        for edge in data.EDGES:
            if (vdd, edge) not in points:
                raise CharacteriseError(f"{job}: no {edge} measurement at {vdd:.2f} V")
            delay, energy, leakage = points[(vdd, edge)]
            if job.element.kind != "aperture" and delay <= 0:
                raise CharacteriseError(f"{job}: {edge} delay {delay} s at {vdd:.2f} V")
            rows.append({"element": job.element.name, "corner": job.corner,
                         "temp_c": job.temperature, "vdd_v": vdd, "edge": edge,
                         "delay_ps": delay * 1e12, "energy_fj": energy * 1e15,
                         "leakage_na": leakage * 1e9})
    return rows


def run(job, corners, netlists, runs, supplies, pdk_root):
    folder = os.path.join(runs, job.folder)
    os.makedirs(folder, exist_ok=True)
    paths = [os.path.abspath(os.path.join(netlists, cell + ".spice")) for cell in job.element.cells]
    for path in paths:
        if not os.path.isfile(path):
            raise CharacteriseError(f"{job}: no extracted netlist {path}")
    header = corner_table.header(*corners[job.corner], pdk_root)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(decks.deck(job.element, job.corner, job.temperature, header, paths, supplies))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise CharacteriseError(f"{job}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{job}: ngspice took more than {TIMEOUT} s") from None
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise CharacteriseError(f"{job}: ngspice exited with {result.returncode}")
    return parse(result.stdout, supplies, job)


def extract(config, cells):
    if shutil.which("signoff") is None:
        raise CharacteriseError("signoff is not on PATH, so the cells cannot be extracted")
    result = subprocess.run(["signoff", "extract", config, *cells], text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CharacteriseError(f"signoff extract failed:\n{result.stdout}")


def characterise(names, corner_names, temperatures, jobs, out, netlists, runs, spec,
                 config=None, supplies=corner_table.SUPPLIES, log=sys.stderr):
    """Characterise the named elements and write their files, all or none."""
    unknown = [name for name in names if name not in ELEMENTS]
    if unknown:
        raise CharacteriseError(f"no such element: {', '.join(unknown)}")
    try:
        corners = corner_table.read_corners(spec)
    except corner_table.CornerError as error:
        raise CharacteriseError(str(error)) from None
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise CharacteriseError(f"no such corner in {spec}: {', '.join(unknown)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")

    work = [Job(ELEMENTS[name], corner, temperature)
            for name in names for corner in corner_names for temperature in temperatures]
    work.sort(key=lambda job: ORDER[job.element.kind])
    if shutil.which("ngspice") is None:
        raise CharacteriseError(f"{work[0]}: ngspice is not on PATH")
    if config:
        extract(config, sorted({cell for name in names for cell in ELEMENTS[name].cells}))

    started = time.monotonic()
    rows, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run, job, corners, netlists, runs, supplies, pdk_root): job
                   for job in work}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            if future.cancelled():
                continue
            try:
                rows[job] = future.result()
            except CharacteriseError as error:
                failures.append(str(error))
                log.write(f"failed: {error}\n")
                for other in futures:
                    other.cancel()
                continue
            log.write(f"[{done}/{len(work)}] {job} ({time.monotonic() - started:.0f} s)\n")
            log.flush()
    if failures:
        raise CharacteriseError(failures[0])

    tables = {}
    for name in names:
        table = []
        for job in work:
            if job.element.name == name:
                table += rows[job]
        table.sort(key=lambda row: (row["corner"], row["temp_c"], row["vdd_v"], row["edge"]))
        tables[name] = table
    data.write_all(out, tables)
    return tables
