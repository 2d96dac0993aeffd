# ------------------------------------------------------------------------------
#  test_corners.py    corner table and the order of the corners
# ------------------------------------------------------------------------------

import pytest

from iffy import cells, characterise, flow, kit, measure, netlist

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
PS = 1e-12


@pytest.fixture(scope="module")
def delays(clkinv_rows):
    """Both delays of clkinvkapwr_1 at 0.1 ns and 10 fF, at every corner (tests/conftest.py)."""
    return clkinv_rows


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("slower, faster", [("ss", "tt"), ("tt", "ff")])
def test_corners_order_by_speed(delays, edge, slower, faster):
    # The gap must exceed what the time step alone can move both figures by.
    slow, fast = delays[slower][edge], delays[faster][edge]
    margin = measure.convergence_limit(slow) + measure.convergence_limit(fast)
    assert slow - fast > margin, (slower, faster, slow, fast)


def test_corners_differ_by_more_than_the_arc_limit(delays):
    # ss at 1.60 V and 100 C is well over 5 % slower than tt, and tt than ff
    for slower, faster in (("ss", "tt"), ("tt", "ff")):
        for edge in ("cell_rise", "cell_fall"):
            assert delays[slower][edge] > 1.05 * delays[faster][edge]


def test_every_corner_takes_its_own_supply(delays):
    for name, row in delays.items():
        assert row["vdd"] == kit.corner(name).vdd


def test_corner_decks_name_their_process_and_temperature(tmp_path):
    spec = cells.spec(CELL)
    path = netlist.write([CELL], tmp_path / "netlists")[CELL]
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    for name, process, vdd, temp in (("ss", "ss", "1.6", "100"), ("ff", "ff", "1.95", "-40")):
        setup = characterise.Setup(spec, spec.arcs[0], kit.corner(name), netlist.extract(CELL), path, threshold,
                                   tmp_path / "runs", state=())
        text = characterise.load_deck(setup)
        assert f"* section {process} of {kit.model_library()}\n" in text
        assert f'continuous/parameters_fet_{process}.spice"\n' in text
        assert ".lib " not in text
        assert f".temp {temp}\n" in text
        assert f".param vdd={vdd} " in text


def test_unknown_corner_name_stops_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'; the corner table holds tt, ss, ff"):
        flow.build_corners(["tt", "nokit"], [CELL])
    assert not (tmp_path / "build" / "runs").exists()


# ------------------------------------------------------------------------------
#  Negative delays at ff
# ------------------------------------------------------------------------------

def committed_table(corner, cell, pin, related, quantity):
    from pathlib import Path

    from liberty.parser import parse_liberty

    path = Path(__file__).parent.parent / "lib" / corner / f"iffy_lpflow_{corner}.lib"
    library = parse_liberty(path.read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    pin_group = next(group for group in group.get_groups("pin") if group.args[0] == pin)
    timing = next(group for group in pin_group.get_groups("timing") if group["related_pin"] == related)
    return timing.get_groups(quantity)[0].get_array("values")


@pytest.mark.parametrize("cell, pin, related", [
    ("sky130_fd_sc_hd__lpflow_isobufsrc_4", "X", "SLEEP"),
    ("sky130_fd_sc_hd__inv_1", "Y", "A"),
])
def test_ff_library_keeps_its_negative_delays(cell, pin, related):
    # at the slow end of the slew axis and the least load the output falls ahead
    # of its input's 50 % point
    values = committed_table("ff", cell, pin, related, "cell_fall")
    assert values[-1][0] < 0.0
    assert values[0][-1] > 0.0
