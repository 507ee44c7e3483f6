"""Surrogate model reader and the recorded-waveform family"""

import copy
import json

import numpy as np
import pytest

from aft_clock.surrogate.model import FORMAT, ModelError, check, read
from aft_clock.surrogate.predict import Family, PredictError

VDD = 1.8
PS = 1e-12


def small_model():
    dc = list(np.linspace(-0.25, 2.05, 5))
    ac = list(np.linspace(-0.25, 2.05, 4))
    square = lambda n: [[0.0] * n for _ in range(n)]
    return {
        "format": FORMAT, "cell": "nokit_cell", "corner": "tt", "vdd": VDD, "slew_span": 0.6,
        "thresholds": [0.2, 0.5, 0.8], "dc_axis": dc, "ac_axis": ac,
        "outputs": {"Q": {"vi": "a", "current": square(5), "miller_in": square(4), "miller_out": square(4),
                          "output": square(4), "gate": square(4)}},
        "drivers": {"d": {"vd": "b", "vi": "a", "current": square(5), "input": square(4), "coupling": square(4)}},
        "inputs": {},
        "arcs": {"A_Q_fall": {"output": "Q", "vd_is_pin": True, "input": None,
                              "states": [{"state": "s", "driver": "d", "family": []}]}}}


def test_small_model_passes():
    check(small_model())


@pytest.mark.parametrize("damage, message", [
    (lambda m: m.pop("arcs"), "has no arcs"),
    (lambda m: m.update(format="other"), "is not an"),
    (lambda m: m["outputs"]["Q"].pop("gate"), "has no gate table"),
    (lambda m: m["outputs"]["Q"]["miller_in"].pop(), "not a finite 4 by 4"),
    (lambda m: m["drivers"]["d"]["current"][2].__setitem__(2, float("nan")), "not a finite 5 by 5"),
    (lambda m: m["arcs"]["A_Q_fall"]["states"][0].update(driver="nokit"), "names driver nokit"),
    (lambda m: m["arcs"]["A_Q_fall"].update(output="Z"), "no output stage Z"),
    (lambda m: m["arcs"]["A_Q_fall"].update(vd_is_pin=False), "two or more recorded"),
])
def test_garbled_model_fails(damage, message):
    model = copy.deepcopy(small_model())
    damage(model)
    with pytest.raises(ModelError, match=message):
        check(model)


