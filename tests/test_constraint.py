# ------------------------------------------------------------------------------
#  test_constraint.py    latch constraint search, pass rule and verification
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from iffy import constraint, kit, measure, netlist, ngspice
from iffy.constraint import ConstraintError, Outcome, Trial

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
VDD = 1.8
PS = 1e-12


def exactly(value, rel=1e-9):
    # pytest.approx alone takes any two values within 1e-12 as equal, which is
    # every time in seconds under a picosecond
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture
def bench(tmp_path):
    path = netlist.write([CELL], tmp_path / "netlists")[CELL]
    return constraint.make_bench(netlist.extract(CELL), path, kit.corner("tt"),
                                 kit.thresholds(kit.shipped_liberty("tt")), tmp_path / "runs")


# ------------------------------------------------------------------------------
#  Synthetic step simulator
# ------------------------------------------------------------------------------

REFERENCE = Outcome(True, delay=100 * PS, settle=200 * PS, transition=30 * PS)


def synthetic(boundaries, offsets=None):
    """A chunk runner that passes a trial at or above its search's boundary."""
    def run_chunk(bench, k, tag, points):
        assert constraint.trial_deck(bench, points).startswith(f"* constraint {CELL}")
        folder = f"{CELL}.constraint.tt.{tag}.{k:02d}"
        rows = []
        for point in points:
            p = point.params
            search = p["search"]
            if offsets is not None:
                offsets.append((folder, p["role"], search, p["offset"]))
            if p["role"] == "reference":
                rows.append(replace(REFERENCE))
            else:
                boundary = boundaries[(search.kind, search.edge, search.level)]
                rows.append(Outcome(p["offset"] >= boundary, "synthetic"))
        return rows
    return run_chunk


@pytest.fixture
def simulator(monkeypatch):
    monkeypatch.setenv("IFFY_WORKERS", "1")

    def install(boundaries, offsets=None):
        monkeypatch.setattr(constraint, "run_chunk", synthetic(boundaries, offsets))
    return install


def one(bench, kind, edge, level, i=0, j=0):
    index = (i,) if kind == "pulse" else (i, j)
    return next(s for s in constraint.plan(bench)
                if (s.kind, s.edge, s.level, s.index) == (kind, edge, level, index))


# ------------------------------------------------------------------------------
#  Search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, edge, level, boundary", [
    ("setup", "rise", 1, 37.3 * PS),
    ("setup", "fall", 0, 251.0 * PS),     # past the first window of 66.7 ps
    ("hold",  "rise", 0, 12.1 * PS),
    ("hold",  "fall", 1, -163.0 * PS),    # negative, past the first window
    ("pulse", "rise", 0, 48.9 * PS),
    ("pulse", "rise", 1, 171.0 * PS),
])
def test_search_converges_on_a_synthetic_boundary(bench, simulator, kind, edge, level, boundary):
    simulator({(kind, edge, level): boundary})
    search = one(bench, kind, edge, level)
    states, found, report = constraint.search(bench, [search])
    state = states[search]
    tolerance = constraint.tolerance(bench, search)
    assert tolerance == exactly(1 * PS)
    assert boundary <= state.value <= boundary + tolerance
    assert (state.value, True, "synthetic") in state.history
    assert report["trials"] == state.trials + 1


def test_search_window_and_tolerance_at_the_greatest_slews(bench):
    search = one(bench, "setup", "rise", 1, 2, 2)
    assert constraint.window(bench, search) == exactly(2 * 2 * 1.5e-9 / 0.6)
    assert constraint.tolerance(bench, search) == exactly(0.005 * 2 * 1.5e-9 / 0.6)
    pulse = one(bench, "pulse", "rise", 0, 2)
    assert constraint.window(bench, pulse) == exactly(2 * 2 * 1.5e-9 / 0.6)


def test_search_doubles_its_window_and_counts_it(bench, simulator):
    simulator({("setup", "fall", 0): 251.0 * PS})
    search = one(bench, "setup", "fall", 0)
    states, _, report = constraint.search(bench, [search])
    # 66.7 ps, 133 ps and 267 ps windows
    assert states[search].doublings == 2
    assert report["doublings"] == 2


def test_search_that_never_brackets_names_its_deck(bench, simulator):
    search = one(bench, "setup", "rise", 1)
    simulator({("setup", "rise", 1): 65 * constraint.window(bench, search)})
    with pytest.raises(ConstraintError, match=r"constraint\.tt\.00/deck\.sp: setup rise \(Q to 1\) at related slew "
                                              r"0\.01 ns, constrained slew 0\.01 ns: no boundary .* after 6 doublings"):
        constraint.search(bench, [search])


def test_search_that_never_brackets_below(bench, simulator):
    search = one(bench, "hold", "fall", 1, 1, 2)
    simulator({("hold", "fall", 1): -65 * constraint.window(bench, search)})
    with pytest.raises(ConstraintError, match=r"deck\.sp: hold fall .* no boundary .* after 6 doublings"):
        constraint.search(bench, [search])


def test_searches_step_in_lockstep_after_one_reference_step(bench, simulator):
    offsets = []
    simulator({("setup", "rise", 1): 20 * PS, ("hold", "rise", 0): -30 * PS, ("pulse", "rise", 0): 90 * PS,
               ("pulse", "rise", 1): 40 * PS}, offsets)
    searches = [one(bench, "setup", "rise", 1), one(bench, "hold", "rise", 0), one(bench, "pulse", "rise", 0),
                one(bench, "pulse", "rise", 1)]
    states, _, report = constraint.search(bench, searches)

    steps = sorted({folder.split(".")[-2] for folder, _, _, _ in offsets})
    assert len(steps) == report["steps"]
    assert {role for folder, role, _, _ in offsets if ".step01." in folder} == {"reference"}
    assert {role for folder, role, _, _ in offsets if ".step01." not in folder} == {"search"}
    # hold trials take the setup reference, so three references serve four searches
    assert sum(1 for _, role, _, _ in offsets if role == "reference") == 3
    for search in searches:
        folders = [folder for folder, role, s, _ in offsets if s == search and role == "search"]
        assert len(folders) == states[search].trials
        # every search steps until it has converged
        assert sorted(set(folder.split(".")[-2] for folder in folders)) == steps[1:len(set(folders)) + 1]
    # the pulse's zero width fails unsimulated
    assert all(offset > 0 for _, _, s, offset in offsets if s.kind == "pulse")


