# ------------------------------------------------------------------------------
#  test_measure.py    crossing, slew, settle and convergence tests
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from iffy import kit, measure

VDD = 1.8
THRESHOLDS = kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
FIXTURE = Path(__file__).parent / "fixtures" / "tiny_tt.lib"


# ------------------------------------------------------------------------------
#  Crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolate_between_bracketing_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    signal = [0.0, 0.2, 1.0, 0.4]

    found = measure.crossings(time, signal, 0.5, 0.0, 3.0)

    # rising in 1..2 from 0.2 to 1.0, falling in the last interval from 1.0 to 0.4
    assert found[0][0] == pytest.approx(1.0 + (0.5 - 0.2) / (1.0 - 0.2))
    assert found[0][1] is True
    assert found[1][0] == pytest.approx(2.0 + (1.0 - 0.5) / (1.0 - 0.4))
    assert found[1][1] is False
    assert len(found) == 2


def test_crossings_respect_the_window():
    time = [0.0, 1.0, 2.0]
    signal = [0.0, 0.2, 1.0]
    when = 1.0 + 0.3 / 0.8

    assert len(measure.crossings(time, signal, 0.5, 0.0, when + 1e-9)) == 1
    assert measure.crossings(time, signal, 0.5, 0.0, when - 1e-9) == []
    assert len(measure.crossings(time, signal, 0.5, when - 1e-9, 2.0)) == 1
    assert measure.crossings(time, signal, 0.5, when + 1e-9, 2.0) == []


def test_crossing_accepts_exactly_one_in_its_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.crossing(time, [0.0, 0.0, 1.0, 1.0], 0.5, True, 0.0, 3.0) == pytest.approx(1.5)
    assert measure.crossing(time, [1.0, 1.0, 0.0, 0.0], 0.5, False, 0.0, 3.0) == pytest.approx(1.5)


def test_crossing_rejects_none():
    with pytest.raises(measure.MeasureError, match="0 crossings"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 0.4, 0.49], 0.5, True, 0.0, 2.0)


def test_crossing_rejects_two():
    with pytest.raises(measure.MeasureError, match="2 crossings"):
        measure.crossing([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 0.0], 0.5, True, 0.0, 3.0)


def test_crossing_rejects_wrong_direction():
    with pytest.raises(measure.MeasureError, match="not rising"):
        measure.crossing([0.0, 1.0, 2.0], [1.0, 1.0, 0.0], 0.5, True, 0.0, 2.0)
    with pytest.raises(measure.MeasureError, match="not falling"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.5, False, 0.0, 2.0)


def test_crossings_reject_garbled_traces():
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 0.0, 2.0)
    with pytest.raises(measure.MeasureError, match="under two samples"):
        measure.crossings([0.0], [0.0], 0.5, 0.0, 1.0)
    with pytest.raises(measure.MeasureError, match="signal holds a value that is not finite"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, 0.0, 2.0)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_crossings_reject_a_time_that_is_not_finite(bad):
    with pytest.raises(measure.MeasureError, match="time holds a value that is not finite"):
        measure.crossings([0.0, 1.0, bad], [0.0, 1.0, 1.0], 0.5, 0.0, 2.0)
    with pytest.raises(measure.MeasureError, match="signal holds a value that is not finite"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, bad, 1.0], 0.5, 0.0, 2.0)


def test_shortest_trace_is_two_samples():
    assert measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0.0, 1.0) == [(0.5, True)]
    with pytest.raises(measure.MeasureError, match="under two samples"):
        measure.crossings([0.0], [1.0], 0.5, 0.0, 1.0)


# ------------------------------------------------------------------------------
#  Samples on the level
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("signal, start, stop, rising", [
    ([0.0, 0.5, 1.0], 1.0, 2.0, True),
    ([1.0, 0.5, 0.0], 1.0, 2.0, False),
    ([0.0, 0.5, 1.0], 0.0, 1.0, True),
    ([1.0, 0.5, 0.0], 0.0, 1.0, False),
    ([0.0, 0.5, 1.0], 0.0, 2.0, True),
    ([1.0, 0.5, 0.0], 0.0, 2.0, False),
], ids=["rising at start", "falling at start", "rising at stop", "falling at stop",
        "rising inside", "falling inside"])
