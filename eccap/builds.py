"""The two builds of the plan: CI's fixed sample and the full library.

Both run the same code and gates. What each makes is named here once, and the
Makefile passes the build's name (VARIANT) to every command. 'eccap devices'
records it in build/build.json as it starts, and every later command checks that
it runs on the build it was asked for.
"""
import json
from dataclasses import dataclass

from . import ngspice
from .devices.sweep import FLAVOURS
from .kit import CORNERS

CELLS = ("clkinv_4", "nand2_1", "nand3_1", "a21oi_2", "nor4_1", "mux2i_1")


@dataclass(frozen=True)
class Build:
    name: str
    command: str
    flavours: tuple
    cells: tuple       # pin charge
    csm_cells: tuple   # CSMs and their playback
    corners: tuple

    def makes(self, family, part):
        """Whether this build makes a part of a pending family: a flavour, or a cell with CSMs and NLDM tables."""
        if family == "devices":
            return part in self.flavours
        if family in ("csm", "nldm"):
            return part in self.csm_cells
        raise BuildError(f"no family {family!r} of pending rows")


class BuildError(RuntimeError):
    pass


# The sample holds the two flavours that the cells use, pin charge of the six cells,
# and one CSM cell of each network form (two-port, one and two series nodes), an
# inverter and a two-input gate for mapping, and the cells that the faults rebuild.
SAMPLE = Build("sample", "make", ("nfet_01v8", "pfet_01v8_hvt"), CELLS, ("clkinv_4", "nand2_1", "nand3_1"),
               tuple(CORNERS))
FULL = Build("full", "make library", tuple(FLAVOURS), CELLS, ("clkinv_4", "nand2_1", "nand3_1"), tuple(CORNERS))
BUILDS = {build.name: build for build in (SAMPLE, FULL)}
RECORD = "build.json"


def named(name):
    try:
        return BUILDS[name]
    except KeyError:
        raise BuildError(f"no build {name!r}; builds: {', '.join(BUILDS)}") from None


def record(build, folder=None):
    folder = folder or ngspice.BUILD
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / RECORD
    path.write_text(json.dumps({"build": build.name}) + "\n")
    return path


def current(folder=None):
    """The build that made the folder's results, as 'eccap devices' recorded it."""
    path = (folder or ngspice.BUILD) / RECORD
    if not path.is_file():
        raise BuildError(f"{path} is missing; run 'eccap devices --build NAME' first")
    try:
        return named(json.loads(path.read_text())["build"])
    except (ValueError, KeyError, TypeError) as error:
        raise BuildError(f"{path} cannot be read: {error!r}") from None


def check(asked, folder=None):
    """The build asked for, which must be the one that made the folder's results."""
    build = named(asked)
    found = current(folder)
    if found != build:
        raise BuildError(f"{(folder or ngspice.BUILD)} holds the {found.name} build, not the {build.name} build; "
                         f"run '{build.command}' afresh")
    return build