def test_reference_that_fails_stops_the_search(bench, monkeypatch):
    monkeypatch.setenv("IFFY_WORKERS", "1")
    monkeypatch.setattr(constraint, "run_chunk",
                        lambda bench, k, tag, points: [Outcome(False, "Q never crosses 0.9 V") for _ in points])
    with pytest.raises(ConstraintError, match=r"unconstrained setup rise .* fails: Q never crosses 0\.9 V"):
        constraint.search(bench, [one(bench, "setup", "rise", 1)])


def test_reference_transition_below_its_time_step_stops_the_search(bench, monkeypatch):
    monkeypatch.setenv("IFFY_WORKERS", "1")
    fast = Outcome(True, delay=100 * PS, settle=200 * PS, transition=9 * PS)
    monkeypatch.setattr(constraint, "run_chunk", lambda bench, k, tag, points: [fast for _ in points])
    with pytest.raises(ConstraintError, match="shorter than the 1e-11 s that set its time step"):
        constraint.search(bench, [one(bench, "setup", "rise", 1)])


def test_non_monotone_pass_rule_stops_the_search(bench, monkeypatch):
    monkeypatch.setenv("IFFY_WORKERS", "1")

    def run_chunk(bench, k, tag, points):
        return [REFERENCE if p.params["role"] == "reference" else Outcome(p.params["offset"] < 0, "synthetic")
                for p in points]
    monkeypatch.setattr(constraint, "run_chunk", run_chunk)
    with pytest.raises(ConstraintError, match="not monotone"):
        constraint.search(bench, [one(bench, "setup", "rise", 1)])


# ------------------------------------------------------------------------------
#  Interpolated steps
# ------------------------------------------------------------------------------

def bracket(low, high, low_margin=None, high_margin=None):
    found = constraint.State(constraint.Search("setup", "rise", 1, 1e-11, 1e-11), 66 * PS, 1 * PS)
    found.low, found.high, found.low_margin, found.high_margin = low, high, low_margin, high_margin
    return found


def step(found, boundary, slope=None, horizon=None):
    """One step of a lone search on a pass rule with its boundary; margins fall by slope a second."""
    offsets = found.offsets(horizon)
    for offset in offsets:
        margin = None if slope is None else (boundary - offset) * slope
        found.record(offset, Outcome(offset >= boundary, "synthetic", margin=margin))
    found.advance()
    return offsets


@pytest.mark.parametrize("order", [1, -1])
def test_ends_and_their_next_points_in_either_order(order):
    found = bracket(None, None)
    trials = [(-30 * PS, False, 3.0), (-10 * PS, False, 1.0), (20 * PS, True, -1.0), (50 * PS, True, -2.0)]
    for offset, passed, margin in trials[::order]:
        found.record(offset, Outcome(passed, "synthetic", margin=margin))
    assert (found.low, found.low_margin, found.low_before) == (-10 * PS, 1.0, (-30 * PS, 3.0))
    assert (found.high, found.high_margin, found.high_before) == (20 * PS, -1.0, (50 * PS, -2.0))


@pytest.mark.parametrize("margin", [math.nan, math.inf, -math.inf])
def test_margin_that_is_not_finite_is_refused(margin):
    found = bracket(-10 * PS, 30 * PS, 1.0, -1.0)
    with pytest.raises(ConstraintError, match=r"setup rise .* trial at 1e-11 s has margin"):
        found.record(10 * PS, Outcome(True, "synthetic", margin=margin))


@pytest.mark.parametrize("low_margin, high_margin", [(1.0, -3.0), (3.0, -1.0)])
def test_interpolated_step_with_both_margins(low_margin, high_margin):
    found = bracket(-10 * PS, 30 * PS, low_margin, high_margin)
    assert found.offsets() == [exactly(-10 * PS + 40 * PS * low_margin / (low_margin - high_margin))]
    assert found.step == "interpolate"


@pytest.mark.parametrize("low_margin, high_margin", [(None, -3.0), (1.0, None), (None, None),
                                                     (-0.5, -3.0), (1.0, 0.5)])
def test_midpoint_where_an_end_has_no_usable_margin(low_margin, high_margin):
    found = bracket(-10 * PS, 30 * PS, low_margin, high_margin)
    assert found.offsets() == [exactly(10 * PS)]
    assert found.step == "bisect"


def test_secant_through_the_passing_end():
    found = bracket(-10 * PS, 30 * PS, None, -1.0)
    found.high_before = (50 * PS, -3.0)
    assert found.offsets() == [exactly(20 * PS)]
    found.high_before = (50 * PS, -0.5)      # root at 70 ps, past the bracket
    assert found.offsets() == [exactly(10 * PS)]


def test_secant_through_the_failing_end():
    found = bracket(-10 * PS, 30 * PS, 1.0, None)
    found.low_before = (-30 * PS, 4.0)
    assert found.offsets() == [exactly(-10 * PS + 20 * PS / 3)]


@pytest.mark.parametrize("boundary, closed", [(9.5 * PS, True), (8.5 * PS, False)])
def test_estimate_near_an_end_is_placed_to_close_the_bracket(boundary, closed):
    found = bracket(0.0, 10 * PS, 1.0, -0.01)
    assert step(found, boundary) == [exactly(9.1 * PS)]
    assert found.done is closed
    if closed:
        assert (found.low, found.value) == (exactly(9.1 * PS), exactly(10 * PS))
        assert found.high - found.low <= found.tolerance


