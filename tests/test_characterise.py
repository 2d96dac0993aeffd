# ------------------------------------------------------------------------------
#  test_characterise.py    sweep points, reduction, refinement and a .meas check
# ------------------------------------------------------------------------------

import re
import subprocess

import numpy as np
import pytest

from iffy import cells, characterise, kit, measure, netlist, ngspice
from iffy.characterise import QUANTITIES, START_TIME

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
VDD = 1.8
PS = 1e-12


def make_setup(folder):
    spec = cells.spec(CELL)
    path = netlist.write([CELL], folder / "netlists")[CELL]
    return characterise.Setup(spec, spec.arcs[0], kit.corner("tt"), netlist.extract(CELL), path,
                              kit.thresholds(kit.shipped_liberty("tt")), folder / "runs")


@pytest.fixture
def setup(tmp_path):
    return make_setup(tmp_path)


# ------------------------------------------------------------------------------
#  Refinement limit
# ------------------------------------------------------------------------------

def square(centres):
    """A 2 by 2 table whose corners differ and average to centres, plus its one cell."""
    slews, loads = [1e-10, 3e-10], [1e-15, 3e-15]
    spread = [[-3 * PS, -1 * PS], [1 * PS, 3 * PS]]
    rows = {(s, l): {quantity: centres[quantity] + spread[i][j] for quantity in QUANTITIES}
            for i, s in enumerate(slews) for j, l in enumerate(loads)}
    result = characterise.ArcResult(cells.spec(CELL).arcs[0], slews, loads, rows)
    return result, (slews[0], slews[1], loads[0], loads[1])


def midpoint_ratio(guess, simulated):
    """Ratio for one cell whose bilinear centre is guess and whose simulated centre differs."""
    result, cell = square({quantity: guess[quantity] for quantity in QUANTITIES})
    row = {"slew": 2e-10, "load": 2e-15, **simulated}
    return characterise.midpoint_errors(result, {cell: row})[cell]


@pytest.mark.parametrize("centre, gap, past", [
    (100 * PS, 2.49 * PS, False),    # 2.5 % of 100 ps is 2.5 ps
    (100 * PS, 2.51 * PS, True),
    (20 * PS,  0.99 * PS, False),    # 2.5 % of 20 ps is 0.5 ps, so 1 ps holds
    (20 * PS,  1.01 * PS, True),
])
def test_midpoint_limit_in_both_regimes(centre, gap, past):
    assert characterise.limit(centre) == pytest.approx(max(0.025 * centre, 1 * PS))
    guess = dict.fromkeys(QUANTITIES, centre - gap)
    ratio = midpoint_ratio(guess, dict.fromkeys(QUANTITIES, centre))
    assert (ratio > 1.0) is past


@pytest.mark.parametrize("first, second", [("cell_rise", "fall_transition"), ("fall_transition", "cell_rise")])
def test_midpoint_error_takes_the_worst_quantity(first, second):
    simulated = dict.fromkeys(QUANTITIES, 200 * PS)
    guess = dict(simulated)
    guess[first] = 200 * PS - 0.9 * 5 * PS
    guess[second] = 200 * PS + 0.4 * 5 * PS
    assert midpoint_ratio(guess, simulated) == pytest.approx(0.9)


def test_midpoint_errors_are_kept_per_cell():
    result, cell = square(dict.fromkeys(QUANTITIES, 100 * PS))
    other = (cell[0], cell[1], cell[2], cell[3] * 2)
    near = {"slew": 2e-10, "load": 2e-15, **dict.fromkeys(QUANTITIES, 101 * PS)}
    far = {"slew": 2e-10, "load": 2e-15, **dict.fromkeys(QUANTITIES, 102 * PS)}
    errors = characterise.midpoint_errors(result, {cell: near, other: far})
    assert errors[cell] == pytest.approx(1 * PS / (0.025 * 101 * PS))
    assert errors[other] == pytest.approx(2 * PS / (0.025 * 102 * PS))


# ------------------------------------------------------------------------------
#  Refinement loop with a synthetic simulator
# ------------------------------------------------------------------------------

