"""hilo-corner command line: characterise, then write Liberty, Verilog and SDF from the fits."""
from __future__ import annotations

import argparse
import dataclasses
import math
import os
import signal
import sys
import threading
from collections.abc import Callable, Iterator
from contextlib import contextmanager
from pathlib import Path

from hilo_corner.charter import INVERSION_STEP
from hilo_corner.files import OutputError, check_output_path, write_atomic
from hilo_corner.kit import KitError, check_pdk_root
from hilo_corner.sample import DEFAULT_SAMPLE, Condition, check_supply, check_temperature, load_sample
from hilo_corner.spice.pool import Interrupted

DEFAULT_BUILD = Path("build")


# argparse types: a failure reads "argument --vdd: <message>", so each option is named.
def finite(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a number, got {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"expected a finite number, got {text!r}")
    return value


def _above_zero(value: float) -> float:
    if value <= 0:
        raise ValueError(f"expected a number above 0, got {value!r}")
    return value


def _at_least_zero(value: float) -> float:
    if value < 0:
        raise ValueError(f"expected a number of at least 0, got {value!r}")
    return value


def finite_and(check: Callable[[float], float]) -> Callable[[str], float]:
    """An argparse type: a finite number that `check` accepts; its ValueError becomes the message."""
    def parse(text: str) -> float:
        try:
            return check(finite(text))
        except ValueError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return parse


supply, temperature = finite_and(check_supply), finite_and(check_temperature)


def _confirming_step(value: float) -> float:
    if not 0 < value <= INVERSION_STEP:
        raise ValueError(f"expected a step above 0 and at most {INVERSION_STEP} V, got {value!r}")
    return value


confirming_step = finite_and(_confirming_step)
positive, not_negative = finite_and(_above_zero), finite_and(_at_least_zero)


def jobs(text: str) -> int:
    cores = len(os.sched_getaffinity(0))  # the cores this process may use: taskset and CI limits count
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number of worker processes, got {text!r}") from None
    if not 1 <= value <= cores:
        raise argparse.ArgumentTypeError(f"expected 1..{cores} worker processes (the cores this run may use), got {value}")
    return value


def _condition(args) -> Condition:
    return Condition(args.vdd, args.temp)


def _model(args):
    from hilo_corner.model import LibraryModel
    from hilo_corner.pipeline import BuildPaths

    path = BuildPaths(args.build).model
    if not path.is_file():
        raise ValueError(f"no model at {path}: run `hilo-corner --build {args.build} characterise` first")
    return LibraryModel.load(path)


def _corner_model(args):
    """The model and the asked corner; outside the fit only with --extrapolate (returned as a flag)."""
    model = _model(args)
    corner = _condition(args)
    return model, corner, model.check_range(corner, args.extrapolate)


def _sample(args):
    sample = load_sample(args.sample)
    return sample.__class__(**{**sample.__dict__, "kit": args.kit}) if getattr(args, "kit", None) else sample


def cmd_characterise(args) -> None:
    from hilo_corner.pipeline import BuildPaths, characterise, write_make_fragment

    sample = _sample(args)
    build = BuildPaths(args.build)
    _, stats = characterise(sample, build, args.jobs)
    write_make_fragment(sample, build)
    print(f"simulations: {stats.simulated} run, {stats.cached} from cache")


def cmd_model(args) -> None:
    """The model's own figures per arc edge at (V, T): region, 1/g and D at the nominal entry, from its forms alone."""
    from hilo_corner.verify.model_check import csv_text, predictions, table_text

    from hilo_corner.writers import EXTRAPOLATION_NOTE

    model = _model(args)
    corner = _condition(args)
    if model.sides_past(corner):
        print(f"hilo-corner: {EXTRAPOLATION_NOTE} ({', '.join(model.sides_past(corner))}): the forms alone, "
              "with no check of their own there", file=sys.stderr)
    rows = predictions(model, corner)
    sys.stdout.write(csv_text(rows) if args.csv else table_text(rows))


def cmd_margins(args) -> None:
    """The model's extrapolation margins measured side by side and stored in model.json, where the sample asks for
    them and the model has none measured yet (characterise refits a model without them)."""
    from hilo_corner.verify.figures import Build
    from hilo_corner.verify.margins import measure_margins

    sample = _sample(args)
    model = _model(args)
    if not sample.measure_margins:
        print(f"{model.margins.summary()} ({args.sample} does not ask for them: measure_margins)")
        return
    if model.margins.measured and not args.again:
        print(model.margins.summary())
        return
    build = Build(args.build, sample)
    margins = measure_margins(build, args.jobs, f"measured by `hilo-corner margins` on {args.sample}")
    dataclasses.replace(model, margins=margins).save(build.paths.model)
    print(margins.summary())


def cmd_liberty(args) -> None:
    from hilo_corner.kit import find_kit, read_liberty_header
    from hilo_corner.writers.liberty import render_liberty

    model, corner, extrapolated = _corner_model(args)
    if args.cell not in model.cells:
        raise ValueError(f"cell {args.cell} was not characterised (have {', '.join(model.cells)})")
    sample = _sample(args)
    header = read_liberty_header(find_kit(model.kit).liberty(library=sample.library), ())
    write_atomic(args.output, render_liberty(model, header, sample.library, [args.cell], corner, extrapolated, sample.left_out))


def cmd_merge(args) -> None:
    from hilo_corner.writers.liberty import merge_liberty

    write_atomic(args.output, merge_liberty(args.inputs, _condition(args)))


def cmd_verilog(args) -> None:
    from hilo_corner.kit import find_kit, read_liberty_header
    from hilo_corner.writers.verilog import render_verilog

    model, corner, extrapolated = _corner_model(args)
    sample = _sample(args)
    header = read_liberty_header(find_kit(model.kit).liberty(library=sample.library), ())
    write_atomic(args.output, render_verilog(model, header, corner, extrapolated=extrapolated))


def cmd_map(args) -> None:
    from hilo_corner.tools import check_tools
    from hilo_corner.verify.yosys import map_design

    check_tools(("yosys",), ngspice=False)
    map_design(args.design, args.liberty, args.top, args.output)


def cmd_sdf(args) -> None:
    from hilo_corner.netlist import parse_netlist
    from hilo_corner.writers.sdf import Boundary, write_sdf

    model, corner, extrapolated = _corner_model(args)
    overrides = {}
    if args.input_transition is not None:
        overrides["input_transition"] = args.input_transition * 1e-12
    if args.output_load is not None:
        overrides["output_load"] = args.output_load * 1e-15
    write_sdf(parse_netlist(args.netlist, args.top), model, corner, args.output, Boundary(**overrides), extrapolated)


def cmd_tools(args) -> None:
    from hilo_corner.tools import check_tools

    for found in check_tools():
        print(f"{found.name:16} {found.version[:40]:40} {found.where}".rstrip())


def cmd_inversion(args) -> None:
    from hilo_corner.kit import find_kit
    from hilo_corner.spice.runner import RunSettings, RunStats
    from hilo_corner.tools import check_tools
    from hilo_corner.verify.inversion import csv_text, inversion_rows, table_text

    model = _model(args)
    if args.cell is not None and args.cell not in model.cells:
        raise ValueError(f"cell {args.cell} was not characterised (have {', '.join(model.cells)})")
    check_tools(())
    sample = _sample(args)
    settings = RunSettings(args.build.resolve(), find_kit(model.kit).spinit, args.jobs)
    stats = RunStats()
    rows = inversion_rows(model, sample, settings, stats, None if args.cell is None else (args.cell,), args.step)
    sys.stdout.write(csv_text(rows) if args.csv else table_text(rows, sample.library))
    print(f"simulations: {stats.simulated} run, {stats.cached} from cache", file=sys.stderr)


def cmd_report(args) -> None:
    from hilo_corner.report import write_report
    from hilo_corner.tools import check_tools

    check_tools(("sta",))
    if args.ci_build and not (args.ci_build / "simulations.json").is_file():
        raise ValueError(f"--ci-build {args.ci_build}: no simulations.json there (a folder `make test SAMPLE=config/ci.toml` filled)")
    points = None
    if args.model_points:
        import tomllib

        try:
            points = [Condition(*point) for point in tomllib.loads(args.model_points.read_text())["points"]]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ValueError(f"--model-points {args.model_points}: not a TOML list `points` of [vdd, temperature] ({error})") from None
    write_report(_sample(args), args.sample, args.build, args.output, load_sample(args.ci_sample), args.ci_build, points)


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="hilo-corner", description=__doc__)
    parser.add_argument("--build", type=Path, default=DEFAULT_BUILD, help="build folder (cache, runs, model)")
    parser.add_argument("--sample", type=Path, default=DEFAULT_SAMPLE, help="sample TOML (cells and points)")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("characterise", help="device sweeps, arc runs and fits into BUILD/model.json")
    p.add_argument("--kit", help="kit name under $PDK_ROOT (default: the sample's)")
    p.add_argument("--jobs", type=jobs, default=len(os.sched_getaffinity(0)), help="ngspice worker processes")
    p.set_defaults(func=cmd_characterise)

    corner = argparse.ArgumentParser(add_help=False)
    corner.add_argument("--vdd", type=supply, required=True, help="supply, volts")
    corner.add_argument("--temp", type=temperature, required=True, help="temperature, Celsius")
    corner.add_argument("-o", "--output", type=Path, required=True)
    fitted = argparse.ArgumentParser(add_help=False)
    fitted.add_argument("--extrapolate", action="store_true", help="allow a corner outside the fit within the model's extrapolation margins, marked as such")

    p = sub.add_parser("liberty", parents=[corner, fitted], help="one Liberty per (V, T) corner and cell")
    p.add_argument("--cell", required=True)
    p.set_defaults(func=cmd_liberty)

    p = sub.add_parser("merge", parents=[corner], help="merge per-cell Liberty files of one corner")
    p.add_argument("inputs", type=Path, nargs="+")
    p.set_defaults(func=cmd_merge)

    p = sub.add_parser("verilog", parents=[corner, fitted], help="Verilog cell models with specify delays")
    p.set_defaults(func=cmd_verilog)

    p = sub.add_parser("sdf", parents=[corner, fitted], help="SDF for a mapped netlist at a corner")
    p.add_argument("--netlist", type=Path, required=True, help="structural Verilog as Yosys writes it")
    p.add_argument("--top", required=True)
    p.add_argument("--input-transition", type=positive, help="ps, on every primary input (default: writers/sdf.py's)")
    p.add_argument("--output-load", type=not_negative, help="fF, on every primary output (default: writers/sdf.py's)")
    p.set_defaults(func=cmd_sdf)

    p = sub.add_parser("map", help="map a design onto a written library with Yosys (abc -liberty)")
    p.add_argument("--design", type=Path, required=True)
    p.add_argument("--liberty", type=Path, required=True)
    p.add_argument("--top", required=True)
    p.add_argument("-o", "--output", type=Path, required=True)
    p.set_defaults(func=cmd_map)

    p = sub.add_parser("tools", help="check libngspice, magic, yosys, sta, iverilog and PDK_ROOT before any work")
    p.set_defaults(func=cmd_tools)

    p = sub.add_parser(
        "inversion", help="per arc edge, the supply where delay(125 C)/delay(-40 C) crosses 1, confirmed by ngspice"
    )
    p.add_argument("--cell", help="one characterised cell (default: every one)")
    p.add_argument("--csv", action="store_true", help="CSV on stdout instead of a table")
    p.add_argument("--step", type=confirming_step, default=INVERSION_STEP, help=f"volts either side of a crossing the confirming runs lie at (at most {INVERSION_STEP})")
    p.add_argument("--jobs", type=jobs, default=len(os.sched_getaffinity(0)), help="ngspice worker processes")
    p.set_defaults(func=cmd_inversion)

    p = sub.add_parser("model", help="the model's own region, 1/g and delay per arc edge at (V, T), from its forms alone")
    p.add_argument("--vdd", type=supply, required=True, help="supply, volts")
    p.add_argument("--temp", type=temperature, required=True, help="temperature, Celsius")
    p.add_argument("--csv", action="store_true", help="CSV on stdout instead of a table")
    p.set_defaults(func=cmd_model)

    p = sub.add_parser(
        "margins", help="how far past its grid the model may be written with --extrapolate, measured side by side into model.json"
    )
    p.add_argument("--again", action="store_true", help="measure even where the model has its margins already")
    p.add_argument("--jobs", type=jobs, default=len(os.sched_getaffinity(0)), help="ngspice worker processes")
    p.set_defaults(func=cmd_margins)

    p = sub.add_parser("report", help="measure every check's figure and write the report")
    p.add_argument("-o", "--output", type=Path, default=Path("reports/regions.md"))
    p.add_argument("--ci-sample", type=Path, default=Path("config/ci.toml"), help="the sample .ci/run characterises")
    p.add_argument("--ci-build", type=Path, help="the build folder of that .ci/run, for its runs and CPU time per entry")
    p.add_argument("--model-points", type=Path, help="TOML with `points = [[vdd, temperature], ...]` where the model's own delay is run against the bench")
    p.set_defaults(func=cmd_report)
    return parser


