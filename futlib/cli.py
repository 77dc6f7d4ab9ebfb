"""futlib command line"""

import argparse
import sys
from pathlib import Path

from . import extract, flow, playback, refine

DEFAULT_CELLS = ["clkinv_8"]
DEFAULT_SEED = 1
DEFAULT_SAMPLES = 100
PROBABILITY_HELP = ("signal probability of an input pin from 0 to 1, as PIN=P for every cell that has the pin or "
                    "CELL:PIN=P for one cell (default: 0.5 on every input)")


def probabilities(items):
    """CELL:PIN=P or PIN=P items as {cell: {pin: p}}, with '*' for every cell."""
    chosen = {}
    for item in items or []:
        target, _, value = item.partition("=")
        cell, _, pin = target.rpartition(":")
        try:
            number = float(value)
        except ValueError:
            raise SystemExit(f"futlib: signal probability {item!r} is not PIN=NUMBER")
        chosen.setdefault(flow.full_name(cell) if cell else "*", {})[pin] = number
    return chosen


def common(parser):
    parser.add_argument("--cells", nargs="+", default=DEFAULT_CELLS,
                        help=f"cells by short or full kit name (default: {' '.join(DEFAULT_CELLS)})")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="worker processes, each running one single-threaded ngspice (default: the machine's cores)")


def age_and_percentile(parser):
    parser.add_argument("--age", type=float, required=True, help="age of the library in years (required)")
    parser.add_argument("--percentile", type=float, required=True,
                        help="percentile of the sampled delays that the library holds, in percent (required)")


def weibull(parser, use=""):
    parser.add_argument("--eta", type=float, required=True,
                        help=f"Weibull scale of the NBTI time to failure{use}, in years (required)")
    parser.add_argument("--beta", type=float, required=True,
                        help=f"Weibull shape of the NBTI time to failure{use}, without unit (required)")


def aged(parser):
    age_and_percentile(parser)
    weibull(parser)
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED,
                        help=f"seed of the failure-probability draws (default: {DEFAULT_SEED})")
    parser.add_argument("--samples", type=int, default=DEFAULT_SAMPLES,
                        help=f"Monte Carlo samples a cell (default: {DEFAULT_SAMPLES})")
    parser.add_argument("--probability", nargs="*", default=[], metavar="[CELL:]PIN=P", help=PROBABILITY_HELP)


def argument_parser():
    """The futlib command line with every subcommand."""
    parser = argparse.ArgumentParser(prog="futlib")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="write an aged library")
    common(lib)
    aged(lib)

    fresh = commands.add_parser("fresh", help="write the time-zero library")
    common(fresh)

    grids = commands.add_parser("grids", help="refine the grids on the fresh and strongly aged netlists and commit them")
    common(grids)
    weibull(grids, " that sets the strongly aged netlist")
    grids.add_argument("--probability", nargs="*", default=[], metavar="[CELL:]PIN=P", help=PROBABILITY_HELP)
    grids.add_argument("--out", default=None, help="folder of the grids (default: the package's futlib/grids)")
    grids.add_argument("--max-points", type=int, default=refine.MAX_INDEX,
                       help=f"most index points an axis after refinement (default: {refine.MAX_INDEX})")

    study = commands.add_parser("study-ranking", help="simulate a built age's samples on the whole grid and compare their ranks")
    common(study)
    aged(study)

    rules = commands.add_parser("study-rules", help="simulate the instance of each percentile rule of the study at the ranking points")
    common(rules)
    aged(rules)

    check = commands.add_parser("capacitance", help="extract cells where needed and check every net's capacitance")
    common(check)

    for name, text in (("netlists", "write the aged netlists again from the recorded shifts"),
                       ("check-structure", "check every aged netlist against its recorded shifts"),
                       ("readback", "check that a written library holds its percentile instance")):
        sub = commands.add_parser(name, help=text)
        common(sub)
        age_and_percentile(sub)

    play = commands.add_parser("playback", help="simulate unseen points and judge a written library there")
    common(play)
    play.add_argument("--age", type=float, default=None,
                      help="age of the aged library to judge, in years (default: none, which judges the fresh library)")
    play.add_argument("--percentile", type=float, default=None,
                      help="percentile of the aged library to judge, in percent, given with --age (default: none)")
    return parser


