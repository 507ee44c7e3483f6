"""Waveform measurement tests"""

import numpy as np
import pytest

from aft_clock.measure import MeasureError, crossing, delay_and_transition, largest_excursion, value_at

NS = 1e-9
VDD = 1.8


def trapezoid(corners, step=None):
    """Piecewise-linear wave through (time, value) corners, optionally resampled at a fixed step."""
    time = np.array([t for t, _ in corners])
    wave = np.array([v for _, v in corners])
    if step is None:
        return time, wave
    dense = np.arange(time[0], time[-1] + step / 2, step)
    return dense, np.interp(dense, time, wave)


# Rise 1-3 ns, fall 5-6 ns, rise again 8-12 ns
PULSES = [(0, 0.0), (1 * NS, 0.0), (3 * NS, VDD), (5 * NS, VDD), (6 * NS, 0.0), (8 * NS, 0.0),
          (12 * NS, VDD), (13 * NS, VDD)]


# Crossings

def test_crossing_rising_interpolates():
    time, wave = trapezoid(PULSES)
    assert crossing(time, wave, 0.5 * VDD, 1) == pytest.approx(2.0 * NS)
    assert crossing(time, wave, 0.2 * VDD, 1) == pytest.approx(1.4 * NS)
    assert crossing(time, wave, 0.8 * VDD, 1) == pytest.approx(2.6 * NS)


def test_crossing_falling_interpolates():
    time, wave = trapezoid(PULSES)
    assert crossing(time, wave, 0.5 * VDD, -1) == pytest.approx(5.5 * NS)
    assert crossing(time, wave, 0.8 * VDD, -1) == pytest.approx(5.2 * NS)
    assert crossing(time, wave, 0.2 * VDD, -1) == pytest.approx(5.8 * NS)


def test_crossing_on_a_sample_point():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([0.0, 0.9, 1.8, 1.8])
    assert crossing(time, wave, 0.9, 1) == pytest.approx(1.0 * NS)


def test_crossing_after_skips_earlier_edges():
    time, wave = trapezoid(PULSES)
    assert crossing(time, wave, 0.5 * VDD, 1, after=4 * NS) == pytest.approx(10.0 * NS)
    assert crossing(time, wave, 0.5 * VDD, -1, after=6.5 * NS) is None


def test_crossing_after_inside_the_crossing_segment():
    # The first rise crosses 50% at 2 ns inside the 1-3 ns segment, so with after = 2.5 ns the
    # answer is the second rise at 10 ns, not the 2 ns crossing that lies before `after`
    time, wave = trapezoid(PULSES)
    found = crossing(time, wave, 0.5 * VDD, 1, after=2.5 * NS)
    assert found is not None and found >= 2.5 * NS, "crossing %s lies before after = 2.5 ns" % found
    assert found == pytest.approx(10.0 * NS)


def test_crossing_just_after_after():
    time, wave = trapezoid(PULSES, step=0.01 * NS)
    assert crossing(time, wave, 0.5 * VDD, 1, after=1.99 * NS) == pytest.approx(2.0 * NS)


def test_no_crossing_gives_none():
    time, wave = trapezoid(PULSES)
    assert crossing(time, wave, 1.1 * VDD, 1) is None
    assert crossing(time, wave, -0.1, -1) is None
    flat = np.full(time.size, 0.3)
    assert crossing(time, flat, 0.5 * VDD, 1) is None
    assert crossing(time, flat, 0.5 * VDD, -1) is None


