"""Surrogate tables on the kit's grid"""

from dataclasses import dataclass, field

import numpy as np
import pytest

from aft_clock.characterize import CharacterizeError, surrogate_grid
from aft_clock.surrogate.model import ModelError

PS = 1e-12
NS = 1e-9
TRANSITIONS = [0.01 * NS, 0.5 * NS, 1.5 * NS]
LOADS = [0.002, 0.2]                # pF


@dataclass
class State:
    name: str
    levels: dict = field(default_factory=dict)

    def label(self):
        return self.name


@dataclass
class Arc:
    states: list

    def name(self):
        return "CLK_Q_rise"


def straight(offset):
    """Delay and transition (s) straight in transition and load, `offset` apart between states."""
    return lambda t, load: (offset + 50 * PS + 0.2 * t + 1 * NS * load, 20 * PS + 0.1 * t + 3 * NS * load)


def kinked(t, load):
    """Delay flat up to 0.9 ns and rising past it, so the middles of 0.5 to 1.5 ns miss."""
    return 100 * PS + 0.5 * max(0.0, t - 0.9 * NS) + 1 * NS * load, 20 * PS + 3 * NS * load


class StubPredictor:
    """Stands in for a surrogate predictor with a made-up formula per state label."""

    def __init__(self, formulas, vd_is_pin=True, garble=None):
        self.formulas = formulas
        self.arc = {"vd_is_pin": vd_is_pin}
        self.table_seconds = None
        self.garble = garble
        self.keyed = []

    def state(self, label):
        return {"state": label}

    def family(self, state):
        self.keyed.append(state["state"])

    def points(self, transitions, loads_pf, state=None):
        if state not in self.formulas:
            raise ModelError("the stub has no state %r" % state)
        pairs = [self.formulas[state](t, load) for t, load in zip(transitions, loads_pf)]
        delay, transition = np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])
        return (delay, transition) if self.garble is None else self.garble(delay, transition)


def as_ps(rows):
    return [[round(value / PS, 6) for value in row] for row in rows]


@pytest.mark.parametrize("vd_is_pin", [True, False])
@pytest.mark.parametrize("order", [["D=0", "D=1"], ["D=1", "D=0"]], ids=["listed", "reversed"])
def test_straight_tables_keep_the_grid_and_follow_the_state_order(vd_is_pin, order):
    print("surrogate grid: states %s, vd_is_pin %s" % (order, vd_is_pin))
    predictor = StubPredictor({"D=0": straight(0.0), "D=1": straight(7 * PS)}, vd_is_pin)
    arc = Arc([State(label, {"D": int(label[-1])}) for label in order])
    grid, added, per_state = surrogate_grid(predictor, arc, TRANSITIONS, LOADS)
    assert grid == TRANSITIONS and added == []
    assert [row["state"] for row in per_state] == order
    assert predictor.keyed == ([] if vd_is_pin else order)
    assert predictor.table_seconds is not None
    expected = {"D=0": ([[54.0, 252.0], [152.0, 350.0], [352.0, 550.0]],
                        [[27.0, 621.0], [76.0, 670.0], [176.0, 770.0]]),
                "D=1": ([[61.0, 259.0], [159.0, 357.0], [359.0, 557.0]],
                        [[27.0, 621.0], [76.0, 670.0], [176.0, 770.0]])}
    for row in per_state:
        print("surrogate grid: %s delay %s ps" % (row["state"], as_ps(row["delay"])))
        assert row["levels"] == {"D": int(row["state"][-1])}

        # rows by transition, columns by load
        assert as_ps(row["delay"]) == expected[row["state"]][0]
        assert as_ps(row["transition"]) == expected[row["state"]][1]


def test_kink_adds_middles_to_every_state():
    print("surrogate grid: a kink at 0.9 ns in one state adds 1.0 and 0.75 ns to both")
    predictor = StubPredictor({"kinked": kinked, "straight": straight(0.0)})
    grid, added, per_state = surrogate_grid(predictor, Arc([State("kinked"), State("straight")]), TRANSITIONS, LOADS)
    assert [round(t / NS, 6) for t in grid] == [0.01, 0.5, 0.75, 1.0, 1.5]
    assert [round(t / NS, 6) for t in added] == [0.75, 1.0]
    kinked_rows, straight_rows = per_state
    assert as_ps(kinked_rows["delay"]) == [[102.0, 300.0], [102.0, 300.0], [102.0, 300.0], [152.0, 350.0],
                                           [402.0, 600.0]]
    assert as_ps(straight_rows["delay"]) == [[54.0, 252.0], [152.0, 350.0], [202.0, 400.0], [252.0, 450.0],
                                             [352.0, 550.0]]


def test_state_the_predictor_lacks_fails():
    print("surrogate grid: an arc state that the predictor does not hold")
    predictor = StubPredictor({"D=0": straight(0.0)})
    with pytest.raises(ModelError, match="no state 'D=1'"):
        surrogate_grid(predictor, Arc([State("D=0"), State("D=1")]), TRANSITIONS, LOADS)


def test_predictions_of_the_wrong_size_fail():
    print("surrogate grid: one prediction fewer than the points asked for")
    predictor = StubPredictor({"D=0": straight(0.0)}, garble=lambda delay, transition: (delay[:-1], transition[:-1]))
    with pytest.raises(ValueError):
        surrogate_grid(predictor, Arc([State("D=0")]), TRANSITIONS, LOADS)


def not_a_number(delay, transition):
    delay = delay.copy()
    delay[-1] = np.nan
    return delay, transition


def test_prediction_that_is_not_a_number_fails():
    print("surrogate grid: the last delay of every table the stub returns is not a number")
    predictor = StubPredictor({"D=0": straight(0.0)}, garble=not_a_number)
    with pytest.raises(CharacterizeError):
        surrogate_grid(predictor, Arc([State("D=0")]), TRANSITIONS, LOADS)


def test_empty_transition_grid_fails():
    print("surrogate grid: no transitions")
    predictor = StubPredictor({"D=0": straight(0.0)})
    with pytest.raises(CharacterizeError):
        surrogate_grid(predictor, Arc([State("D=0")]), [], LOADS)