def test_sample_on_the_level_is_one_crossing(signal, start, stop, rising):
    assert measure.crossings([0.0, 1.0, 2.0], signal, 0.5, start, stop) == [(1.0, rising)]
    assert measure.crossing([0.0, 1.0, 2.0], signal, 0.5, rising, start, stop) == 1.0


def test_issue_case_rising_on_the_window_start():
    assert measure.crossings([0, 1, 2], [0, 0.5, 1], 0.5, 1.0, 2.0) == [(1.0, True)]


@pytest.mark.parametrize("signal, rising", [([0.0, 0.5, 0.5, 1.0], True), ([1.0, 0.5, 0.5, 0.0], False)])
def test_run_on_the_level_is_crossed_at_its_first_sample(signal, rising):
    assert measure.crossings([0.0, 1.0, 2.0, 3.0], signal, 0.5, 0.0, 3.0) == [(1.0, rising)]


@pytest.mark.parametrize("signal", [[0.0, 0.5, 0.0], [1.0, 0.5, 1.0]], ids=["from below", "from above"])
def test_touch_of_the_level_is_no_crossing(signal):
    assert measure.crossings([0.0, 1.0, 2.0], signal, 0.5, 0.0, 2.0) == []


def test_crossing_just_past_the_level_in_both_directions():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5 + 1e-12, 0.0], 0.5, 0.0, 2.0) == [
        (pytest.approx(1.0, abs=1e-9), True), (pytest.approx(1.0, abs=1e-9), False)]
    assert measure.crossings([0.0, 1.0, 2.0], [1.0, 0.5 - 1e-12, 1.0], 0.5, 0.0, 2.0) == [
        (pytest.approx(1.0, abs=1e-9), False), (pytest.approx(1.0, abs=1e-9), True)]


# ------------------------------------------------------------------------------
#  Edges
# ------------------------------------------------------------------------------

def test_rising_edge_delay_point_and_slew():
    # straight ramp 0 to VDD over 1 ns to 2 ns
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.array([0.0, 0.0, VDD, VDD])

    middle, slew, _ = measure.edge(time, signal, True, VDD, THRESHOLDS, {True: (0.0, 3e-9)})

    assert middle == pytest.approx(1.5e-9, rel=1e-9, abs=0)
    assert slew == pytest.approx(0.8e-9 - 0.2e-9, rel=1e-9, abs=0)


def test_falling_edge_uses_fall_thresholds():
    threshold = kit.Thresholds(0.5, 0.5, 0.5, 0.4, 0.2, 0.8, 0.1, 0.7, 2.0)
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.array([VDD, VDD, 0.0, 0.0])

    middle, slew, _ = measure.edge(time, signal, False, VDD, threshold, {False: (0.0, 3e-9)})

    # the level v is crossed at 2 ns - v * 1 ns; the span is divided by the derate
    assert middle == pytest.approx(2e-9 - 0.4e-9, rel=1e-9, abs=0)
    assert slew == pytest.approx(((2e-9 - 0.1e-9) - (2e-9 - 0.7e-9)) / 2.0, rel=1e-9, abs=0)


def header(tmp_path, rise, fall):
    """Fixture header with (input, output, lower, upper) % thresholds for each edge."""
    text = FIXTURE.read_text()
    for edge, (input_pct, output_pct, lower, upper) in (("rise", rise), ("fall", fall)):
        for name, value in (("input_threshold_pct", input_pct), ("output_threshold_pct", output_pct),
                            ("slew_lower_threshold_pct", lower), ("slew_upper_threshold_pct", upper)):
            text, count = re.subn(rf"{name}_{edge} : +[0-9.]+;", f"{name}_{edge} : {value};", text)
            assert count == 1, name
    path = tmp_path / "header.lib"
    path.write_text(text)
    return kit.thresholds(path)


def knee(rising):
    """Half the swing in the first nanosecond after 1 ns, the other half over the next three."""
    time = np.array([0.0, 1.0, 2.0, 5.0, 6.0]) * 1e-9
    share = np.array([0.0, 0.0, 0.5, 1.0, 1.0])
    return time, VDD * (share if rising else 1.0 - share)