def base(slew, load):
    """Exactly bilinear in slew and load, so only planted bumps show."""
    return 20 * PS + 0.5 * slew + 2e3 * load + 1e11 * slew * load


def bump(value, share):
    """Rise that puts value at share of the limit taken from the raised value."""
    rise = share * characterise.REFINE_PS * PS
    if characterise.limit(value + rise) == characterise.REFINE_PS * PS:
        return rise
    fraction = share * characterise.REFINE_PCT / 100.0
    return fraction * value / (1.0 - fraction)


def run_arc(setup, monkeypatch, bumps):
    """characterise_arc with each cell centre in bumps raised to that share of its limit."""
    slews = list(np.geomspace(1e-11, 1.5e-9, characterise.GRID_POINTS))
    loads = list(np.geomspace(5e-16, 1.9e-13, characterise.GRID_POINTS))
    grid = characterise.grid_cells(slews, loads)
    raised = {characterise.centre(grid[index]): share for index, share in bumps.items()}

    def simulate(setup, specs, estimate, tag):
        rows = {}
        for s, l, divisor in specs:
            value = base(s, l)
            value += bump(value, raised.get((s, l), 0.0))
            rows[(s, l, divisor)] = {"slew": s, "load": l, **dict.fromkeys(QUANTITIES, value)}
        return rows

    monkeypatch.setattr(characterise.kit, "index_range",
                        lambda *args: ((slews[0], slews[-1]), (loads[0], loads[-1])))
    monkeypatch.setattr(characterise, "calibrate", lambda *args: (lambda load: 1e-10))
    monkeypatch.setattr(characterise, "simulate", simulate)
    return characterise.characterise_arc(setup), grid


@pytest.mark.parametrize("worst, other", [(0, 48), (48, 0)])
def test_arc_reports_its_worst_midpoint(setup, monkeypatch, worst, other):
    result, grid = run_arc(setup, monkeypatch, {worst: 0.9, other: 0.3})
    assert len(result.slews) == len(result.loads) == characterise.GRID_POINTS
    assert result.midpoint_where == grid[worst]
    assert result.midpoint_error == pytest.approx(0.9)
    assert result.midpoint_checked == len(grid)


@pytest.mark.parametrize("cell, share, points", [
    (0,  0.99, 8),    # centre near 29 ps, limit 1 ps
    (0,  1.01, 9),
    (20, 0.99, 8),    # centre near 324 ps, limit 2.5 %
    (20, 1.01, 9),
])
def test_arc_refines_just_past_its_limit(setup, monkeypatch, cell, share, points):
    result, grid = run_arc(setup, monkeypatch, {cell: share})
    assert len(result.slews) == len(result.loads) == points


def test_convergence_report_ratios(setup, monkeypatch):
    result, _ = run_arc(setup, monkeypatch, {})
    assert len(result.convergence) == 5 * len(QUANTITIES)
    assert max(item[-1] for item in result.convergence) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
#  Points and deck text
# ------------------------------------------------------------------------------

STEPS = characterise.STEPS_PER_EDGE


@pytest.mark.parametrize("transition, divisor, tmax", [
    (50 * PS,  1.0, 50 * PS / STEPS),
    (50 * PS,  4.0, 50 * PS / (4 * STEPS)),
    (300 * PS, 1.0, (0.1e-9 / 0.6) / STEPS),
])
def test_make_point(setup, transition, divisor, tmax):
    point = characterise.make_point(setup, "p000", 0.1e-9, 10e-15, transition, divisor)
    ramp = 0.1e-9 / 0.6
    width = ramp + 8 * transition + 20 * PS
    p = point.params
    assert p["ramp"] == pytest.approx(ramp)
    assert p["width"] == pytest.approx(width)
    assert p["tmax"] == pytest.approx(tmax)
    assert point.stop == pytest.approx(20 * PS + 2 * (ramp + width))
    assert p["first_rising"] is False
    assert p["supplies"] == ("KAPWR", "VGND", "VNB", "VPB", "VPWR")