@pytest.mark.parametrize("boundary", [0.5 * PS, 1.5 * PS])
def test_bracket_of_two_tolerances_closes_at_its_midpoint(boundary):
    found = bracket(0.0, 1.9 * PS, 1.0, -1.0)
    assert step(found, boundary) == [exactly(0.95 * PS)]
    assert found.done and found.high - found.low <= found.tolerance


def test_step_that_leaves_more_than_half_is_followed_by_the_midpoint():
    found = bracket(0.0, 40 * PS, 3.0, -1.0)
    assert step(found, 5 * PS, slope=0.1 / PS) == [exactly(30 * PS)]
    assert found.bisect_next
    assert found.offsets() == [exactly(15 * PS)]


def test_end_kept_twice_has_its_margin_halved():
    found = bracket(0.0, 40 * PS, 1.0, -1.0)
    for expected in (20 * PS, 10 * PS):
        assert found.offsets() == [exactly(expected)]
        found.record(expected, Outcome(True, "synthetic", margin=-1.0))
        found.advance()
    assert (found.low_weight, found.high_weight) == (0.5, 1.0)
    assert found.offsets() == [exactly(10 * PS * 0.5 / 1.5)]


def test_search_that_sets_the_steps_left_takes_the_midpoint_too():
    found = bracket(0.0, 40 * PS, 3.0, -1.0)
    assert found.halvings() == 6
    assert found.offsets(horizon=6) == [exactly(20 * PS), exactly(30 * PS)]
    assert found.step == "both"
    assert found.offsets(horizon=7) == [exactly(30 * PS)]


def test_window_steps_try_the_middle_of_the_span_they_add():
    found = constraint.State(constraint.Search("hold", "rise", 0, 1e-11, 1e-11), 66 * PS, 1 * PS)
    assert found.offsets() == [exactly(-66 * PS), 0.0, exactly(66 * PS)]
    for offset in (-66 * PS, 0.0, 66 * PS):
        found.record(offset, Outcome(False, "synthetic"))
    found.advance()
    assert found.offsets() == [exactly(99 * PS), exactly(132 * PS)]
    pulse = constraint.State(constraint.Search("pulse", "rise", 0, 1e-11, 1e-11), 66 * PS, 1 * PS, low=0.0)
    assert pulse.offsets() == [exactly(33 * PS), exactly(66 * PS)]


@pytest.mark.parametrize("kind, edge, level, boundary", [
    ("hold",  "rise", 0, 12.1 * PS),
    ("hold",  "fall", 1, -163.0 * PS),
    ("setup", "fall", 0, 251.0 * PS),
])
def test_search_on_a_margin_takes_fewer_trials(bench, monkeypatch, kind, edge, level, boundary):
    monkeypatch.setenv("IFFY_WORKERS", "1")
    search = one(bench, kind, edge, level)
    counts = []
    for slope in (None, 0.05 / PS):
        def run_chunk(bench, k, tag, points):
            rows = []
            for point in points:
                offset = point.params["offset"]
                if point.params["role"] == "reference":
                    rows.append(replace(REFERENCE))
                else:
                    margin = None if slope is None else (boundary - offset) * slope
                    rows.append(Outcome(offset >= boundary, "synthetic", margin=margin))
            return rows
        monkeypatch.setattr(constraint, "run_chunk", run_chunk)
        states, _, _ = constraint.search(bench, [search])
        state = states[search]
        assert boundary <= state.value <= boundary + state.tolerance
        counts.append(state.trials)
    assert counts[1] < counts[0]


# ------------------------------------------------------------------------------
#  Margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, margin", [(1.09, math.log(0.9)), (1.11, math.log(1.1)), (1.05, math.log(0.5)),
                                           (0.95, None), (0.89, None)])
def test_delay_margin(bench, ratio, margin):
    point = setup_point(bench)
    start = point.params["marks"]["data"]
    outcome = constraint.judge(point.params, traces(point, capture(point, start, True, ratio * 100 * PS)))
    assert outcome.margin == (None if margin is None else pytest.approx(margin, abs=1e-4))
    if margin is not None:
        assert (outcome.margin > 0) is (not outcome.passed)


@pytest.mark.parametrize("glitch", [0.099, 0.101, 0.3])
def test_hold_margin(bench, glitch):
    point = make_params(bench, one(bench, "hold", "rise", 0), 20 * PS)
    outcome = constraint.judge(point.params, traces(point, hold_output(point, 0, glitch)))
    assert outcome.margin == pytest.approx(math.log(glitch / 0.1), abs=1e-6)
    assert (outcome.margin > 0) is (not outcome.passed)


def test_hold_that_flips_has_no_margin(bench):
    point = make_params(bench, one(bench, "hold", "rise", 0), 20 * PS)
    close = point.params["marks"]["close"]
    out = [(0.0, 0.0), (close + 50 * PS, 0.0), (close + 70 * PS, VDD), (point.stop, VDD)]
    outcome = constraint.judge(point.params, traces(point, out))
    assert not outcome.passed and outcome.margin is None


@pytest.mark.parametrize("figure", [0.0, -1.0])
def test_no_margin_without_a_figure(figure):
    assert constraint.log_ratio(figure, 1.0) is None


# ------------------------------------------------------------------------------
#  Shared reference and trial timing
# ------------------------------------------------------------------------------

def test_setup_reference_is_shared_over_related_slews(bench, simulator):
    offsets = []
    simulator(BOUNDARIES, offsets)
    constraint.search(bench, constraint.plan(bench))
    references = [search for _, role, search, _ in offsets if role == "reference"]
    assert len(references) == 2 * 3 + 2 * 3
    setups = [search for search in references if search.kind == "setup"]
    assert {search.related for search in setups} == {bench.slews[0]}
    assert sorted((search.edge, search.constrained) for search in setups) == sorted(
        (edge, slew) for edge in ("fall", "rise") for slew in bench.slews)
    keys = {constraint.reference_key(bench, one(bench, "hold", "fall", 1, i, 2)) for i in range(3)}
    assert keys == {constraint.reference_key(bench, one(bench, "setup", "fall", 0, 0, 2))}