LOW, HIGH = (40, 40, 10, 70), (60, 60, 30, 90)


@pytest.mark.parametrize("rise, fall, expected", [
    (LOW, HIGH, (1.8e-9, 2.0e-9)),
    (HIGH, LOW, (2.6e-9, 2.8e-9)),
], ids=["rise thresholds below fall", "rise thresholds above fall"])
@pytest.mark.parametrize("rising", [True, False], ids=["rising edge", "falling edge"])
def test_edge_takes_the_thresholds_of_its_own_direction(tmp_path, rise, fall, expected, rising):
    # On the knee a share x is crossed at 1 + 2x ns below one half and at
    # 2 + 6 (x - 0.5) ns above it, and the falling edge mirrors the rising
    # one, so each edge measured with its own thresholds gives the same pair.
    found = header(tmp_path, rise, fall)
    assert (found.input_rise, found.input_fall) == (rise[0] / 100, fall[0] / 100)
    assert (found.output_rise, found.output_fall) == (rise[1] / 100, fall[1] / 100)
    assert (found.slew_low_rise, found.slew_high_rise) == (rise[2] / 100, rise[3] / 100)
    assert (found.slew_low_fall, found.slew_high_fall) == (fall[2] / 100, fall[3] / 100)

    time, signal = knee(rising)
    middle, slew, _ = measure.edge(time, signal, rising, VDD, found, {rising: (0.0, time[-1])})
    assert middle == pytest.approx(expected[0], rel=1e-9, abs=0)
    assert slew == pytest.approx(expected[1], rel=1e-9, abs=0)


def test_edge_fails_when_a_slew_level_is_crossed_twice():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    signal = np.array([0.0, 0.5, 0.0, 0.0, VDD, VDD])
    with pytest.raises(measure.MeasureError, match="3 crossings"):
        measure.edge(time, signal, True, VDD, THRESHOLDS, {True: (0.0, 5e-9)})


# ------------------------------------------------------------------------------
#  Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rail, offset, ok", [
    (0.0,  0.0099, True),
    (0.0,  0.0101, False),
    (VDD, -0.0099, True),
    (VDD, -0.0101, False),
    (VDD,  0.0101, False),
])
def test_settle_limit_is_one_percent_of_vdd(rail, offset, ok):
    value = rail + offset * VDD
    assert measure.settled([0.0, 1.0], [value, value], rail, VDD, 0.5)[0] is ok


def test_settle_reads_the_waveform_at_the_given_time():
    inside, value = measure.settled([0.0, 1.0], [VDD, 0.0], 0.0, VDD, 0.995)
    assert value == pytest.approx(0.005 * VDD)
    assert inside


# ------------------------------------------------------------------------------
#  Charge
# ------------------------------------------------------------------------------

def test_charge_interpolates_at_both_ends():
    time = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 2.0, 2.0, 0.0]
    # 0.5 to 1 under a ramp from 1 to 2, then 1 to 2 flat at 2
    assert measure.charge(time, current, 0.5, 2.0) == pytest.approx(0.5 * (1.0 + 2.0) / 2 + 2.0)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_charge_rejects_a_current_that_is_not_finite(bad):
    with pytest.raises(measure.MeasureError, match="current holds a value that is not finite"):
        measure.charge([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, bad, 0.0], 0.5, 2.5)
    # outside the window too: a run with a NaN in it is not trusted anywhere
    with pytest.raises(measure.MeasureError, match="current holds a value that is not finite"):
        measure.charge([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, bad], 0.5, 1.5)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_charge_rejects_a_time_that_is_not_finite(bad):
    with pytest.raises(measure.MeasureError, match="time holds a value that is not finite"):
        measure.charge([0.0, 1.0, 2.0, bad], [0.0, 1.0, 1.0, 0.0], 0.5, 1.5)


