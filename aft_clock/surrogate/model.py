"""Surrogate model builder and reader"""

import json
from pathlib import Path

import numpy as np

from aft_clock.surrogate import SurrogateError
from aft_clock.surrogate.interpolate import Bicubic, TableError

FORMAT = "aft-clock surrogate 1"
OUTPUT_CAPACITANCES = ("miller_in", "miller_out", "output", "gate")


class ModelError(SurrogateError):
    pass


def _caps(capacitance, first, second):
    """C[x][y] tables of a session's capacitance block, F."""
    try:
        return {(x, y): np.array(capacitance["%s,%s" % (x, y)], dtype=float)
                for x in (first, second) for y in (first, second)}
    except KeyError as error:
        raise ModelError("the session has no capacitance %s" % error) from None


def build(data):
    """Model tables from a fit session's DC currents, AC capacitances and recordings."""
    dc = np.array(data["dc_axis"], dtype=float)
    ac = np.array(data["ac_axis"], dtype=float)
    model = {"format": FORMAT, "cell": data["cell"], "corner": data["corner"], "vdd": data["vdd"],
             "slew_span": data["slew_span"], "thresholds": data["thresholds"],
             "dc_axis": dc.tolist(), "ac_axis": ac.tolist(), "outputs": {}, "drivers": {}, "inputs": {},
             "arcs": {}}

    # Output stages. Vi's own capacitance changes with Vo by more than its Miller part (an
    # output device's gate charge follows its channel), so the output grid keeps that share as
    # the gate table, Cg = C[vi][vi] - Cm over (Vi, Vo).
    own = {}
    for output, stage in data["outputs"].items():
        vi = stage["vi"]
        caps = _caps(stage["capacitance"], vi, output)
        miller_in = -caps[(vi, output)]
        miller_out = -caps[(output, vi)]
        model["outputs"][output] = {
            "vi": vi, "current": stage["current"], "miller_in": miller_in.tolist(),
            "miller_out": miller_out.tolist(), "output": (caps[(output, output)] - miller_out).tolist(),
            "gate": (caps[(vi, vi)] - miller_in).tolist()}
        own[output] = Bicubic(ac, ac, caps[(vi, vi)][None], ["own"], ("vi", "vo"), "own capacitance of %s" % vi)

    # Driver stages: Ci is what the driver's grid adds to Vi's own capacitance at the output
    # level it was measured at, after Cd, so that Ci + Cg + Cm + Cd gives Vi's capacitance
    for key, stage in data["drivers"].items():
        vd, vi, output = stage["vd"], stage["vi"], stage["output"]
        caps = _caps(stage["capacitance"], vd, vi)
        coupling = -caps[(vi, vd)]
        held = np.full(ac.size, float(stage["output_level"]))
        at_output_level = own[output](ac, held)[0][0]
        model["drivers"][key] = {
            "vd": vd, "vi": vi, "output": output, "levels": stage["levels"], "current": stage["current"],
            "input": (caps[(vi, vi)] - coupling - at_output_level).tolist(), "coupling": coupling.tolist()}

    # Input stages
    for key, stage in data["inputs"].items():
        pin, v1 = stage["pin"], stage["v1"]
        caps = _caps(stage["capacitance"], pin, v1)
        coupling = -caps[(v1, pin)]
        model["inputs"][key] = {"pin": pin, "v1": v1, "current": stage["current"],
                                "input": (caps[(v1, v1)] - coupling).tolist(), "coupling": coupling.tolist()}

    # Arcs
    for name, arc in data["arcs"].items():
        states = []
        for group in arc["states"]:
            first = group["records"][0]
            before = first["before"]
            states.append({
                "state": group["state"], "levels": group["levels"], "driver": group["driver"],
                "start": {"vd": _level(before, arc["vd"]), "vi": _level(before, arc["vi"]),
                          "vo": _level(before, arc["output"])},
                "family": [] if arc["vd_is_pin"] else [_member(record, arc) for record in group["records"]]})
        model["arcs"][name] = {
            "output": arc["output"], "related_pin": arc["related_pin"], "output_edge": arc["output_edge"],
            "related_edge": arc["related_edge"], "timing_type": arc["timing_type"], "vd": arc["vd"],
            "vi": arc["vi"], "v1": arc["v1"], "vd_is_pin": arc["vd_is_pin"], "input": arc.get("input"),
            "reference_load": arc["reference_load"], "states": states,
            "load_check": [_member(record, arc) for record in arc["load_check"]]}
    return model


def _level(before, net):
    for name in ("v(%s)" % net.lower(), "v(xdut.%s)" % net.lower()):
        if name in before:
            return before[name]
    raise ModelError("the recording holds no level of %s" % net)