def test_reference_trials_settle_within_their_offset(bench, monkeypatch):
    captured = []

    def run_trials(bench, trials, tag):
        captured.extend(trials)
        return [replace(REFERENCE) for _ in trials], len(trials)
    monkeypatch.setattr(constraint, "run_trials", run_trials)
    found, count = constraint.references(bench, constraint.plan(bench))
    assert count == len(captured) == len(found) == 12
    for trial in captured:
        related, constrained = constraint.ramps(bench, trial.search)
        assert trial.offset == exactly(related + 2e-9 + (constrained if trial.search.kind == "setup" else 0.0))
        assert (trial.quiet, trial.transition) == (exactly(1e-9), exactly(bench.slews[0]))


def test_quiet_interval_is_two_settle_times():
    assert constraint.timing(REFERENCE) == (exactly(400 * PS), exactly(30 * PS))


@pytest.mark.parametrize("kind, edge, level", [("setup", "rise", 1), ("pulse", "rise", 0)])
def test_edges_not_measured_ramp_at_the_fastest_edge(bench, kind, edge, level):
    search = one(bench, kind, edge, level, 2, 2)
    p = make_params(bench, search, 5e-9 if kind == "pulse" else 300 * PS).params
    data_time, _ = np.array(wave(p, "data", 5)).T
    enable_time, _ = np.array(wave(p, "enable", 7)).T
    ramp = 1.5e-9 / 0.6
    assert p["tmax"] == exactly(30 * PS / 30)
    if kind == "setup":
        assert data_time[2] - data_time[1] == exactly(ramp)
        assert data_time[4] - data_time[3] == exactly(30 * PS)
        assert enable_time[2] - enable_time[1] == exactly(ramp)
    else:
        assert data_time[2] - data_time[1] == exactly(30 * PS)
        assert data_time[4] - data_time[3] == exactly(30 * PS)
        assert enable_time[2] - enable_time[1] == exactly(30 * PS)
        assert (enable_time[4] - enable_time[3], enable_time[6] - enable_time[5]) == (exactly(ramp), exactly(ramp))


# ------------------------------------------------------------------------------
#  Tables and the pulse-width pick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(48.9 * PS, 171.0 * PS), (171.0 * PS, 48.9 * PS)])
def test_pulse_width_takes_the_greater_level(bench, simulator, low, high):
    simulator({("pulse", "rise", 0): low, ("pulse", "rise", 1): high})
    searches = [one(bench, "pulse", "rise", 0), one(bench, "pulse", "rise", 1)]
    states, _, _ = constraint.search(bench, searches)
    greater = max(states[s].value for s in searches)
    assert greater >= max(low, high)
    assert constraint.pick_width([states[s].value for s in searches]) == greater
    assert constraint.pick_width([states[s].value for s in reversed(searches)]) == greater


@pytest.mark.parametrize("widths", [[1.0], [1.0, 2.0, 3.0], []])
def test_pulse_width_needs_both_levels(widths):
    with pytest.raises(ConstraintError, match="needs both new levels"):
        constraint.pick_width(widths)


def whole_corner(bench, simulator, boundaries):
    simulator(boundaries)
    states, found, _ = constraint.search(bench, constraint.plan(bench))
    return constraint.tables(bench, states), states, found


BOUNDARIES = {("setup", "rise", 1): 20 * PS, ("setup", "fall", 0): 100 * PS, ("hold", "rise", 0): 5 * PS,
              ("hold", "fall", 1): -100 * PS, ("pulse", "rise", 0): 90 * PS, ("pulse", "rise", 1): 40 * PS}


def test_tables_of_the_corner(bench, simulator):
    tables, states, _ = whole_corner(bench, simulator, BOUNDARIES)
    names = [table.name for table in tables]
    assert names == ["setup_falling rise_constraint", "setup_falling fall_constraint",
                     "hold_falling rise_constraint", "hold_falling fall_constraint",
                     "min_pulse_width rise_constraint"]
    for table in tables[:4]:
        assert (table.pin, table.related_pin) == ("D", "SLEEP_B")
        assert table.values.shape == (3, 3)
        assert table.related_slews == table.constrained_slews == exactly([1e-11, 1.2247449e-10, 1.5e-9], rel=1e-7)
    pulse = tables[4]
    assert (pulse.pin, pulse.related_pin, pulse.constrained_slews) == ("SLEEP_B", "SLEEP_B", [])
    assert pulse.values.shape == (3,)
    for table, boundary in zip(tables[:4], (20, 100, 5, -100)):
        assert np.all(table.values >= boundary * PS)
    assert np.all(pulse.values >= 90 * PS)
    assert len(states) == 4 * 9 + 3 * 2


# ------------------------------------------------------------------------------
#  Verification
# ------------------------------------------------------------------------------

def test_moved_goes_towards_violation():
    assert constraint.moved(100 * PS, 1 * PS) == exactly(70 * PS)
    assert constraint.moved(-100 * PS, 1 * PS) == exactly(-130 * PS)
    assert constraint.moved(3 * PS, 1 * PS) == exactly(1 * PS)
    assert constraint.moved(-3 * PS, 1 * PS) == exactly(-5 * PS)


def test_verification_of_correct_values(bench, simulator):
    tables, states, found = whole_corner(bench, simulator, BOUNDARIES)
    failures, count = constraint.verify(bench, tables, states, found)
    assert failures == []
    assert count == 2 * (4 * 9 + 3 * 2)


def test_verification_catches_half_the_setup(bench, simulator):
    tables, states, found = whole_corner(bench, simulator, {**BOUNDARIES, ("setup", "rise", 1): 100 * PS})
    tables[0].values[1, 2] = 50 * PS
    failures, _ = constraint.verify(bench, tables, states, found)
    assert failures == [("setup_falling rise_constraint", (1, 2), 50 * PS, False, True)]