def _message(error: Exception) -> str:
    if isinstance(error, OSError) and error.filename:
        return f"{error.filename}: {error.strerror or error}"
    return str(error)


STOPPING_SIGNALS = (signal.SIGINT, signal.SIGTERM)


@contextmanager
def _relayed_to_the_main_thread() -> Iterator[None]:
    """The first stopping signal sent once more to the main thread alone. The kernel hands a signal sent to the
    process to any of its threads that does not block it, and Python runs the handler in the main thread only, when
    it next runs: a signal taken by another thread (one starting a pool's workers, say) while the main thread sleeps
    in a wait would wake nothing. The signal's C-level handler writes its number to a pipe in whichever thread takes
    it (signal.set_wakeup_fd); a thread of ours reads it and signals the main thread, which that wakes."""
    main = threading.get_ident()
    read_end, write_end = os.pipe()
    os.set_blocking(write_end, False)
    previous = signal.set_wakeup_fd(write_end, warn_on_full_buffer=False)

    def relay() -> None:
        sent = False
        while numbers := os.read(read_end, 64):
            stopping = [number for number in numbers if number in STOPPING_SIGNALS]
            if stopping and not sent:  # once: what the main thread takes itself, it handles (or, stopping, ignores)
                signal.pthread_kill(main, stopping[0])
                sent = True

    relaying = threading.Thread(target=relay, name="signal relay", daemon=True)
    relaying.start()
    try:
        yield
    finally:
        signal.set_wakeup_fd(previous)
        os.close(write_end)  # the relay reads what is left, then the end of the pipe, and ends
        relaying.join()
        os.close(read_end)  # a system call: a signal the relay sent is taken here, under this run's handlers


