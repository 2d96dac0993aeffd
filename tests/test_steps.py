# ------------------------------------------------------------------------------
#  test_steps.py    step bench judges and one ngspice run
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from iffy import steps, tree

CASES = tree.DEFAULT_FOLDER
VDD = 1.8


@pytest.fixture(scope="module")
def cases():
    return [steps.load_case(tree.case_path("step", seed, CASES)) for seed in (201, 212)]


def midway(cases, time):
    """Waveforms halfway between the bounds of every node."""
    traces = {}
    for case in cases:
        for node, name in case.vectors.items():
            bound = case.constants.bound(node)
            traces[name] = VDD * 0.5 * (bound.lower(time) + bound.upper(time))
    return traces


def push(traces, case, node, time, sample, side, pct):
    """Move one sample of one node outside its bounds by pct of VDD."""
    bound = case.constants.bound(node)
    name = case.vectors[node]
    if side == "upper":
        traces[name][sample] = VDD * (bound.upper(time[sample]) + pct / 100.0)
    else:
        traces[name][sample] = VDD * (bound.lower(time[sample]) - pct / 100.0)


# ------------------------------------------------------------------------------
#  Excursion judge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["upper", "lower"])
def test_excursion_just_inside_and_just_past_the_limit(cases, side):
    time = np.linspace(0.0, 10 * cases[1].constants.t_p, 501)
    for pct, inside in ((0.499, True), (0.501, False)):
        traces = midway(cases, time)
        push(traces, cases[1], "n2", time, 300, side, pct)
        worst = steps.excursion(time, traces, cases, VDD)
        assert worst.pct_vdd == pytest.approx(pct, rel=1e-9)
        assert (worst.pct_vdd <= 0.5) == inside
        assert (worst.case, worst.node, worst.time) == ("step_212", "n2", time[300])


def test_excursion_is_zero_inside_the_bounds(cases):
    time = np.linspace(0.0, 10 * cases[1].constants.t_p, 501)
    worst = steps.excursion(time, midway(cases, time), cases, VDD)
    assert worst.pct_vdd == 0.0
    assert worst.margin_pct_vdd <= 0.0


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_excursion_picks_the_worst_node(cases, order):
    time = np.linspace(0.0, 10 * cases[1].constants.t_p, 501)
    traces = midway(cases, time)
    first = (cases[0], "root")
    last = (cases[1], "n3")
    assert list(cases[0].vectors)[0] == "root" and list(cases[1].vectors)[-1] == "n3"
    big, small = (first, last) if order == "worst first" else (last, first)
    push(traces, *big, time, 100, "upper", 0.7)
    push(traces, *small, time, 400, "lower", 0.3)
    worst = steps.excursion(time, traces, cases, VDD)
    assert worst.pct_vdd == pytest.approx(0.7, rel=1e-9)
    assert (worst.case, worst.node) == (big[0].name, big[1])


def test_missing_or_garbled_trace_fails(cases):
    time = np.linspace(0.0, 10 * cases[1].constants.t_p, 101)
    traces = midway(cases, time)
    name = cases[0].vectors["n1"]
    traces[name] = traces[name].copy()
    traces[name][7] = np.nan
    with pytest.raises(steps.StepsError, match="finite"):
        steps.excursion(time, traces, cases, VDD)
    del traces[name]
    with pytest.raises(steps.StepsError, match="no trace"):
        steps.excursion(time, traces, cases, VDD)


def test_missing_raw_file_fails(cases, tmp_path):
    with pytest.raises(steps.StepsError, match="raw file missing"):
        steps.read_run(tmp_path / "steps_coarse.raw", cases)


def test_missing_tree_case_fails_the_bench(tmp_path, capsys):
    tree.write_sets(tmp_path / "trees")
    tree.case_path("step", 205, tmp_path / "trees").unlink()
    code = steps.main(["--cases", str(tmp_path / "trees"), "--run-dir", str(tmp_path / "runs")])
    assert code != 0
    assert "step_205" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Crossings and the tmax check
