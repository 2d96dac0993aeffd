# ------------------------------------------------------------------------------
#  conftest.py    ngspice runs that more than one test reads
# ------------------------------------------------------------------------------

import pytest

from iffy import cells, characterise, kit, netlist

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
CLKINV_POINT = (0.1e-9, 10e-15, 1.0)


@pytest.fixture(scope="session")
def clkinv_rows(tmp_path_factory):
    """clkinvkapwr_1 A to Y at 0.1 ns and 10 fF at every corner, one point each, with the
    estimate (0.1 ns, 0.55 ns); test_corners reads all three, and test_characterise and test_driver
    the tt row."""
    folder = tmp_path_factory.mktemp("clkinv_rows")
    spec = cells.spec(CLKINV)
    path = netlist.write([CLKINV], folder / "netlists")[CLKINV]
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    found = {}
    for name in ("ss", "tt", "ff"):
        setup = characterise.Setup(spec, spec.arcs[0], kit.corner(name), netlist.extract(CLKINV), path, threshold,
                                   folder / "runs" / name, state=())
        found[name] = characterise.simulate(setup, [CLKINV_POINT], lambda slew, load: (0.1e-9, 0.55e-9),
                                            "order")[CLKINV_POINT]
    return found
