"""bistable command line"""

import argparse
import sys
from pathlib import Path

from . import config as config_module


def workers(text):
    """--workers: 0 for every core this process may run on, or a count no larger than that."""
    from .pool import default_workers

    try:
        count = int(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from error
    if not 0 <= count <= default_workers():
        raise argparse.ArgumentTypeError(f"{count} is outside 0 to {default_workers()}, the cores this process "
                                         f"may run on (0 takes them all)")
    return count


def _config(args):
    return config_module.load(args.config)


def _cache(args):
    """The probe cache that --cache names, or None under --no-cache."""
    from .cache import Cache

    return None if args.no_cache else Cache(Path(args.cache))


def cmd_netlist(args):
    from . import netlist

    config = _config(args)
    for cell in config.cells:
        path = netlist.extract(config.corner.kit_root, cell, args.out)
        print(f"{cell}: extracted to {path}, ports match the kit's subcircuit")
    return 0


def cmd_characterise(args):
    from . import tables

    config = _config(args)
    cells = args.cells or config.cells
    for cell in cells:
        if cell not in config.cells:
            raise config_module.ConfigError(f"{cell} is not in {config.path}")
        tables.characterise(config, cell, workers=args.workers, netlist_dir=args.netlists, work_dir=args.work,
                            cache=args.probe_cache, fresh_sample=args.fresh_sample)
    return 0


def cmd_liberty(args):
    from . import liberty, thresholds

    config = _config(args)
    header = thresholds.read_header(config.corner.liberty_header)
    out = config.lib_dir / f"{config.library}.lib"
    liberty.write_run(config, header, out, netlist_dir=args.netlists)
    print(f"wrote {out} with {len(config.cells)} cells from {config.results_dir}")
    return 0


def cmd_unseen(args):
    from . import unseen

    config = _config(args)
    lib = Path(args.lib) if args.lib else config.lib_dir / f"{config.library}.lib"
    result = unseen.run(config, lib, workers=args.workers, netlist_dir=args.netlists, work_dir=args.work,
                        report_path=Path(args.report), cache=args.probe_cache)
    return 0 if result["passed"] else 1


def cmd_kitcompare(args):
    from . import kitcompare

    config = _config(args)
    library = [Path(args.lib)] if args.lib else [config.results_dir / f"{cell}.json" for cell in config.cells]
    result = kitcompare.run(args.csv, library, args.report_dir)
    return 0 if result["passed"] else 1


def cmd_paths(args):
    from . import paths

    config = _config(args)
    lib = Path(args.lib) if args.lib else config.lib_dir / f"{config.library}.lib"
    result = paths.run(config, lib, Path(args.report), Path(args.work) / "paths")
    return 0 if result.get("passed") else 1


def cmd_synth(args):
    from . import synth

    config = _config(args)
    lib = Path(args.lib) if args.lib else config.lib_dir / f"{config.library}.lib"
    result = synth.run(lib, Path(args.report))
    return 0 if result.get("passed") else 1


def cmd_crosscheck(args):
    from . import crosscheck

    config = _config(args)
    lib = Path(args.lib) if args.lib else config.lib_dir / f"{config.library}.lib"
    result = crosscheck.run(config, lib, netlist_dir=args.netlists, work_dir=args.work, report_path=args.report,
                            results_dir=args.results, orders_path=args.orders, cache=args.probe_cache)
    return 0 if result["passed"] else 1


def cmd_tie(args):
    from . import tie

    config = _config(args)
    if config.sample_of is not None:
        raise config_module.ConfigError(f"{config.path} is a sample configuration; name the release configuration")
    result = tie.run(config, Path(args.release), Path(args.sample), netlist_dir=args.netlists,
                     report_path=Path(args.report))
    return 0 if result["passed"] else 1


def cmd_refine(args):
    from . import refine

    config = _config(args)
    for cell in args.cells or ():
        if cell not in config.cells:
            raise config_module.ConfigError(f"{cell} is not in {config.path}")
    result = refine.run(config, workers=args.workers, netlist_dir=args.netlists, work_dir=args.work,
                        report_path=Path(args.report), classes=args.classes, cells=args.cells, cap_ps=args.cap_ps,
                        cache=args.probe_cache)
    return 0 if result["passed"] else 1


def cmd_bench(args):
    from . import bench

    config = _config(args)
    bench.run(config, workers=args.workers, netlist_dir=args.netlists, work_dir=args.work,
              report_path=Path(args.report), cache=args.probe_cache)
    return 0


def cmd_drift(args):
    from . import drift

    if args.no_store and args.store_only:
        raise drift.DriftError("--no-store and --store-only exclude each other")
    if args.record:
        if args.store_only:
            raise drift.DriftError("--record takes no --store-only")
        if args.settings or args.cells or args.classes or args.edges or args.delay_points is not None \
                or args.pins is not None:
            raise drift.DriftError("--record writes the whole sample of the configuration as it is; "
                                   "it takes no --set and no part of the sample")
        drift.record(args.config, args.baseline, netlist_dir=args.netlists, work_dir=args.work, workers=args.workers,
                     use_store=not args.no_store, cache=args.probe_cache)
        return 0
    selection = drift.Selection(
        cells=tuple(args.cells) if args.cells else None,
        classes=tuple(args.classes) if args.classes else None,
        edges=tuple(args.edges) if args.edges else None,
        delay_points=args.delay_points,
        pins=tuple(args.pins) if args.pins is not None else None,
    )
    result = drift.check(args.config, args.settings, args.baseline, selection, netlist_dir=args.netlists,
                         work_dir=args.work, workers=args.workers, use_store=not args.no_store,
                         report_path=Path(args.report), store_only=args.store_only, cache=args.probe_cache)
    return 1 if result["drifted"] else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bistable", description="Characterise sequential cells of sky130A.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, function, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("config", help="run configuration (TOML)")
        sub.add_argument("--netlists", default="build/netlists")
        sub.add_argument("--work", default="build/work")
        sub.set_defaults(function=function)
        return sub

    sub = command("netlist", cmd_netlist, "extract cell netlists from the kit's layouts")
    sub.add_argument("--out", default="build/netlists")
    sub = command("characterise", cmd_characterise, "solve every table and write the results store")
    sub.add_argument("--workers", type=workers, default=0)
    sub.add_argument("--cells", nargs="*")
    sub.add_argument("--fresh-sample", action="store_true",
                     help="simulate the CI sample's points without reading the cache, as the release run does")
    command("liberty", cmd_liberty, "write Liberty from the results store")
    sub = command("unseen", cmd_unseen, "check constraint tables at unseen points")
    sub.add_argument("--workers", type=workers, default=0)
    sub.add_argument("--lib")
    sub.add_argument("--report", default="build/reports/unseen.txt")
    sub = command("kitcompare", cmd_kitcompare, "constraint agreement with the kit")
    sub.add_argument("--csv", required=True)
    sub.add_argument("--lib", help="written library whose constraint tables must all be paired")
    sub.add_argument("--report-dir", default="build/reports")
    sub = command("paths", cmd_paths, "time the path designs in OpenSTA and ngspice and check their SDF")
    sub.add_argument("--lib")
    sub.add_argument("--report", default="build/reports/paths.txt")
    sub = command("synth", cmd_synth, "map a small design with Yosys onto the library")
    sub.add_argument("--lib")
    sub.add_argument("--report", default="build/reports/synth.txt")
    sub = command("crosscheck", cmd_crosscheck, "written setup and hold against a separate ngspice deck")
    sub.add_argument("--lib")
    sub.add_argument("--report", default="build/reports/crosscheck.txt")
    sub.add_argument("--results",
                     help="results folder of the side states of SCE, SCD and DE, the configuration's by default")
    sub.add_argument("--orders", help="orders file written beside the library by `make sample`, used instead")
    sub = command("tie", cmd_tie, "committed release library against the checkout and the fresh CI library")
    sub.add_argument("--release", default="doc/samples/bistable_tt.lib")
    sub.add_argument("--sample", default="build/lib/ci/bistable_ci.lib")
    sub.add_argument("--report", default="build/reports/tie.txt")
    sub = command("refine", cmd_refine, "grid study of the constraint and delay tables")
    sub.add_argument("--workers", type=workers, default=0)
    sub.add_argument("--report", default="build/reports/refine.txt")
    sub.add_argument("--classes", nargs="*", help="timing classes to study, such as hold_rising")
    sub.add_argument("--cells", nargs="*", help="cells to study, every cell of the configuration if not given")
    sub.add_argument("--cap-ps", type=float, help="hold the bound to at most this many ps")
    sub = command("bench", cmd_bench, "compare probe costs of chunked runs and one ngspice process per probe")
    sub.add_argument("--workers", type=workers, default=0)
    sub.add_argument("--report", default="build/reports/bench.txt")

    sub = command("drift", cmd_drift, "check the CI sample against the stored baseline of its corner")
    sub.add_argument("--record", action="store_true", help="write the baseline instead of checking it")
    sub.add_argument("--baseline", help="baseline file, baselines/CORNER.json of the run's own corner by default")
    sub.add_argument("--set", dest="settings", action="append", default=[], metavar="SECTION.KEY=VALUE",
                     help="a change of one provenance field of the configuration, such as ngspice.reltol=1e-4")
    sub.add_argument("--workers", type=workers, default=0)
    sub.add_argument("--no-store", action="store_true", help="simulate even where the results store holds the run")
    sub.add_argument("--store-only", action="store_true", help="fail rather than simulate what the store lacks")
    sub.add_argument("--cells", nargs="*", help="check these cells only")
    sub.add_argument("--classes", nargs="*", help="check these timing classes only, such as setup_rising")
    sub.add_argument("--edges", nargs="*", choices=("rise_constraint", "fall_constraint"),
                     help="check these constraint tables only")
    sub.add_argument("--delay-points", type=int, help="check the first N points of each delay grid only")
    sub.add_argument("--pins", nargs="*", help="check the capacitance of these pins only (none when empty)")
    sub.add_argument("--report", default="build/reports/drift.txt")

    # every command that simulates through the probe cache
    for name in ("characterise", "unseen", "crosscheck", "refine", "bench", "drift"):
        sub = commands.choices[name]
        sub.add_argument("--cache", default="build/cache", metavar="DIR", help="probe cache folder (build/cache)")
        sub.add_argument("--no-cache", action="store_true", help="simulate every probe and keep none")

    args = parser.parse_args(argv)
    args.probe_cache = _cache(args) if hasattr(args, "no_cache") else None

    # report progress line by line, also through a pipe
    sys.stdout.reconfigure(line_buffering=True)
    try:
        return args.function(args)
    except Exception as error:
        if getattr(args, "traceback", False):
            raise
        name = type(error).__name__
        print(f"bistable {args.command}: {name}: {error}", file=sys.stderr)
        for note in getattr(error, "__notes__", []):
            print(f"bistable {args.command}: {note}", file=sys.stderr)
        return 2
    finally:
        if hasattr(args, "no_cache"):
            from .cache import summary

            print(f"bistable {args.command}: {summary(args.probe_cache)}")


if __name__ == "__main__":
    sys.exit(main())
