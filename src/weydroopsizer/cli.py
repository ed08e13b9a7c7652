"""The weydroopsizer command."""

import argparse
import os
import sys
import time

from weydroopsizer import __version__, compare, corners, data, fit, size
from weydroopsizer.characterise import CharacteriseError, characterise
from weydroopsizer.elements import ELEMENTS

DATA = os.path.join("data", "characterisation")
MODELS = os.path.join("data", "models.json")
PLOTS = os.path.join("data", "plots")
REPORT = os.path.join("data", "fit_report.txt")
SIZING = os.path.join("sizing", "droop_sensor.json")


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def add_characterise(commands):
    parser = commands.add_parser(
        "characterise", help="simulate every element over supply, corner and temperature",
        description="Runs ngspice on the extracted netlist of each element (signoff extract), "
                    "one process for each element, corner and temperature, and writes one CSV "
                    "for each element: rise and fall delay, energy per transition and leakage, "
                    "VDD 0.9 to 1.6 V in 50 mV steps. Run it from the project's root after "
                    "make views.")
    parser.add_argument("--elements", nargs="+", default=sorted(ELEMENTS), metavar="NAME",
                        help="elements to characterise (default: all)")
    parser.add_argument("--corners", nargs="+", metavar="NAME",
                        help="corners of the specification to run (default: all)")
    parser.add_argument("--temperatures", nargs="+", type=int, default=list(corners.TEMPERATURES),
                        metavar="C", help="temperatures in C (default: -40 27 125)")
    parser.add_argument("--jobs", type=positive, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--out", default=DATA, help=f"folder of the CSV files (default: {DATA})")
    parser.add_argument("--config", default="signoff/droop_monitor.toml",
                        help="configuration that signoff extract reads")
    parser.add_argument("--no-extract", action="store_true",
                        help="use the netlists already in --netlists")
    parser.add_argument("--netlists", default=os.path.join("build", "extracted"),
                        help="folder of the extracted netlists")
    parser.add_argument("--runs", default=os.path.join("build", "characterise"),
                        help="folder of the run folders")
    parser.add_argument("--spec", default=corners.SPEC, help="the specification, for its corners")


def add_fit(commands):
    parser = commands.add_parser(
        "fit", help="fit t = k V / (V - Vt)^a to every element, corner, temperature and edge",
        description="Fits the alpha-power delay model by least squares and writes the models "
                    "with their worst residual from 1.0 to 1.5 V, a report that lists every "
                    "model past 2 %, and a plot of each element.")
    parser.add_argument("--data", default=DATA, help=f"folder of the CSV files (default: {DATA})")
    parser.add_argument("--elements", nargs="+", default=sorted(ELEMENTS), metavar="NAME")
    parser.add_argument("--models", default=MODELS, help=f"models file (default: {MODELS})")
    parser.add_argument("--report", default=REPORT, help=f"fit report (default: {REPORT})")
    parser.add_argument("--plots", default=PLOTS, help=f"folder of the plots (default: {PLOTS})")
    parser.add_argument("--no-plots", action="store_true")


def add_compare(commands):
    parser = commands.add_parser(
        "compare", help="hold a fresh characterisation and fit to the committed ones",
        description="Compares every value of two characterisations, and the delays of two "
                    "fits at each supply, within 0.5 %, and lists every difference.")
    parser.add_argument("committed", help="folder of the committed CSV files")
    parser.add_argument("fresh", help="folder of the fresh CSV files")
    parser.add_argument("--models", nargs=2, metavar=("COMMITTED", "FRESH"),
                        help="two models files to compare as well")
    parser.add_argument("--elements", nargs="+", metavar="NAME",
                        help="elements to compare (default: those in the fresh folder)")


def add_size(commands):
    parser = commands.add_parser(
        "size", help="size the sensor for a requested step from the committed models",
        description="Searches every pair of line and bin element, line length, reference tap and "
                    "bin count up to 64, keeps the candidates that meet every condition at every "
                    "corner and temperature, and writes the one whose step at 1.2 V, tt, 27 C is "
                    "nearest the request, then the least current.")
    parser.add_argument("--mv-per-bin", type=float, required=True, help="requested step at 1.2 V, tt, 27 C")
    parser.add_argument("--vmin", type=float, default=1.0, help="lowest supply of the range, V (default: 1.0)")
    parser.add_argument("--vmax", type=float, default=1.5, help="highest supply of the range, V (default: 1.5)")
    parser.add_argument("--max-bins", type=int, default=64, help="most bins (default: 64)")
    parser.add_argument("--clock-mhz", type=float, default=100.0, help="sample clock (default: 100)")
    parser.add_argument("--current-ua", type=float, default=450.0,
                        help="predicted current at ff, 125 C, 1.2 V, allowances included (default: 450)")
    parser.add_argument("--models", default=MODELS, help=f"models file (default: {MODELS})")
    parser.add_argument("--data", default=DATA, help=f"folder of the CSV files (default: {DATA})")
    parser.add_argument("--spec", default=corners.SPEC, help="the specification, for its corners and limits")
    parser.add_argument("--out", default=SIZING, help=f"sizing file (default: {SIZING})")
    parser.add_argument("--plots", metavar="FOLDER", help="write size_codes.png and size_step_current.png there")


def command_line(args):
    return (f"weydroopsizer size --mv-per-bin {args.mv_per_bin:g} --vmin {args.vmin:.2f} --vmax {args.vmax:.2f} "
            f"--max-bins {args.max_bins} --clock-mhz {args.clock_mhz:g} --current-ua {args.current_ua:g}")


def run_size(args):
    started = time.perf_counter()
    request = size.Request(args.mv_per_bin, args.vmin, args.vmax, args.max_bins, args.clock_mhz, args.current_ua)
    limits = size.spec_limits(args.spec)
    size.validate(request, limits)
    library = size.load(args.models, args.data, args.spec)
    result = size.search(library, request, limits)
    searched = time.perf_counter() - started
    if result.winner is None:
        raise size.SizeError(size.binding(result, limits))
    document = size.describe(result, limits, command_line(args))
    print(size.summary(result, document))
    if args.plots:
        size.plots(result, document, args.plots)
    size.write(args.out, document)
    print(f"evaluated {len(result.pairs)} element pairs x {size.MAX_STAGES} line lengths at "
          f"{len(result.points)} corner and temperature points ({result.evaluated} in all, covering "
          f"{result.covered} candidates with every tap and bin count) in {searched:.2f} s; wrote {args.out}")


def run_characterise(args):
    names = args.elements
    corner_names = args.corners
    if corner_names is None:
        corner_names = list(corners.read_corners(args.spec))
    characterise(names, corner_names, args.temperatures, args.jobs, args.out, args.netlists,
                 args.runs, args.spec, config=None if args.no_extract else args.config)
    print(f"wrote {len(names)} files to {args.out}")


def run_fit(args):
    models = fit.fit(args.data, args.elements)
    fit.write(args.models, models)
    text = fit.report(models)
    os.makedirs(os.path.dirname(args.report) or ".", exist_ok=True)
    with open(args.report, "w") as handle:
        handle.write("Fit report, generated by weydroopsizer fit\n\n" + text)
    if not args.no_plots:
        for name in args.elements:
            fit.plot(args.data, name, models[name], args.plots)
    sys.stdout.write(text)


def run_compare(args):
    names = args.elements or compare.present(args.fresh, sorted(ELEMENTS))
    if not names:
        raise data.DataError(f"{args.fresh}: no characterisation files")
    problems = compare.compare_data(args.committed, args.fresh, names)
    if args.models:
        problems += compare.compare_models(*args.models, names, corners.SUPPLIES)
    for line in problems:
        print(line)
    print(f"compared {len(names)} elements: {len(problems)} differences past {compare.TOLERANCE_PCT} %")
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weydroopsizer", description=__doc__)
    parser.add_argument("--version", action="version", version=__version__)
    commands = parser.add_subparsers(dest="command", required=True)
    add_characterise(commands)
    add_fit(commands)
    add_compare(commands)
    add_size(commands)
    args = parser.parse_args(argv)
    try:
        if args.command == "characterise":
            return run_characterise(args) or 0
        if args.command == "fit":
            return run_fit(args) or 0
        if args.command == "size":
            return run_size(args) or 0
        return run_compare(args)
    except (CharacteriseError, corners.CornerError, data.DataError, fit.FitError, size.SizeError) as error:
        print(f"weydroopsizer {args.command}: {error}", file=sys.stderr)
        return 1