def test_model_file_missing_or_not_json_fails(tmp_path):
    with pytest.raises(ModelError, match="no surrogate model"):
        read(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text("{")
    with pytest.raises(ModelError, match="not JSON"):
        read(path)
    path.write_text(json.dumps(small_model()))
    assert read(path)["cell"] == "nokit_cell"


# Family: Vd selected by V1's transition and shifted to V1's 50% point

LAG = (300 * PS, 40 * PS)          # lag of Vd behind V1 = a + b ln(s / 10 ps)
WIDTH = (60 * PS, 15 * PS)         # Vd's 20%-80% time = c + d ln(s / 10 ps)
K = 2 * np.log(4)                  # a logistic edge's 20%-80% time is ln(16) / rate


def lag(s):
    return LAG[0] + LAG[1] * np.log(s / (10 * PS))


def width(s):
    return WIDTH[0] + WIDTH[1] * np.log(s / (10 * PS))


def logistic(t, middle, transition, rising=True):
    value = VDD * 0.5 * (1 + np.tanh(K * (t - middle) / transition / 2))
    return value if rising else VDD - value


def member(s, time):
    """V1 falls with 20%-80% time s, its 50% point at 0; Vd rises `lag` later."""
    return {"slew": 0.6 * s, "time": list(time), "v1": list(logistic(time, 0.0, s, rising=False)),
            "vd": list(logistic(time, lag(s), width(s)))}


TIME = np.linspace(-3e-9, 6e-9, 36001)
FIT = [10 * PS, 30 * PS, 100 * PS, 400 * PS, 1500 * PS]


def test_family_reproduces_an_unseen_transition_off_the_sample_times():
    family = Family([member(s, TIME) for s in FIT], VDD, 0.6)
    for s in (55 * PS, 1100 * PS):     # inside an inner and inside the last interval
        recorded = family.select(np.array([s]), np.array([0.0]))
        for t in (lag(s) - 0.37 * width(s), lag(s) + 0.113 * width(s), lag(s) + 1.9 * width(s)):
            value, _ = recorded(t)
            print("family: s %.0f ps, t %.1f ps: %.4f V against %.4f V" % (s / PS, t / PS, value[0],
                                                                          logistic(t, lag(s), width(s))))
            assert value[0] == pytest.approx(logistic(t, lag(s), width(s)), abs=2e-3)


def test_family_moves_with_the_v1_middle():
    family = Family([member(s, TIME) for s in FIT], VDD, 0.6)
    early = family.select(np.array([200 * PS]), np.array([0.0]))
    late = family.select(np.array([200 * PS]), np.array([37 * PS]))
    t = lag(200 * PS)
    assert late(t + 37 * PS)[0][0] == pytest.approx(early(t)[0][0], abs=1e-9)


def test_family_refuses_a_transition_it_never_recorded():
    family = Family([member(s, TIME) for s in FIT], VDD, 0.6)
    with pytest.raises(PredictError, match="outside the recorded"):
        family.select(np.array([1600 * PS]), np.array([0.0]))
    with pytest.raises(PredictError, match="outside the recorded"):
        family.select(np.array([9.8 * PS]), np.array([0.0]))
    fastest = family.select(np.array([10 * PS]), np.array([0.0]))
    saturated = family.select(np.array([9.95 * PS]), np.array([0.0]))
    assert saturated(lag(10 * PS))[0][0] == pytest.approx(fastest(lag(10 * PS))[0][0])


def test_family_takes_a_slowest_transition_off_by_rounding():
    # the input stage solved for one point gave 263.78 ps where the table batch recorded 263.7 ps
    family = Family([member(s, TIME) for s in FIT], VDD, 0.6)
    slowest = family.select(np.array([1500 * PS]), np.array([0.0]))
    rounded = family.select(np.array([1500.3 * PS]), np.array([0.0]))
    assert rounded(lag(1500 * PS))[0][0] == pytest.approx(slowest(lag(1500 * PS))[0][0], abs=1e-6)
    with pytest.raises(PredictError, match="outside the recorded"):
        family.select(np.array([1501.8 * PS]), np.array([0.0]))


def test_family_of_one_recording_or_of_equal_transitions_fails():
    with pytest.raises(PredictError, match="two or more"):
        Family([member(FIT[0], TIME)], VDD, 0.6)
    with pytest.raises(PredictError, match="do not differ"):
        Family([member(FIT[0], TIME), member(FIT[0], TIME)], VDD, 0.6)


# Input waveform files of aft-clock predict

def test_waveform_file_reads_time_and_voltage(tmp_path):
    from aft_clock.surrogate.predict import read_waveform
    path = tmp_path / "clock.txt"
    path.write_text("# a clock edge\n0 0\n1e-10, 0.9\n2e-10 1.8  # top\n")
    times, volts = read_waveform(path)
    assert list(times) == [0.0, 1e-10, 2e-10] and list(volts) == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("text", ["0 0\n1e-10\n", "0 0\n1e-10 high\n", "0 0 0\n"])
def test_garbled_waveform_file_fails(tmp_path, text):
    from aft_clock.surrogate.predict import read_waveform
    path = tmp_path / "clock.txt"
    path.write_text(text)
    with pytest.raises(PredictError, match="is not a time and a voltage"):
        read_waveform(path)


def test_missing_waveform_file_fails(tmp_path):
    from aft_clock.surrogate.predict import read_waveform
    with pytest.raises(PredictError, match="no waveform file"):
        read_waveform(tmp_path / "none.txt")