def _member(record, arc):
    """One recorded waveform of Vd and V1 against time from the related edge's 50% point."""
    waves = record["waves"]

    def wave(net):
        for name in ("v(xdut.%s)" % net.lower(), "v(%s)" % net.lower()):
            if name in waves:
                return waves[name]
        raise ModelError("the recording holds no waveform of %s" % net)

    member = {"slew": record["slew"], "load": record["load"], "delay": record["delay"],
              "transition": record["transition"], "time": record["time"], "vd": wave(arc["vd"])}
    if arc["v1"]:
        member["v1"] = wave(arc["v1"])
    return member


def write(model, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model))
    return path


def read(path):
    """A model file, checked for every table the predictor needs."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("no surrogate model %s" % path)
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError("%s is not JSON: %s" % (path, error)) from None
    check(model, str(path))
    return model


def check(model, where="the model"):
    if not isinstance(model, dict) or model.get("format") != FORMAT:
        raise ModelError("%s is not an %s model" % (where, FORMAT))
    for key in ("cell", "corner", "vdd", "slew_span", "thresholds", "dc_axis", "ac_axis", "outputs", "drivers",
                "inputs", "arcs"):
        if key not in model:
            raise ModelError("%s has no %s" % (where, key))
    dc, ac = len(model["dc_axis"]), len(model["ac_axis"])
    shapes = {"current": (dc, dc), "miller_in": (ac, ac), "miller_out": (ac, ac), "output": (ac, ac),
              "gate": (ac, ac), "input": (ac, ac), "coupling": (ac, ac)}
    for group, names in (("outputs", ("current", "miller_in", "miller_out", "output", "gate")),
                         ("drivers", ("current", "input", "coupling")),
                         ("inputs", ("current", "input", "coupling"))):
        for key, stage in model[group].items():
            for name in names:
                if name not in stage:
                    raise ModelError("%s: %s %s has no %s table" % (where, group, key, name))
                values = np.array(stage[name], dtype=float)
                if values.shape != shapes[name] or not np.all(np.isfinite(values)):
                    raise ModelError("%s: %s table of %s %s is not a finite %d by %d table"
                                     % (where, name, group, key, *shapes[name]))
    for name, arc in model["arcs"].items():
        if arc["output"] not in model["outputs"]:
            raise ModelError("%s: arc %s has no output stage %s" % (where, name, arc["output"]))
        if not arc["states"]:
            raise ModelError("%s: arc %s has no state" % (where, name))
        for state in arc["states"]:
            if state["driver"] not in model["drivers"]:
                raise ModelError("%s: arc %s names driver %s, which the model lacks" % (where, name, state["driver"]))
            if not arc["vd_is_pin"] and len(state["family"]) < 2:
                raise ModelError("%s: arc %s needs two or more recorded waveforms" % (where, name))
        if not arc["vd_is_pin"] and arc["input"] not in model["inputs"]:
            raise ModelError("%s: arc %s names input stage %s, which the model lacks" % (where, name, arc["input"]))


def tables(model):
    """Bicubic table sets of every stage, by role and key."""
    dc = np.array(model["dc_axis"])
    ac = np.array(model["ac_axis"])
    try:
        sets = {"outputs": {}, "drivers": {}, "inputs": {}}
        for output, stage in model["outputs"].items():
            sets["outputs"][output] = [
                Bicubic(dc, dc, np.array(stage["current"])[None], ["current"], ("vi", "vo"), "output " + output),
                Bicubic(ac, ac, np.array([stage[n] for n in OUTPUT_CAPACITANCES]),
                        list(OUTPUT_CAPACITANCES), ("vi", "vo"), "output capacitances " + output)]
        for key, stage in model["drivers"].items():
            sets["drivers"][key] = [
                Bicubic(dc, dc, np.array(stage["current"])[None], ["current"], ("vd", "vi"), "driver " + key),
                Bicubic(ac, ac, np.array([stage["input"], stage["coupling"]]), ["input", "coupling"],
                        ("vd", "vi"), "driver capacitances " + key)]
        for key, stage in model["inputs"].items():
            sets["inputs"][key] = [
                Bicubic(dc, dc, np.array(stage["current"])[None], ["current"], ("vin", "v1"), "input " + key),
                Bicubic(ac, ac, np.array([stage["input"], stage["coupling"]]), ["input", "coupling"],
                        ("vin", "v1"), "input capacitances " + key)]
    except TableError as error:
        raise ModelError("a table of the model is unusable: %s" % error) from None
    return sets