def test_verification_catches_a_value_that_passes_when_moved(bench, simulator):
    tables, states, found = whole_corner(bench, simulator, BOUNDARIES)
    tables[2].values[0, 0] = 40 * PS     # hold rise needs 5 ps; 28 ps still passes
    failures, _ = constraint.verify(bench, tables, states, found)
    assert failures == [("hold_falling rise_constraint", (0, 0), 40 * PS, True, False)]


def test_verification_moves_a_negative_hold_further_negative(bench, simulator):
    tables, states, found = whole_corner(bench, simulator, BOUNDARIES)
    offsets = []
    simulator(BOUNDARIES, offsets)
    failures, _ = constraint.verify(bench, tables, states, found)
    assert failures == []
    value = tables[3].values[0, 0]
    assert value < 0
    search = one(bench, "hold", "fall", 1)
    tried = sorted(offset for _, role, s, offset in offsets if s == search and role == "verify")
    assert tried == exactly([1.3 * value, value])


@pytest.mark.parametrize("low, high", [(90 * PS, 40 * PS), (40 * PS, 90 * PS)])
def test_verification_of_the_pulse_width_uses_both_levels(bench, simulator, low, high):
    boundaries = {**BOUNDARIES, ("pulse", "rise", 0): low, ("pulse", "rise", 1): high}
    tables, states, found = whole_corner(bench, simulator, boundaries)
    assert constraint.verify(bench, tables, states, found)[0] == []
    assert tables[4].values == exactly([max(states[one(bench, "pulse", "rise", level, i)].value
                                                  for level in (0, 1)) for i in range(3)])
    assert np.all(tables[4].values >= max(low, high))
    tables[4].values[2] = 65 * PS      # passes one level only
    failures, _ = constraint.verify(bench, tables, states, found)
    assert failures == [("min_pulse_width rise_constraint", (2,), 65 * PS, False, True)]


# ------------------------------------------------------------------------------
#  Trial layout and deck
# ------------------------------------------------------------------------------

def make_params(bench, search, offset, reference=100 * PS, role="search", quiet=1e-9):
    trial = Trial(search, offset, quiet, 30 * PS, None if search.kind == "hold" else reference, role)
    return constraint.trial_point(bench, trial, "t000")


def wave(params, prefix, count):
    b = params["breakpoints"]
    return [(b[f"{prefix}_t{k}"], b[f"{prefix}_v{k}"]) for k in range(count)]


@pytest.mark.parametrize("kind, edge, level, offset", [
    ("setup", "rise", 1, 50 * PS), ("setup", "fall", 0, -300 * PS), ("hold", "rise", 0, -400 * PS),
    ("hold", "fall", 1, 80 * PS), ("pulse", "rise", 0, 5 * PS), ("pulse", "rise", 1, 900 * PS),
])
def test_layout_places_the_edges(bench, kind, edge, level, offset):
    search = one(bench, kind, edge, level, 1, 1)
    point = make_params(bench, search, offset)
    p = point.params
    data, enable = wave(p, "data", 5), wave(p, "enable", 7)
    for points in (data, enable):
        times = [when for when, _ in points]
        assert times[0] == 0.0 and np.all(np.diff(times) > 0)
    data_time, data_value = np.array(data).T
    enable_time, enable_value = np.array(enable).T
    close = p["marks"]["close"]
    assert np.interp(close, enable_time, enable_value) == pytest.approx(VDD / 2)
    assert enable_value[0] == VDD
    ramp = 0.1224745e-9 / 0.6
    assert p["tmax"] == exactly(min(ramp, 30 * PS) / 30)
    if kind == "setup":
        assert np.interp(close - offset, data_time, data_value) == pytest.approx(VDD / 2)
        assert data_value[0] == VDD * (1 - level)
    elif kind == "hold":
        assert np.interp(close + offset, data_time, data_value) == pytest.approx(VDD / 2)
        assert data_value[0] == VDD * level
    else:
        opened = p["marks"]["open"]
        assert np.interp([opened, opened + offset], enable_time, enable_value) == pytest.approx([VDD / 2] * 2)
    assert point.stop > max(max(data_time[:3]), close + ramp / 2)


def test_narrow_pulse_is_a_triangle_with_the_ramp_slopes(bench):
    search = one(bench, "pulse", "rise", 1, 1)
    ramp = 0.1224745e-9 / 0.6
    p = make_params(bench, search, 0.4 * ramp).params
    enable_time, enable_value = np.array(wave(p, "enable", 7)).T
    opened = p["marks"]["open"]
    peak = np.interp(opened + 0.2 * ramp, enable_time, enable_value)
    assert peak == pytest.approx(VDD * (0.5 + 0.2))
    assert enable_value[3:].max() == pytest.approx(peak)
    slopes = np.diff(enable_value[3:]) / np.diff(enable_time[3:])
    assert slopes == pytest.approx([VDD / ramp, -VDD / ramp, -VDD / ramp])


UNEQUAL = kit.Thresholds(input_rise=0.3, input_fall=0.7, output_rise=0.5, output_fall=0.5, slew_low_rise=0.2,
                         slew_high_rise=0.8, slew_low_fall=0.2, slew_high_fall=0.8, slew_derate=1.0)


@pytest.mark.parametrize("thresholds", [UNEQUAL, replace(UNEQUAL, input_rise=0.7, input_fall=0.3)])
@pytest.mark.parametrize("kind, edge, level, offset", [
    ("setup", "rise", 1, 50 * PS), ("setup", "fall", 0, -30 * PS), ("hold", "rise", 0, -40 * PS),
    ("hold", "fall", 1, 80 * PS),
])
def test_layout_measures_between_the_header_thresholds(bench, thresholds, kind, edge, level, offset):
    bench = replace(bench, threshold=thresholds)
    p = make_params(bench, one(bench, kind, edge, level, 1, 2), offset).params
    (data_time, data_value), (enable_time, enable_value) = (np.array(wave(p, name, count)).T
                                                            for name, count in (("data", 5), ("enable", 7)))
    close = p["marks"]["close"]
    assert np.interp(close, enable_time, enable_value) == pytest.approx(thresholds.input_fall * VDD)
    share = thresholds.input_rise if edge == "rise" else thresholds.input_fall
    data = close - offset if kind == "setup" else close + offset
    # the data edge is the first one that leaves its starting level
    first = next(k for k in range(1, 5) if data_value[k] != data_value[0])
    assert np.interp(data, data_time[first - 1:first + 1], data_value[first - 1:first + 1]) \
        == pytest.approx(share * VDD)