# ------------------------------------------------------------------------------

def test_crossing_is_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-12
    voltage = np.array([0.0, 0.6, 1.2, 1.8])
    # 0.9 V lies halfway between 0.6 V at 1 ps and 1.2 V at 2 ps
    assert steps.crossing(time, voltage, 0.9) == pytest.approx(1.5e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("voltage", [
    [0.0, 0.3, 0.6, 0.8],
    [0.0, 1.0, 0.8, 1.2],
    [1.0, 1.2, 1.4, 1.8],
])
def test_missing_or_repeated_crossing_fails(voltage):
    with pytest.raises(steps.StepsError, match="crosses"):
        steps.crossing(np.arange(4) * 1e-12, np.array(voltage), 0.9)


def test_tmax_check_limit_and_worst():
    fine = {("a", "n1"): 100e-12, ("b", "n4"): 1000e-12}

    # 0.25 ps floor at 100 ps, 0.25 % (2.5 ps) at 1 ns
    for shift, over in ((0.24e-12, False), (0.26e-12, True)):
        coarse = {("a", "n1"): 100e-12 + shift, ("b", "n4"): 1000e-12}
        difference, ratio, key = steps.convergence(coarse, fine)
        assert difference == pytest.approx(shift, rel=1e-6, abs=0)
        assert (ratio > 1.0) == over and key == ("a", "n1")
    for shift, over in ((2.4e-12, False), (2.6e-12, True)):
        coarse = {("a", "n1"): 100e-12, ("b", "n4"): 1000e-12 - shift}
        difference, ratio, key = steps.convergence(coarse, fine)
        assert (ratio > 1.0) == over and key == ("b", "n4")

    # worst by ratio, in both orders
    coarse = {("a", "n1"): 100.2e-12, ("b", "n4"): 1001.5e-12}
    assert steps.convergence(coarse, fine)[2] == ("a", "n1")
    coarse = {("a", "n1"): 100.1e-12, ("b", "n4"): 1002.4e-12}
    assert steps.convergence(coarse, fine)[2] == ("b", "n4")

    with pytest.raises(steps.StepsError, match="do not hold the same sinks"):
        steps.convergence({("a", "n1"): 1e-12}, fine)


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_tmax_check_reports_the_largest_difference(order):
    # 2 ps at 1 ns is 0.8 of its limit and 0.24 ps at 10 ps is 0.96, so the
    # worst sink by ratio is not the one with the largest difference
    fine = {("a", "n1"): 1000e-12, ("b", "n4"): 10e-12}
    coarse = {("a", "n1"): 1002e-12, ("b", "n4"): 10.24e-12}
    if order == "largest last":
        fine, coarse = dict(reversed(fine.items())), dict(reversed(coarse.items()))
    difference, ratio, key = steps.convergence(coarse, fine)
    assert difference == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert ratio == pytest.approx(0.96, rel=1e-6, abs=0)
    assert key == ("b", "n4")


def test_tmax_check_exactly_at_the_limit():
    # 0.25 % of 1.456 ns is 3.64 ps to the last bit
    fine = {("a", "n1"): 1456e-12}
    difference, ratio, key = steps.convergence({("a", "n1"): 1456e-12 + 3.64e-12}, fine)
    assert difference == 3.64e-12 and ratio == 1.0


def test_unsettled_node_fails(cases):
    time = np.linspace(0.0, 20 * max(case.constants.t_p for case in cases), 101)
    traces = midway(cases, time)
    steps.settled(traces, cases, VDD)
    traces[cases[1].vectors["n3"]][-1] = 0.98 * VDD
    with pytest.raises(steps.StepsError, match="n3"):
        steps.settled(traces, cases, VDD)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def test_deck_is_a_true_step_without_models(tmp_path):
    cases = steps.load_cases(CASES, tmp_path)
    stop, tmax = steps.timing(cases)
    text = steps.render(cases, tmax, stop, "steps_coarse.raw")
    assert len(cases) == 13 and cases[-1].name == "single_rc"
    assert re.search(r"^tran \S+ \S+ 0 \S+ uic$", text, re.M)
    assert "set num_threads=1" in text and "set filetype=binary" in text
    assert not re.search(r"^\s*\.lib\b", text, re.M | re.I)
    assert steps.SOURCE_RESISTANCE <= 100.0
    for case in cases:
        assert f".include {case.path}" in text
        assert re.search(rf"^Rsource_{case.name} supply {case.name}_root 50$", text, re.M)
        for node in case.graph.nodes:
            assert case.vectors[node] in text
            if node != tree.ROOT:
                assert f"{case.vectors[node]}=0" in text


def test_single_section_bounds_meet(tmp_path):
    path = tmp_path / "single_rc.sp"
    path.write_text(steps.SINGLE_SECTION)
    bound = steps.load_case(path).constants.bound("n1")
    assert bound.t_d == pytest.approx(bound.t_p, rel=1e-14, abs=0)
    assert bound.t_r == pytest.approx(bound.t_p, rel=1e-14, abs=0)
    assert bound.t_p == pytest.approx((50.0 + 100.0) * 10e-15, rel=1e-14, abs=0)


# ------------------------------------------------------------------------------
#  One ngspice run
# ------------------------------------------------------------------------------

def test_bench_runs_in_ngspice(tmp_path, capsys, monkeypatch):
    runs = {}
    simulate = steps.simulate

    def keep(cases, run_dir, tmax, stop, label):
        runs[label] = simulate(cases, run_dir, tmax, stop, label)
        return runs[label]

    monkeypatch.setattr(steps, "simulate", keep)
    code = steps.main(["--run-dir", str(tmp_path / "runs")])
    out = capsys.readouterr()
    assert code == 0, out.err
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out.out, re.M)}
    assert set(figures) == {"excursion_pct_vdd", "tmax_check_ps"}
    assert re.search(r"^worst tree: \w+ node \w+ at ", out.out, re.M)
    assert set(runs) == {"coarse", "fine"}

    # The single section behind the 50 ohm source is 150 ohm into 10 fF, so
    # its node follows 1 - exp(-t / 1.5 ps) and crosses 50 % at 1.5 ps ln 2.
    tau = (50.0 + 100.0) * 10e-15
    errors, halves = {}, {}
    for label, (time, traces) in runs.items():
        voltage = traces["v(single_rc_n1)"]
        errors[label] = 100.0 * np.max(np.abs(voltage / VDD - (1.0 - np.exp(-time / tau))))
        halves[label] = steps.crossing(time, voltage, 0.5 * VDD)
        assert errors[label] < 0.01
        assert abs(halves[label] - tau * math.log(2.0)) < 0.001e-12

    # printed to four decimals, and each a worst over nodes that include this one
    assert figures["excursion_pct_vdd"] >= max(errors.values()) - 0.00005
    assert figures["excursion_pct_vdd"] < 0.5
    assert figures["tmax_check_ps"] >= abs(halves["coarse"] - halves["fine"]) * 1e12 - 0.00005


@pytest.mark.parametrize("final", [1.1979, 1.2221])
def test_node_exactly_one_percent_off_its_rail_is_settled(cases, final):
    # No double lies exactly 1 % off a 1.8 V rail, so the case runs at 1.21 V,
    # where 1.1979 V and 1.2221 V do.
    vdd = 1.21
    assert abs(final - vdd) == steps.SETTLED_PCT_VDD / 100.0 * vdd
    traces = {name: np.array([0.0, vdd]) for case in cases for name in case.vectors.values()}
    name = cases[1].vectors["n3"]
    traces[name][-1] = final
    steps.settled(traces, cases, vdd)

    traces[name][-1] = math.nextafter(final, final + (final - vdd))
    with pytest.raises(steps.StepsError, match="n3 ends at"):
        steps.settled(traces, cases, vdd)