def test_charge_rejects_a_window_that_is_not_finite():
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.charge([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, np.nan)


def test_charge_of_the_shortest_trace():
    assert measure.charge([0.0, 1.0], [2.0, 2.0], 0.0, 1.0) == 2.0


def test_charge_rejects_a_garbled_trace():
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.charge([0.0, 1.0, 2.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(measure.MeasureError, match="under two samples"):
        measure.charge([0.0], [1.0], 0.0, 0.0)


def test_charge_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.charge([0.0, 1.0], [1.0, 1.0], 0.0, 1.5)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.charge([0.0, 1.0], [1.0, 1.0], 0.6, 0.4)


# ------------------------------------------------------------------------------
#  Time-step convergence
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fine, gap, ok", [
    (1e-9,   2.49e-12, True),    # 0.25 % of 1 ns is 2.5 ps
    (1e-9,   2.51e-12, False),
    (1e-9,  -2.51e-12, False),
    (40e-12, 0.249e-12, True),   # 0.25 % of 40 ps is 0.1 ps, so 0.25 ps holds
    (40e-12, 0.251e-12, False),
    (40e-12, -0.251e-12, False),
])
def test_convergence_limit_in_both_regimes(fine, gap, ok):
    assert measure.converged(fine + gap, fine) is ok


@pytest.mark.parametrize("fine, coarse", [
    (1456e-12, 1456e-12 + 3.64e-12),    # 0.25 % of 1.456 ns is 3.64 ps
    (1456e-12, 1456e-12 - 3.64e-12),
    (0.2e-12, 0.45e-12),                # under 100 ps the 0.25 ps floor holds
    (0.2e-12, -0.05e-12),
])
def test_convergence_exactly_at_the_limit_passes(fine, coarse):
    # values picked so that the difference is the limit to the last bit
    assert abs(coarse - fine) == measure.convergence_limit(fine)
    assert measure.converged(coarse, fine) is True


@pytest.mark.parametrize("coarse, ok", [
    (1e-9 - 2.499e-12, True),
    (1e-9 + 2.506e-12, False),
])
def test_convergence_limit_comes_from_the_fine_run(coarse, ok):
    # 0.25 % of the coarse value would give the other verdict in both cases
    assert measure.converged(coarse, 1e-9) is ok
    assert (abs(coarse - 1e-9) <= measure.convergence_limit(coarse)) is not ok


# ------------------------------------------------------------------------------
#  Output ahead of its input (design review R1)
# ------------------------------------------------------------------------------

def test_output_crossing_ahead_of_the_input_keeps_a_negative_delay():
    # input ramp 0.1 to 2.6 ns crosses 0.9 V at 1.35 ns; the output falls
    # through 0.9 V at 1.30 ns, 50 ps before it
    time = np.array([0.0, 0.1, 1.25, 1.35, 2.6, 4.0]) * 1e-9
    vin = np.array([0.0, 0.0, 0.828, 0.9, 1.8, 1.8])
    vout = np.array([1.8, 1.8, 1.8, 0.0, 0.0, 0.0])
    ramp_start = 0.1e-9

    t_in = measure.crossing(time, vin, 0.9, True, ramp_start, time[-1])
    t_out = measure.crossing(time, vout, 0.9, False, ramp_start, time[-1])
    assert t_in == pytest.approx(1.35e-9, rel=1e-9, abs=0)
    assert t_out == pytest.approx(1.30e-9, rel=1e-9, abs=0)
    assert t_out - t_in == pytest.approx(-50e-12, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
#  Crossings at the driver levels
# ------------------------------------------------------------------------------

def test_levels_of_a_rising_and_a_falling_ramp():
    time = np.linspace(0.0, 100e-12, 101)
    up = np.clip((time - 10e-12) / 50e-12, 0.0, 1.0) * 1.8
    down = 1.8 - up
    expected = [10e-12 + share * 50e-12 for share in measure.DRIVER_LEVELS]
    assert measure.levels(time, up, True, 1.8, {True: (0.0, 100e-12)}) == pytest.approx(expected, rel=1e-9, abs=0)
    assert measure.levels(time, down, False, 1.8, {False: (0.0, 100e-12)}) == pytest.approx(expected, rel=1e-9, abs=0)


def test_levels_need_every_crossing():
    time = np.linspace(0.0, 100e-12, 101)
    partial = np.clip((time - 10e-12) / 50e-12, 0.0, 0.85) * 1.8
    with pytest.raises(measure.MeasureError, match="0 crossings of 1.62 V"):
        measure.levels(time, partial, True, 1.8, {True: (0.0, 100e-12)})