@pytest.mark.parametrize("thresholds", [UNEQUAL, replace(UNEQUAL, input_rise=0.7, input_fall=0.3)])
@pytest.mark.parametrize("share", [0.41, 0.9, 1.5])
def test_pulse_width_between_the_header_thresholds(bench, thresholds, share):
    bench = replace(bench, threshold=thresholds)
    ramp = 0.1224745e-9 / 0.6
    p = make_params(bench, one(bench, "pulse", "rise", 1, 1), share * ramp).params
    enable_time, enable_value = np.array(wave(p, "enable", 7)).T
    opened, shut = p["marks"]["open"], p["marks"]["shut"]
    assert shut - opened == exactly(share * ramp)
    rising = slice(3, 5)
    assert np.interp(opened, enable_time[rising], enable_value[rising]) == pytest.approx(thresholds.input_rise * VDD)
    # the falling slope, extended where a triangle stops short of the threshold
    (t0, t1), (v0, v1) = enable_time[5:7], enable_value[5:7]
    assert v0 + (shut - t0) * (v1 - v0) / (t1 - t0) == pytest.approx(thresholds.input_fall * VDD)
    slopes = np.diff(enable_value[3:]) / np.diff(enable_time[3:])
    expected = [VDD / ramp, 0.0, -VDD / ramp] if enable_value[4] == VDD else [VDD / ramp, -VDD / ramp, -VDD / ramp]
    assert slopes == pytest.approx(expected, abs=1e-6 * VDD / ramp)


def test_pulse_of_no_width_is_not_laid_out(bench):
    with pytest.raises(ConstraintError, match="is no pulse"):
        make_params(bench, one(bench, "pulse", "rise", 1), 0.0)


@pytest.mark.parametrize("thresholds", [UNEQUAL, replace(UNEQUAL, input_rise=0.7, input_fall=0.3)])
def test_pulse_that_misses_a_threshold_fails_unsimulated(bench, thresholds, monkeypatch):
    bench = replace(bench, threshold=thresholds)
    search = one(bench, "pulse", "rise", 1, 1)
    ramp = 0.1224745e-9 / 0.6
    with pytest.raises(ConstraintError, match="is no pulse"):
        make_params(bench, search, 0.39 * ramp)
    monkeypatch.setattr(constraint, "run_step", lambda bench, trials, tag: [Outcome(True) for _ in trials])
    trials = [Trial(search, share * ramp, 1e-9, 30 * PS, 100 * PS) for share in (0.39, 0.41)]
    outcomes, count = constraint.run_trials(bench, trials, "narrow")
    assert [outcome.passed for outcome in outcomes] == [False, True]
    assert (outcomes[0].reason, count) == ("no pulse", 1)


def test_deck_ties_every_supply_and_sets_each_trial(bench):
    points = [make_params(bench, one(bench, "setup", "rise", 1), 50 * PS),
              make_params(bench, one(bench, "hold", "fall", 1), -50 * PS)]
    points[1].name = "t001"
    text = constraint.trial_deck(bench, points)
    assert "xdut data enable vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_inputisolatch_1" in text
    for line in ("vvpwr vpwr 0 'vdd'", "vvpb vpb 0 'vdd'", "vvgnd vgnd 0 0", "vvnb vnb 0 0"):
        assert line in text
    assert ".param vdd=1.8 load=5e-16" in text
    assert "quit" not in text
    commands = "\n".join(constraint.control_block(points))
    assert commands.count("alterparam") == 2 * 2 * (5 + 7)
    assert "write t000.raw" in commands and "write t001.raw" in commands
    tran = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", commands, re.M)
    assert [float(stop) for _, stop, _ in tran] == [point.stop for point in points]


def test_split_balances_the_chunks():
    points = [ngspice.Point(f"t{k:03d}", stop, {"tmax": 1e-12}) for k, stop in enumerate([8, 1, 1, 3, 3, 4])]
    chunks = constraint.split(points, 3)
    assert sorted(sum(p.stop for p in chunk) for chunk in chunks) == [6, 6, 8]
    assert constraint.split(points[:2], 8) == [[points[0]], [points[1]]]


# ------------------------------------------------------------------------------
#  Pass rule on synthetic traces
# ------------------------------------------------------------------------------

def traces(point, out):
    """Traces of a trial's own breakpoints, with the given output corners."""
    p = point.params
    data, enable = wave(p, "data", 5), wave(p, "enable", 7)
    time = np.union1d(np.linspace(0.0, point.stop, 40001),
                      [when for when, _ in data + enable + out if when <= point.stop])
    return {
        "time":      time,
        "v(data)":   np.interp(time, *np.array(data).T),
        "v(enable)": np.interp(time, *np.array(enable).T),
        "v(out)":    np.interp(time, *np.array(out).T),
    }


