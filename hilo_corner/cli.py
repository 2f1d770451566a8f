"""hilo-corner command line: characterise, then write Liberty/Verilog/SDF and the report."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from hilo_corner.kit import KitError

DEFAULT_BUILD = Path("build")


def _condition(args):
    from hilo_corner.sample import Condition

    return Condition(float(args.vdd), float(args.temp))


def cmd_characterise(args) -> None:
    from hilo_corner.pipeline import BuildPaths, characterise
    from hilo_corner.sample import load_sample

    sample = load_sample(args.sample)
    if args.kit:
        sample = sample.__class__(**{**sample.__dict__, "kit": args.kit})
    _, stats = characterise(sample, BuildPaths(args.build), args.jobs)
    print(f"simulations: {stats.simulated} run, {stats.cached} from cache")


def cmd_liberty(args) -> None:
    from hilo_corner.kit import find_kit, read_liberty_header
    from hilo_corner.model import LibraryModel
    from hilo_corner.pipeline import BuildPaths
    from hilo_corner.sample import load_sample
    from hilo_corner.writers.liberty import render_liberty

    sample = load_sample(args.sample)
    model = LibraryModel.load(BuildPaths(args.build).model)
    corner = _condition(args)
    extrapolated = model.check_range(corner, args.extrapolate)
    if args.cell not in model.cells:
        raise SystemExit(f"hilo-corner: cell {args.cell} was not characterised (have {', '.join(model.cells)})")
    header = read_liberty_header(find_kit(model.kit).liberty(library=sample.library), ())
    text = render_liberty(model, header, sample.library, [args.cell], corner, extrapolated)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)


def cmd_merge(args) -> None:
    from hilo_corner.sample import load_sample
    from hilo_corner.writers.liberty import merge_liberty

    sample = load_sample(args.sample)
    text = merge_liberty([p.read_text() for p in args.inputs], sample.library, _condition(args))
    args.output.write_text(text)


def main(argv: list[str] | None = None) -> int:
    from hilo_corner.sample import DEFAULT_SAMPLE

    parser = argparse.ArgumentParser(prog="hilo-corner", description=__doc__)
    parser.add_argument("--build", type=Path, default=DEFAULT_BUILD, help="build folder (cache, runs, model)")
    parser.add_argument("--sample", type=Path, default=DEFAULT_SAMPLE, help="sample TOML (cells and points)")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("characterise", help="device sweeps, arc runs and fits into BUILD/model.json")
    p.add_argument("--kit", help="kit name under $PDK_ROOT (default: the sample's)")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice worker processes")
    p.set_defaults(func=cmd_characterise)

    corner_args = argparse.ArgumentParser(add_help=False)
    corner_args.add_argument("--vdd", required=True, help="supply, volts")
    corner_args.add_argument("--temp", required=True, help="temperature, Celsius")
    corner_args.add_argument("-o", "--output", type=Path, required=True)

    p = sub.add_parser("liberty", parents=[corner_args], help="one Liberty per (V, T) corner and cell")
    p.add_argument("--cell", required=True)
    p.add_argument("--extrapolate", action="store_true", help="allow a corner outside the fit, marked as such")
    p.set_defaults(func=cmd_liberty)

    p = sub.add_parser("merge", parents=[corner_args], help="merge per-cell Liberty files of one corner")
    p.add_argument("inputs", type=Path, nargs="+")
    p.set_defaults(func=cmd_merge)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except KitError as error:
        print(f"hilo-corner: {error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"hilo-corner: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
