"""Input timeline tests"""

import pytest

from aft_clock.benches.stimulus import TOUCH, StimulusError, Timeline

NS = 1e-9
VDD = 1.8


def timeline(**initial):
    result = Timeline(VDD)
    for pin, level in initial.items():
        result.set(pin, level)
    return result


def approx_points(points):
    return [(pytest.approx(t, abs=1e-18), pytest.approx(v)) for t, v in points]


# Ramp length

def test_ramp_from_slew_at_20_80_thresholds():
    assert Timeline(VDD).ramp(0.6 * NS) == pytest.approx(1.0 * NS)
    assert Timeline(VDD).ramp(0.06 * NS) == pytest.approx(0.1 * NS)


def test_ramp_from_slew_at_other_thresholds():
    assert Timeline(VDD, slew_span=0.8).ramp(0.6 * NS) == pytest.approx(0.75 * NS)


# Piecewise-linear points

def test_pwl_of_a_pulse():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.6 * NS)
    stimulus.edge("CLK", 5.0 * NS, 0, 0.3 * NS)
    expected = [(0.0, 0.0), (1.5 * NS, 0.0), (2.5 * NS, VDD), (4.75 * NS, VDD), (5.25 * NS, 0.0)]
    assert stimulus.pwl("CLK") == approx_points(expected)


def test_pwl_of_a_low_pulse():
    stimulus = timeline(RESET_B=1)
    stimulus.edge("RESET_B", 1.0 * NS, 0, 0.12 * NS)
    stimulus.edge("RESET_B", 1.5 * NS, 1, 0.12 * NS)
    expected = [(0.0, VDD), (0.9 * NS, VDD), (1.1 * NS, 0.0), (1.4 * NS, 0.0), (1.6 * NS, VDD)]
    assert stimulus.pwl("RESET_B") == approx_points(expected)


def test_pwl_of_a_still_pin():
    stimulus = timeline(D=1)
    assert stimulus.pwl("D") == [(0.0, VDD), (1e-9, VDD)]


def test_levels_and_last_time():
    stimulus = timeline(CLK=0, D=1)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.6 * NS)
    stimulus.edge("CLK", 5.0 * NS, 0, 0.3 * NS)
    assert stimulus.level("CLK", 1.9 * NS) == 0
    assert stimulus.level("CLK", 2.0 * NS) == 1
    assert stimulus.level("CLK", 6.0 * NS) == 0
    assert stimulus.level("CLK") == 0
    assert stimulus.level("D") == 1
    assert stimulus.last_time() == pytest.approx(5.25 * NS)


# Refused edges

def test_overlapping_edges_refused():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.6 * NS)
    with pytest.raises(StimulusError, match="overlap"):
        stimulus.edge("CLK", 3.0 * NS - 2 * TOUCH, 0, 0.6 * NS)


def test_edges_within_rounding_touch():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.6 * NS)
    stimulus.edge("CLK", 3.0 * NS - TOUCH / 2, 0, 0.6 * NS)
    assert len(stimulus.edges["CLK"]) == 2


def test_edges_just_apart_accepted():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.6 * NS)
    stimulus.edge("CLK", 3.0 * NS + 1e-15, 0, 0.6 * NS)
    assert stimulus.level("CLK") == 0


def test_overlap_uses_both_ramps():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.06 * NS)
    with pytest.raises(StimulusError, match="overlap"):
        stimulus.edge("CLK", 2.5 * NS, 0, 0.6 * NS)


def test_edge_to_present_level_refused():
    stimulus = timeline(CLK=0, D=1)
    with pytest.raises(StimulusError, match="already at 0"):
        stimulus.edge("CLK", 2.0 * NS, 0, 0.6 * NS)
    with pytest.raises(StimulusError, match="already at 1"):
        stimulus.edge("D", 2.0 * NS, 1, 0.6 * NS)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.6 * NS)
    with pytest.raises(StimulusError, match="already at 1"):
        stimulus.edge("CLK", 5.0 * NS, 1, 0.6 * NS)


def test_edge_starting_before_zero_refused():
    stimulus = timeline(CLK=0)
    with pytest.raises(StimulusError, match="before 0"):
        stimulus.edge("CLK", 0.5 * NS - 1e-15, 1, 0.6 * NS)
    with pytest.raises(StimulusError, match="before 0"):
        stimulus.edge("CLK", 0.1 * NS, 1, 0.6 * NS)


def test_edge_starting_just_after_zero_accepted():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 0.5 * NS + 1e-15, 1, 0.6 * NS)
    assert stimulus.pwl("CLK")[1][0] > 0.0


def test_out_of_order_edges_refused():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 5.0 * NS, 1, 0.6 * NS)
    with pytest.raises(StimulusError, match="time order"):
        stimulus.edge("CLK", 2.0 * NS, 0, 0.6 * NS)
    with pytest.raises(StimulusError, match="time order"):
        stimulus.edge("CLK", 5.0 * NS, 0, 0.6 * NS)


def test_edge_of_pin_without_initial_level_refused():
    stimulus = timeline(CLK=0)
    with pytest.raises(StimulusError, match="no initial level"):
        stimulus.edge("D", 2.0 * NS, 1, 0.6 * NS)


def test_set_after_edges_refused():
    stimulus = timeline(CLK=0)
    stimulus.edge("CLK", 2.0 * NS, 1, 0.6 * NS)
    with pytest.raises(StimulusError, match="already has edges"):
        stimulus.set("CLK", 1)


@pytest.mark.parametrize("slew", [0.0, -0.6 * NS])
def test_non_positive_slew_refused(slew):
    stimulus = timeline(CLK=0)
    with pytest.raises(StimulusError):
        stimulus.edge("CLK", 2.0 * NS, 1, slew)


@pytest.mark.parametrize("level", [2, -1])
def test_level_other_than_0_or_1_refused(level):
    stimulus = timeline(CLK=0)
    with pytest.raises(StimulusError):
        stimulus.edge("CLK", 2.0 * NS, level, 0.6 * NS)


# Drive

def test_drive_at_same_level_is_no_op():
    stimulus = timeline(D=1)
    stimulus.drive("D", 1, 2.0 * NS, 0.6 * NS)
    assert stimulus.edges.get("D", []) == []
    assert stimulus.pwl("D") == [(0.0, VDD), (1e-9, VDD)]


def test_drive_to_new_level_adds_edge():
    stimulus = timeline(D=1)
    stimulus.drive("D", 0, 2.0 * NS, 0.6 * NS)
    stimulus.drive("D", 0, 4.0 * NS, 0.6 * NS)
    assert len(stimulus.edges["D"]) == 1
    assert stimulus.level("D") == 0