def test_control_block_text():
    points = [ngspice.Point("p000", 2.42e-9, {"ramp": 2e-10, "width": 1e-9, "load": 1e-14, "tmax": 5e-12}),
              ngspice.Point("p001", 4.5e-9, {"ramp": 5e-10, "width": 1.5e-9, "load": 2.5e-15, "tmax": 1.25e-12})]
    assert characterise.control_block(points).splitlines() == [
        "alterparam ramp=2e-10", "alterparam width=1e-09", "alterparam load=1e-14", "reset",
        "tran 5e-12 2.42e-09 0 5e-12", "write p000.raw", "destroy all",
        "alterparam ramp=5e-10", "alterparam width=1.5e-09", "alterparam load=2.5e-15", "reset",
        "tran 1.25e-12 4.5e-09 0 1.25e-12", "write p001.raw", "destroy all",
    ]


def test_load_deck_ties_every_supply(setup):
    text = characterise.load_deck(setup, [characterise.make_point(setup, "p000", 0.1e-9, 10e-15, 50 * PS)])
    assert "xdut in kapwr vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_clkinvkapwr_1" in text
    for line in ("vkapwr kapwr 0 'vdd'", "vvpwr vpwr 0 'vdd'", "vvpb vpb 0 'vdd'", "vvgnd vgnd 0 0", "vvnb vnb 0 0"):
        assert line in text
    assert ".param vdd=1.8 " in text


# ------------------------------------------------------------------------------
#  Reduction of one synthetic pulse
# ------------------------------------------------------------------------------

# input 0 to 1.8 V over 20..120 ps, back to 0 over 1120..1220 ps; stop at 2220 ps
RAMP, WIDTH, STOP = 100 * PS, 1000 * PS, 2220 * PS
LOAD = 10e-15


def waveform(corners, time):
    times, values = zip(*corners)
    return np.interp(time, np.array(times) * PS, values)


def pulse(settle=0.0, glitch=False):
    time = np.arange(0.0, 2220.5, 1.0) * PS
    low, high = settle * VDD, VDD - settle * VDD
    output = [(0, VDD), (50, VDD), (250, low), (1180, low), (1300, high), (2220, high)]
    if glitch:
        output[3:3] = [(400, low), (410, 1.2), (420, low)]
    return {
        "time":     time,
        "v(in)":    waveform([(0, 0), (20, 0), (120, VDD), (1120, VDD), (1220, 0), (2220, 0)], time),
        "v(out)":   waveform(output, time),
        "i(vin)":   waveform([(20, 0), (70, -0.1e-3), (120, 0), (1120, 0), (1170, 0.06e-3), (1220, 0)], time),
        "i(vkapwr)": waveform([(0, 0), (50, 0), (150, -0.05e-3), (250, 0), (1180, 0), (1240, -0.4e-3),
                               (1300, 0), (2220, 0)], time),
        "i(vvpwr)": np.full(time.size, -1e-6),
        "i(vvpb)":  np.zeros(time.size),
        "i(vvgnd)": np.full(time.size, 5e-4),
        "i(vvnb)":  np.zeros(time.size),
    }


def pulse_point():
    params = dict(slew=0.6 * RAMP, load=LOAD, ramp=RAMP, width=WIDTH, tmax=1 * PS, vdd=VDD, first_rising=False,
                  threshold=kit.thresholds(kit.shipped_liberty("tt")),
                  supplies=("KAPWR", "VGND", "VNB", "VPB", "VPWR"))
    assert START_TIME + 2 * (RAMP + WIDTH) == pytest.approx(STOP)
    return ngspice.Point("p000", STOP, params)


def test_reduce_point_delays_and_slews():
    row = characterise.reduce_point(pulse_point(), pulse())

    # output falls over 50..250 ps and rises over 1180..1300 ps
    assert row["cell_fall"] == pytest.approx((50 + 0.5 * 200) * PS - 70 * PS)
    assert row["fall_transition"] == pytest.approx((0.8 - 0.2) * 200 * PS)
    assert row["cell_rise"] == pytest.approx((1180 + 0.5 * 120) * PS - 1170 * PS)
    assert row["rise_transition"] == pytest.approx((0.8 - 0.2) * 120 * PS)


