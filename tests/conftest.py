import dataclasses

import pytest

from eccap import ngspice
from eccap.devices import grid, sweep
from eccap.kit import CORNERS


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path / "build")
    return tmp_path / "build"


@pytest.fixture(scope="session")
def small_tables(tmp_path_factory):
    """Tables of the two cell flavours at tt, on the widths around the cells' own."""
    folder = tmp_path_factory.mktemp("tables")
    saved_build, saved_flavours = ngspice.BUILD, dict(sweep.FLAVOURS)
    ngspice.BUILD = folder / "build"
    try:
        for name in ("nfet_01v8", "pfet_01v8_hvt"):
            sweep.FLAVOURS[name] = dataclasses.replace(
                saved_flavours[name], widths=(0.45, 0.52, 0.8, 1.5), lengths=(0.15,))
            grid.build(name, CORNERS["tt"], folder=folder / "devices")
    finally:
        ngspice.BUILD = saved_build
        sweep.FLAVOURS.clear()
        sweep.FLAVOURS.update(saved_flavours)
    return folder / "devices"


def extracted(tmp_path_factory, cell, arc, ac=False):
    from eccap.cells import csm
    folder = tmp_path_factory.mktemp(cell)
    saved = ngspice.BUILD
    ngspice.BUILD = folder / "build"
    try:
        model = csm.extract(cell, arc, CORNERS["tt"])
        if ac:
            model.meta["ac"] = csm.ac_point(model)
            model.meta["ac_off"] = csm.ac_point(model, where="off")
        return model
    finally:
        ngspice.BUILD = saved


@pytest.fixture(scope="session")
def inverter_model(tmp_path_factory):
    """clkinv_4 A->Y at tt, extracted once for the tests that read it."""
    from types import SimpleNamespace
    arc = SimpleNamespace(pin="A", output="Y", state=(), sense="negative_unate", state_text="none")
    return extracted(tmp_path_factory, "clkinv_4", arc)


@pytest.fixture(scope="session")
def stacked(tmp_path_factory):
    """nand2_1 B->Y at tt, with A=1: one series node between two segments."""
    from types import SimpleNamespace
    arc = SimpleNamespace(pin="B", output="Y", state=(("A", 1),), sense="negative_unate", state_text="A=1")
    return extracted(tmp_path_factory, "nand2_1", arc, ac=True)