def capture(point, start, rising, delay, end_share=0.0):
    """Q moving to the new level with its 50 % point delay after start."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    end = high - end_share * VDD if rising else high + end_share * VDD
    middle = start + delay
    return [(0.0, low), (middle - 10 * PS, low), (middle + 10 * PS, high), (point.stop - 100 * PS, high),
            (point.stop, end)]


def setup_point(bench, level=1):
    return make_params(bench, one(bench, "setup", "rise" if level else "fall", level), 50 * PS)


@pytest.mark.parametrize("ratio, passed", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
@pytest.mark.parametrize("level", [1, 0])
def test_setup_delay_limit(bench, ratio, passed, level):
    point = setup_point(bench, level)
    start = point.params["marks"]["data"]
    outcome = constraint.judge(point.params, traces(point, capture(point, start, level == 1, ratio * 100 * PS)))
    assert outcome.passed is passed
    assert outcome.delay == exactly(ratio * 100 * PS, rel=1e-6)
    if not passed:
        assert re.search(rf"is {ratio:.3f} times the unconstrained 100\.00 ps, past 10 %", outcome.reason)


@pytest.mark.parametrize("ratio, passed", [(1.09, True), (1.11, False)])
def test_pulse_delay_limit(bench, ratio, passed):
    point = make_params(bench, one(bench, "pulse", "rise", 0), 300 * PS)
    start = point.params["marks"]["open"]
    outcome = constraint.judge(point.params, traces(point, capture(point, start, False, ratio * 100 * PS)))
    assert outcome.passed is passed
    assert outcome.delay == exactly(ratio * 100 * PS, rel=1e-6)


def test_pulse_output_that_moves_before_the_pulse_fails(bench):
    point = make_params(bench, one(bench, "pulse", "rise", 1), 300 * PS)
    start = point.params["marks"]["open_start"] - 300 * PS
    outcome = constraint.judge(point.params, traces(point, capture(point, start, True, 100 * PS)))
    assert not outcome.passed
    assert "before the enable pulse" in outcome.reason


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("level", [1, 0])
def test_setup_settle_limit(bench, share, passed, level):
    point = setup_point(bench, level)
    start = point.params["marks"]["data"]
    outcome = constraint.judge(point.params, traces(point, capture(point, start, level == 1, 100 * PS, share)))
    assert outcome.passed is passed
    if not passed:
        assert "not within 1 % of VDD" in outcome.reason


def hold_output(point, level, glitch, end_share=0.0):
    rail = VDD * level
    sign = -1 if level else 1
    close = point.params["marks"]["close"]
    return [(0.0, rail), (close + 50 * PS, rail), (close + 60 * PS, rail + sign * glitch * VDD),
            (close + 70 * PS, rail), (point.stop - 100 * PS, rail), (point.stop, rail + sign * end_share * VDD)]


@pytest.mark.parametrize("glitch, passed", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("level", [0, 1])
def test_hold_glitch_limit(bench, glitch, passed, level):
    point = make_params(bench, one(bench, "hold", "rise" if level == 0 else "fall", level), 20 * PS)
    outcome = constraint.judge(point.params, traces(point, hold_output(point, level, glitch)))
    assert outcome.passed is passed
    if not passed:
        assert re.search(r"Q moves 10\.10 % of VDD from .* after the close, past 10 %", outcome.reason)


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)])
def test_hold_settle_limit(bench, share, passed):
    point = make_params(bench, one(bench, "hold", "rise", 0), 20 * PS)
    outcome = constraint.judge(point.params, traces(point, hold_output(point, 0, 0.0, share)))
    assert outcome.passed is passed
    if not passed:
        assert "not within 1 % of VDD of 0 V" in outcome.reason


def test_hold_ignores_output_moves_before_the_close(bench):
    point = make_params(bench, one(bench, "hold", "rise", 0), 20 * PS)
    close = point.params["marks"]["close"]
    out = [(0.0, 0.0), (close - 8 * PS, 0.0), (close - 6 * PS, 0.5 * VDD), (close - 4 * PS, 0.0),
           (point.stop, 0.0)]
    assert constraint.judge(point.params, traces(point, out)).passed


def test_output_with_no_crossing_fails(bench):
    point = setup_point(bench)
    outcome = constraint.judge(point.params, traces(point, [(0.0, 0.0), (point.stop, 0.0)]))
    assert not outcome.passed
    assert outcome.reason == "Q never crosses 0.9 V"


def test_output_that_crosses_back_fails(bench):
    point = setup_point(bench)
    start = point.params["marks"]["data"]
    out = capture(point, start, True, 100 * PS)[:3] + [(start + 200 * PS, VDD), (start + 300 * PS, 0.0),
                                                       (start + 400 * PS, VDD), (point.stop, VDD)]
    outcome = constraint.judge(point.params, traces(point, out))
    assert not outcome.passed
    assert outcome.reason == "Q crosses 0.9 V 3 times, where exactly one rising crossing belongs"


def test_reference_measures_its_time_scale(bench):
    point = make_params(bench, one(bench, "setup", "rise", 1), 2e-9, role="reference")
    start = point.params["marks"]["data"]
    out = [(0.0, 0.0), (start + 90 * PS, 0.0), (start + 110 * PS, VDD * 0.98), (start + 160 * PS, VDD),
           (point.stop, VDD)]
    outcome = constraint.judge(point.params, traces(point, out))
    assert outcome.passed
    # the 50 % point lies half way to 0.98 VDD along the 20 ps ramp
    assert outcome.delay == exactly(90 * PS + 20 * PS * 0.5 / 0.98, rel=1e-6)
    assert outcome.transition == exactly(0.6 * 20 * PS / 0.98, rel=1e-3)
    # 1 % band entered half way along the last 50 ps
    assert outcome.settle == exactly(110 * PS + 25 * PS, rel=1e-3)


def test_reference_not_settled_before_the_close_fails(bench):
    point = make_params(bench, one(bench, "setup", "rise", 1), 2e-9, role="reference")
    close = point.params["marks"]["close"]
    start = point.params["marks"]["data"]
    out = [(0.0, 0.0), (start + 90 * PS, 0.0), (start + 110 * PS, VDD * 0.9), (close, VDD * 0.9),
           (close + 50 * PS, VDD), (point.stop, VDD)]
    outcome = constraint.judge(point.params, traces(point, out))
    assert not outcome.passed
    assert "not yet settled" in outcome.reason


def test_trial_without_its_unconstrained_delay_is_refused(bench):
    point = setup_point(bench)
    point.params["reference"] = None
    start = point.params["marks"]["data"]
    with pytest.raises(ConstraintError, match="no unconstrained delay"):
        constraint.judge(point.params, traces(point, capture(point, start, True, 100 * PS)))


# ------------------------------------------------------------------------------
#  Missing and garbled traces
# ------------------------------------------------------------------------------

def test_missing_output_trace_fails(bench):
    point = setup_point(bench)
    found = traces(point, [(0.0, 0.0), (point.stop, VDD)])
    del found["v(out)"]
    with pytest.raises(ConstraintError, match=r"raw file holds no trace v\(out\)"):
        constraint.judge(point.params, found)


def test_garbled_output_trace_fails(bench):
    point = setup_point(bench)
    start = point.params["marks"]["data"]
    found = traces(point, capture(point, start, True, 100 * PS))
    found["v(out)"][1000] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        constraint.judge(point.params, found)


def test_short_output_trace_fails(bench):
    point = setup_point(bench)
    start = point.params["marks"]["data"]
    found = traces(point, capture(point, start, True, 100 * PS))
    found["v(out)"] = found["v(out)"][:-10]
    with pytest.raises(measure.MeasureError, match="differ in length"):
        constraint.judge(point.params, found)


def test_trace_ending_before_the_last_edge_fails(bench):
    point = setup_point(bench)
    start = point.params["marks"]["data"]
    found = traces(point, capture(point, start, True, 100 * PS))
    keep = found["time"] < point.params["marks"]["close"]
    with pytest.raises(ConstraintError, match="before the trial's last edge"):
        constraint.judge(point.params, {name: values[keep] for name, values in found.items()})


def test_garbled_raw_file_stops_the_step(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("IFFY_WORKERS", "1")

    def run(session, commands, raws):
        paths = []
        for name, _ in raws:
            path = session.deck.parent / name
            path.write_bytes(b"Title: garbled\nNo. Variables: 4\n\x00\x01")
            paths.append(path)
        return paths
    monkeypatch.setattr(ngspice.Session, "run", run)
    trial = Trial(one(bench, "setup", "rise", 1), 50 * PS, 1e-9, 30 * PS, 100 * PS)
    try:
        with pytest.raises(ngspice.SimulationError,
                           match=r"tt\.00/deck\.sp: point garbled_t000 .*garbled_t000\.raw: header lists no trace"):
            constraint.run_step(bench, [trial], "garbled")
    finally:
        bench.close()


# ------------------------------------------------------------------------------
#  One setup value against a hand-written ngspice deck
# ------------------------------------------------------------------------------

# Three latches side by side, each with its own D and SLEEP_B: far ahead of the
# close, at the searched setup and at the moved setup.
MEAS_DECK = """\
* inputisolatch_1 setup at one grid point, by .meas
.lib "{models}" tt
.include "{netlist}"
.temp 25

vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
{latches}

.options method=gear reltol=1e-4
.tran 0.2p {stop} 0 0.2p
{meas}
.end
"""


def latch_lines(k, offset, ramp, close, back):
    data = close - offset
    return "\n".join([
        f"vd{k} d{k} 0 pwl(0 0 {data - ramp / 2:.6e} 0 {data + ramp / 2:.6e} 1.8 {back:.6e} 1.8 "
        f"{back + ramp:.6e} 0)",
        f"vs{k} s{k} 0 pwl(0 1.8 {close - ramp / 2:.6e} 1.8 {close + ramp / 2:.6e} 0)",
        f"x{k} d{k} s{k} vgnd vnb vpb vpwr q{k} {CELL}",
        f"c{k} q{k} 0 0.5f",
    ])


def test_setup_value_against_ngspice_meas(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("IFFY_WORKERS", "1")
    search = one(bench, "setup", "rise", 1)
    states, _, report = constraint.search(bench, [search])
    value, step = states[search].value, states[search].tolerance
    short = constraint.moved(value, step)
    assert report["steps"] <= 12

    # own deck: ramps of 0.01 ns / 0.6, close at 2 ns, D back low at 3.5 ns
    ramp, close, back, stop = 1e-11 / 0.6, 2e-9, 3.5e-9, 4.5e-9
    offsets = {"far": 1.5e-9, "value": value, "short": short}
    latches = "\n".join(latch_lines(k, offset, ramp, close, back) for k, offset in enumerate(offsets.values()))
    meas = "\n".join(
        f".meas tran delay{k} TRIG v(d{k}) VAL=0.9 RISE=1 TARG v(q{k}) VAL=0.9 RISE=1\n"
        f".meas tran final{k} FIND v(q{k}) AT={stop * 0.999:.6e}" for k in range(3))
    folder = tmp_path / "meas"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "deck.sp").write_text(MEAS_DECK.format(models=kit.model_library(), netlist=bench.path.resolve(),
                                                     latches=latches, meas=meas, stop=f"{stop:.6e}"))
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env=ngspice.environment()).stdout
    found = dict(re.findall(r"^(delay\d|final\d)\s*=\s*(\S+)", log, re.M))
    assert {"delay0", "final0", "delay1", "final1", "final2"} <= set(found), log[-3000:]
    far_delay, delay = float(found["delay0"]), float(found["delay1"])

    assert float(found["final0"]) > 0.99 * VDD
    assert float(found["final1"]) > 0.99 * VDD
    assert abs(delay - far_delay) <= 0.1 * far_delay, found
    short_delay = float(found["delay2"]) if "delay2" in found else None
    captured = float(found["final2"]) > 0.99 * VDD and short_delay is not None \
        and abs(short_delay - far_delay) <= 0.1 * far_delay
    assert not captured, found


@pytest.mark.parametrize("low_margin, high_margin, boundary", [(1.0, -0.01, 1.05 * PS), (0.01, -1.0, 0.95 * PS)])
def test_bracket_of_exactly_two_tolerances_closes_at_its_midpoint(low_margin, high_margin, boundary):
    # the margins place the estimate near one end, on the far side of the boundary
    found = bracket(0.0, 2 * PS, low_margin, high_margin)
    assert found.high - found.low == 2 * found.tolerance
    assert step(found, boundary) == [exactly(1 * PS)]
    assert found.step == "bisect"
    assert found.done and found.high - found.low <= found.tolerance
