# ------------------------------------------------------------------------------
#  test_measure.py    crossing, slew, settle and convergence tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iffy import kit, measure

VDD = 1.8
THRESHOLDS = kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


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
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [0.0], 0.5, 0.0, 1.0)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, 0.0, 2.0)


# ------------------------------------------------------------------------------
#  Edges
# ------------------------------------------------------------------------------

def test_rising_edge_delay_point_and_slew():
    # straight ramp 0 to VDD over 1 ns to 2 ns
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.array([0.0, 0.0, VDD, VDD])

    middle, slew = measure.edge(time, signal, True, VDD, THRESHOLDS, 0.0, 3e-9)

    assert middle == pytest.approx(1.5e-9)
    assert slew == pytest.approx(0.8e-9 - 0.2e-9)


def test_falling_edge_uses_fall_thresholds():
    threshold = kit.Thresholds(0.5, 0.5, 0.5, 0.4, 0.2, 0.8, 0.1, 0.7, 2.0)
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.array([VDD, VDD, 0.0, 0.0])

    middle, slew = measure.edge(time, signal, False, VDD, threshold, 0.0, 3e-9)

    # the level v is crossed at 2 ns - v * 1 ns; the span is divided by the derate
    assert middle == pytest.approx(2e-9 - 0.4e-9)
    assert slew == pytest.approx(((2e-9 - 0.1e-9) - (2e-9 - 0.7e-9)) / 2.0)


def test_edge_fails_when_a_slew_level_is_crossed_twice():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    signal = np.array([0.0, 0.5, 0.0, 0.0, VDD, VDD])
    with pytest.raises(measure.MeasureError, match="3 crossings"):
        measure.edge(time, signal, True, VDD, THRESHOLDS, 0.0, 5e-9)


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
    assert t_in == pytest.approx(1.35e-9)
    assert t_out == pytest.approx(1.30e-9)
    assert t_out - t_in == pytest.approx(-50e-12)