@contextmanager
def _stopping_on_signals() -> Iterator[None]:
    """SIGINT (Ctrl-C, which a terminal sends to the whole process group) and SIGTERM raise Interrupted in the main
    thread, whatever it waits on and whichever thread the signal reaches; the workers ignore SIGINT (spice/pool.py),
    so this process alone decides. Another one while it stops is ignored (`timeout -s INT` signals the process,
    then its group): the stop kills the workers and releases the build lock, and is not cut short."""
    previous = {number: signal.getsignal(number) for number in STOPPING_SIGNALS}

    def interrupt(number: int, _frame) -> None:
        for each in STOPPING_SIGNALS:
            signal.signal(each, signal.SIG_IGN)
        raise Interrupted(number)

    for number in STOPPING_SIGNALS:
        signal.signal(number, interrupt)
    try:
        with _relayed_to_the_main_thread():
            yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        with _stopping_on_signals():
            if args.func is not cmd_tools:  # `tools` names a PDK_ROOT fault among every other missing piece
                check_pdk_root()  # before any work, for every command: the README's PDK_ROOT row
            if getattr(args, "output", None) is not None:
                check_output_path(args.output)  # before any work: a run is not lost to an unwritable output
            args.func(args)
    except (KitError, OutputError, ValueError, RuntimeError, OSError) as error:
        print(f"hilo-corner: {_message(error)}", file=sys.stderr)
        return 2
    except Interrupted as stop:
        # every file is written whole or not at all (files.py), and each run's result was cached as it arrived
        print(f"hilo-corner: interrupted by {stop}: stopped with its workers; every run that finished is in "
              f"{args.build / 'cache'}, and the same command resumes from there", file=sys.stderr)
        return 128 + stop.signal_number
    return 0


if __name__ == "__main__":
    sys.exit(main())
