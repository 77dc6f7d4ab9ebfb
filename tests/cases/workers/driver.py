"""Pool test driver"""

import pickle
import signal
import sys
from pathlib import Path

from futlib import cli, flow, montecarlo, spice

CELL = "sky130_fd_sc_hd__stub_1"


def stub_sample(cell_record, fresh_netlist, run_dir, points, limits, plans, shifts, label):
    # Name the deck after its kind, which the stub ngspice acts on
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{shifts}.sp"
    deck.write_text(f"* {label}\n.end\n")
    spice.run(deck)
    return {"deck": str(deck)}


def main(mode, build, *arguments):
    """Run futlib's command line with its fresh stage replaced by one run_samples call."""
    if mode == "stub":
        montecarlo.aged_run = stub_sample
        settings = {"cell_record": {"name": CELL}, "fresh_netlist": "none.sp", "run_dir": Path(build) / "runs" / CELL,
                    "points": [], "limits": {}, "plans": None, "sample_shifts": list(arguments)}
    elif mode == "samples":
        settings = pickle.loads(Path(arguments[0]).read_bytes())
    else:
        raise SystemExit(f"driver: unknown mode {mode!r}")
    jobs = str(settings.pop("jobs", 2))

    def stage(run_build, cells, command):
        montecarlo.run_samples(**settings, jobs=run_build.jobs)

    flow.build_fresh = stage
    print(f"driver: {mode} run of {len(settings['sample_shifts'])} samples with {jobs} workers", flush=True)
    return cli.main(["fresh", "--build", str(build), "--jobs", jobs])


if __name__ == "__main__":
    # Take Ctrl-C as in a terminal, also when the test itself runs with SIGINT ignored (as a background job does)
    signal.signal(signal.SIGINT, signal.default_int_handler)
    sys.exit(main(*sys.argv[1:]))