def test_crossing_mismatched_arrays_raise():
    with pytest.raises(MeasureError, match="3 time points and 2 values"):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1)
    with pytest.raises(MeasureError, match="2 time points and 3 values"):
        crossing([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, 1)


def test_crossing_too_few_points_raise():
    with pytest.raises(MeasureError):
        crossing([0.0], [0.0], 0.5, 1)
    with pytest.raises(MeasureError):
        crossing([], [], 0.5, 1)


def test_crossing_bad_direction_raises():
    with pytest.raises(MeasureError, match="direction"):
        crossing([0.0, 1.0], [0.0, 1.0], 0.5, 0)


# Delay and transition

@pytest.mark.parametrize("step", [None, 0.01 * NS, 0.003 * NS], ids=["corners", "10ps", "3ps"])
def test_delay_and_transition_rise(step):
    time, wave = trapezoid(PULSES, step)
    delay, transition = delay_and_transition(time, wave, VDD, 1, input_mid_time=1.5 * NS, after=0.5 * NS)
    assert delay == pytest.approx(0.5 * NS)
    assert transition == pytest.approx(1.2 * NS), "20%-80% time of a 2 ns rise ramp"


@pytest.mark.parametrize("step", [None, 0.01 * NS, 0.003 * NS], ids=["corners", "10ps", "3ps"])
def test_delay_and_transition_fall(step):
    time, wave = trapezoid(PULSES, step)
    delay, transition = delay_and_transition(time, wave, VDD, -1, input_mid_time=5.2 * NS, after=4.0 * NS)
    assert delay == pytest.approx(0.3 * NS)
    assert transition == pytest.approx(0.6 * NS), "20%-80% time of a 1 ns fall ramp"


def test_delay_and_transition_second_rise_after():
    time, wave = trapezoid(PULSES, 0.01 * NS)
    delay, transition = delay_and_transition(time, wave, VDD, 1, input_mid_time=9.0 * NS, after=7.0 * NS)
    assert delay == pytest.approx(1.0 * NS)
    assert transition == pytest.approx(2.4 * NS)


def test_delay_and_transition_other_thresholds():
    time, wave = trapezoid(PULSES, 0.01 * NS)
    delay, transition = delay_and_transition(time, wave, VDD, -1, 5.0 * NS, 4.0 * NS, thresholds=(0.1, 0.5, 0.9))
    assert delay == pytest.approx(0.5 * NS)
    assert transition == pytest.approx(0.8 * NS)


def test_delay_and_transition_no_edge():
    time, wave = trapezoid(PULSES, 0.01 * NS)
    assert delay_and_transition(time, wave, VDD, -1, 12.0 * NS, after=12.5 * NS) == (None, None)


def test_delay_and_transition_short_of_upper_threshold():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([0.0, 0.0, 0.7 * VDD, 0.7 * VDD])
    delay, transition = delay_and_transition(time, wave, VDD, 1, 1.0 * NS, 0.0)
    assert delay == pytest.approx(1.0 / 1.4 * NS)
    assert transition is None


# Value at a time

def test_value_at_interpolates():
    time, wave = trapezoid(PULSES)
    assert value_at(time, wave, 2.5 * NS) == pytest.approx(0.75 * VDD)
    assert value_at(time, wave, 0.0) == pytest.approx(0.0)
    assert value_at(time, wave, 13 * NS) == pytest.approx(VDD)


@pytest.mark.parametrize("moment", [-1e-15, 13 * NS + 1e-15, -1 * NS, 20 * NS])
def test_value_at_outside_raises(moment):
    time, wave = trapezoid(PULSES)
    with pytest.raises(MeasureError, match="outside the waveform"):
        value_at(time, wave, moment)


def test_value_at_mismatched_arrays_raise():
    with pytest.raises(MeasureError):
        value_at([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)


# Largest excursion

@pytest.mark.parametrize("wave, expected", [
    ([0.0, 0.5, 0.0, -0.2, 0.0], 0.5),
    ([0.0, -0.2, 0.0, 0.5, 0.0], 0.5),
    ([0.0, -0.6, 0.0, 0.2, 0.0], 0.6),
    ([0.0, 0.2, 0.0, -0.6, 0.0], 0.6),
], ids=["larger first", "larger later", "larger negative first", "larger negative later"])
def test_largest_excursion_picks_largest(wave, expected):
    time = np.arange(5) * NS
    level = 1.0
    assert largest_excursion(time, np.array(wave) + level, level, 0.0) == pytest.approx(expected)


def test_largest_excursion_window():
    time = np.arange(6) * NS
    wave = np.array([0.0, 0.9, 0.1, 0.3, 0.2, 0.7])
    assert largest_excursion(time, wave, 0.0, 2 * NS) == pytest.approx(0.7)
    assert largest_excursion(time, wave, 0.0, 2 * NS, 4 * NS) == pytest.approx(0.3)
    assert largest_excursion(time, wave, 0.0, 0.5 * NS, 1.5 * NS) == pytest.approx(0.9)


def test_largest_excursion_empty_window_raises():
    time = np.arange(6) * NS
    with pytest.raises(MeasureError, match="no waveform points"):
        largest_excursion(time, np.zeros(6), 0.0, 2.2 * NS, 2.8 * NS)
    with pytest.raises(MeasureError, match="no waveform points"):
        largest_excursion(time, np.zeros(6), 0.0, 6 * NS)


def test_largest_excursion_mismatched_arrays_raise():
    with pytest.raises(MeasureError):
        largest_excursion([0.0, 1.0], [0.0, 1.0, 2.0], 0.0, 0.0)
