"""Shared test fixtures"""

import json
import shutil
from pathlib import Path

import pytest

from futlib import flow

CLKINV = "sky130_fd_sc_hd__clkinv_8"
BUILD = Path(__file__).resolve().parents[1] / "build"


@pytest.fixture(scope="session")
def fresh_clkinv():
    """The build's fresh run of clkinv_8 with its kit facts, devices and Vtp_nom, made as `make fresh` makes them
    when the build lacks them or holds older ones.

    A stored probe or fresh block is reused only when its deck hash matches
    the deck of this code, so a build from a clean clone costs about 55
    core-seconds here and a build after `make fresh` costs nothing.
    """
    print(f"fresh run of {CLKINV} in {BUILD}, made where missing or out of date")
    build = flow.Build(BUILD, jobs=2)
    build.prepare([CLKINV])
    arc_list = build.arcs(CLKINV)
    plans, result = build.fresh(CLKINV, arc_list)
    probe = json.loads((build.root / "runs" / CLKINV / "probe" / "result.json").read_text())
    return {"build": build, "arcs": arc_list, "plans": plans, "probe": probe, "result": result}


@pytest.fixture
def seed_build(fresh_clkinv):
    """A function that makes a build folder holding copies of the repository build's records of clkinv_8."""
    def seed(folder, names=("kit", "tt", "c", "devices", "vtp", "reports")):
        target = Path(folder) / flow.KIT
        target.mkdir(parents=True)
        for name in names:
            shutil.copytree(fresh_clkinv["build"].root / name, target / name)
        return flow.Build(folder, jobs=2)
    return seed