def main(argv=None):
    arguments = argument_parser().parse_args(argv)
    cells = [flow.full_name(cell) for cell in arguments.cells]
    chosen = probabilities(getattr(arguments, "probability", []))
    settings = {name: getattr(arguments, name, None) for name in ("jobs", "age", "percentile", "eta", "beta", "seed", "samples", "max_points")}
    problems = flow.setting_problems(**settings, probabilities=chosen)
    if problems:
        for problem in problems:
            print(f"futlib: {problem}", file=sys.stderr)
        print(f"futlib: {len(problems)} values of the command line refused before any work", file=sys.stderr)
        return 2
    build = flow.Build(arguments.build, arguments.jobs)
    command = flow.command_line()
    try:
        if arguments.command in ("lib", "grids", "study-ranking", "study-rules"):
            chosen = flow.signal_probabilities(build, cells, chosen)
        if arguments.command == "fresh":
            flow.build_fresh(build, cells, command)
        elif arguments.command == "grids":
            if arguments.out:
                build.grid_dir = Path(arguments.out)
            flow.build_grids(build, cells, arguments.eta, arguments.beta, chosen, arguments.max_points)
        elif arguments.command == "lib":
            flow.build_aged(build, cells, arguments.age, arguments.percentile, arguments.eta, arguments.beta,
                            arguments.seed, arguments.samples, chosen, command)
        elif arguments.command == "study-ranking":
            for cell in cells:
                study = flow.ranking_study(build, cell, arguments.age, arguments.percentile, arguments.eta, arguments.beta,
                                           arguments.seed, arguments.samples, chosen.get(cell, {}))
                for row in study["groups"]:
                    print(f"futlib: {cell} {row['group']}: rank correlation {row['rank_correlation']:.3f}, instance at "
                          f"rank {row['instance_rank_on_grid']} of {study['samples']} on the whole grid "
                          f"(the quantile's rank is {row['target_rank']}), {row['instance_distance_bounds']:+.2f} bounds "
                          f"from the quantile")
        elif arguments.command == "study-rules":
            for cell in cells:
                study = flow.rule_study(build, cell, arguments.age, arguments.percentile, arguments.eta, arguments.beta,
                                        arguments.seed, arguments.samples, chosen.get(cell, {}))
                for rule in study["rules"]:
                    worst = max(rule["worst"].values(), key=lambda row: abs(row["distance_bounds"]))
                    print(f"futlib: {cell} {rule['rule']}: worst {worst['table']} {worst['distance_bounds']:+.2f} bounds "
                          f"at {worst['point']}, rank {worst['rank']}")
        elif arguments.command == "capacitance":
            failed = []
            for cell in cells:
                try:
                    build.check_capacitance(cell)
                except (flow.FlowError, extract.ExtractError) as error:
                    print(f"futlib: {error}", file=sys.stderr)
                    failed.append(cell)
            if failed:
                print(f"futlib: capacitance check failed on {len(failed)} of {len(cells)} cells", file=sys.stderr)
                return 1
            print(f"futlib: capacitance check passed on {len(cells)} cells")
        elif arguments.command == "netlists":
            flow.rewrite_netlists(build, cells, arguments.age, arguments.percentile)
        elif arguments.command == "check-structure":
            problems = flow.check_structure(build, cells, arguments.age, arguments.percentile)
            for problem in problems[:20]:
                print(f"futlib: structure: {problem}")
            if problems:
                print(f"futlib: structure check failed with {len(problems)} problems", file=sys.stderr)
                return 1
            print("futlib: structure check passed")
        elif arguments.command == "readback":
            for cell in cells:
                answer = flow.run_readback(build, cell, arguments.age, arguments.percentile)
                picks = ", ".join(f"{group['name']} sample {group['sample']}" for group in answer["groups"])
                moves = len(answer["moves"])
                print(f"futlib: readback {cell}: the {len(answer['devices'])} PMOS shifts are those of the "
                      f"{flow.exact(arguments.percentile)}th percentile ({picks}) after {moves} repair "
                      f"{'move' if moves == 1 else 'moves'}")
        elif arguments.command == "playback":
            if (arguments.age is None) != (arguments.percentile is None):
                raise flow.FlowError("playback of an aged library needs both --age and --percentile")
            rows = flow.run_playback(build, cells, arguments.age, arguments.percentile)
            missed = playback.misses(rows)
            for row in missed:
                print(f"futlib: playback miss: {row['cell']} {row['arc']} {row['table']} at {row['slew_ns']:.4g} ns, "
                      f"{row['load_pf']:.4g} pF: library {row['library_ns']:.5g} ns, ngspice {row['ngspice_ns']:.5g} ns "
                      f"({row['error_ps']:+.2f} ps, bound {row['bound_ps']:.2f} ps)")
            top = playback.worst(rows)
            print(f"futlib: playback of {len(rows)} values: worst {top['ratio']:.3f} of the bound, {top['cell']} {top['arc']} "
                  f"{top['table']} at {top['slew_ns']:.4g} ns, {top['load_pf']:.4g} pF ({top['error_pct']:+.2f}%)")
            if missed:
                print(f"futlib: playback failed with {len(missed)} values outside 5% or 2 ps", file=sys.stderr)
                return 1
    except (flow.FlowError, ValueError, RuntimeError, LookupError) as error:
        print(f"futlib: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as error:
        # Only a pool's Interrupted says what finished, so a bare Ctrl-C gets the general line
        detail = str(error) or f"interrupted: the runs that finished are stored in {arguments.build}; a rerun resumes from them"
        print(f"futlib: {detail}", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