def test_reduce_point_energy_and_charge():
    row = characterise.reduce_point(pulse_point(), pulse())

    # triangles of base times height over two, plus 1 uA from VPWR over each 1100 ps half
    leak = 1e-6 * 1100 * PS
    fall_supply = 0.5 * 200 * PS * 0.05e-3 + leak
    rise_supply = 0.5 * 120 * PS * 0.4e-3 + leak
    assert row["fall_energy"] == pytest.approx(fall_supply * VDD)
    assert row["rise_energy"] == pytest.approx(rise_supply * VDD - LOAD * VDD ** 2)
    assert row["input_rise_charge"] == pytest.approx(0.5 * 100 * PS * 0.1e-3)
    assert row["input_fall_charge"] == pytest.approx(-0.5 * 100 * PS * 0.06e-3)


@pytest.mark.parametrize("settle, ok", [(0.0099, True), (0.0101, False)])
def test_reduce_point_settle_limit(settle, ok):
    if ok:
        assert characterise.reduce_point(pulse_point(), pulse(settle))["cell_fall"] > 0
    else:
        with pytest.raises(measure.MeasureError, match="not within 1 %"):
            characterise.reduce_point(pulse_point(), pulse(settle))


def test_reduce_point_rejects_a_glitch():
    with pytest.raises(measure.MeasureError, match="3 crossings"):
        characterise.reduce_point(pulse_point(), pulse(glitch=True))


def test_reduce_point_needs_every_supply_trace():
    traces = pulse()
    del traces["i(vvpb)"]
    with pytest.raises(KeyError):
        characterise.reduce_point(pulse_point(), traces)


# ------------------------------------------------------------------------------
#  Flow delay against an ngspice .meas
# ------------------------------------------------------------------------------

MEAS_DECK = """\
* clkinvkapwr_1 A to Y, 50 % delays by .meas
.lib "{models}" tt
.include "{netlist}"
.temp 25

vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vin in 0 pwl(0 0 20p 0 {rise_end} 1.8 {fall_start} 1.8 {fall_end} 0)
xdut in kapwr vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_clkinvkapwr_1
cload out 0 10f

.tran 0.5p {stop} 0 0.5p
.meas tran fall_delay TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
.meas tran rise_delay TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
.end
"""


def test_flow_delay_matches_ngspice_meas(setup, tmp_path):
    slew, load = 0.1e-9, 10e-15
    flow = characterise.simulate(setup, [(slew, load, 1.0)], lambda load: 0.1e-9, "cross")[(slew, load, 1.0)]

    # own deck: rail-to-rail ramp of slew / 0.6, 1 ns high, same models and netlist
    assert setup.netlist.ports == ("A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y")
    ramp = slew / 0.6
    folder = tmp_path / "meas"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "deck.sp").write_text(MEAS_DECK.format(
        models=kit.model_library(), netlist=setup.path.resolve(), rise_end=f"{20e-12 + ramp:.6e}",
        fall_start=f"{20e-12 + ramp + 1e-9:.6e}", fall_end=f"{20e-12 + 2 * ramp + 1e-9:.6e}", stop="2.5n"))
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL).stdout
    meas = {name: float(value) for name, value in re.findall(r"^(rise_delay|fall_delay)\s*=\s*(\S+)", log, re.M)}
    assert set(meas) == {"rise_delay", "fall_delay"}, log[-2000:]

    # Rise and fall lie about 1.5 % apart at this point, so 1 % alone cannot tell
    # a swapped edge; the tmax allowance of 0.25 % or 0.25 ps can.
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        value, reference, swapped = flow[f"cell_{edge}"], meas[f"{edge}_delay"], meas[f"{other}_delay"]
        assert value == pytest.approx(reference, rel=0.01), meas
        assert abs(value - reference) <= measure.convergence_limit(reference), meas
        if abs(reference - swapped) > 2 * measure.convergence_limit(reference):
            assert abs(value - reference) < abs(value - swapped), meas
