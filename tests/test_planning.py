"""Constraint job plans and their fingerprint"""

import dataclasses
from pathlib import Path

import pytest

from aft_clock import planning
from aft_clock.benches import constraint
from aft_clock.planning import ConstraintPlan, Job

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfbbp_1"
EQUATION = str(ROOT / "cells" / (CELL + ".eqn"))
FIXTURE = str(ROOT / "tests" / "fixtures" / (CELL + ".extracted.spice"))


@pytest.fixture(scope="module")
def context():
    return planning.Context(EQUATION, "tt", FIXTURE)


def setup_job(tmp_path, **fields):
    base = dict(kind="constraint", cell_path=EQUATION, corner="tt", netlist=FIXTURE, check=0, edge="rise",
                folder=str(tmp_path / "run" / "setup"))
    base.update(fields)
    return Job(**base)


def test_every_plan_attribute_enters_its_fields(context, tmp_path):
    plan = context.plan(setup_job(tmp_path))
    first = plan.fields()
    class OtherPlanner(constraint.Planner):
        pass

    other_planner = OtherPlanner(context.bench, context.cell, context.element, context.fast, plan.load_pf)
    changes = {"table": context.table(0, "fall"), "storage": "a_1429_21", "load_pf": 2 * plan.load_pf,
               "fast": 2 * plan.fast, "refine": not plan.refine, "planner": other_planner}
    assert set(changes) == {field.name for field in dataclasses.fields(ConstraintPlan)}
    for name, value in changes.items():
        print("plan with another", name)
        assert dataclasses.replace(plan, **{name: value}).fields() != first, name


@pytest.mark.parametrize("name", ["PUSHOUT", "REACH", "HOLD", "RESOLUTION", "SCAN_FRACTION", "AFTER",
                                  "REFINE_LEVELS", "REFINE_SECONDS", "GRID_REFINE_SECONDS"])
def test_every_criterion_enters_the_fields(context, tmp_path, monkeypatch, name):
    plan = context.plan(setup_job(tmp_path))
    first = plan.fields()
    monkeypatch.setattr(constraint, name, getattr(constraint, name) * 2)
    print("criterion", name, "doubled")
    assert plan.fields() != first


def test_every_job_field_changes_the_stamp(context, tmp_path):
    job = setup_job(tmp_path)
    first = context.stamp(job)
    changed = {"kind": dict(kind="between", points=((0.01, 0.5), (0.01, 0.5))), "check": dict(check=1),
               "edge": dict(edge="fall")}
    for name, fields in changed.items():
        print("job with another", name)
        assert context.stamp(setup_job(tmp_path, **fields)) != first, name
    plain = planning.Context(EQUATION, "tt")
    print("job on the kit's plain netlist")
    assert plain.stamp(setup_job(tmp_path, netlist=""))["deck_hash"] != first["deck_hash"]
    other = planning.Context(str(ROOT / "cells" / "sky130_fd_sc_hd__dfrtp_4.eqn"), "tt")
    print("job of another cell")
    assert other.stamp(setup_job(tmp_path, cell_path=other.cell_path, netlist=""))["equation_file"] \
        != first["equation_file"]


def test_only_constraint_jobs_have_a_plan(context, tmp_path):
    with pytest.raises(planning.CharacterizeError, match="is no constraint job"):
        context.plan(setup_job(tmp_path, kind="direct", arc="CLK_Q_rise"))


def test_assertion_slews_enter_the_fields(context, tmp_path):
    removal = [n for n, check in enumerate(context.checks) if check.kind == "removal"][0]
    plan = context.plan(setup_job(tmp_path, check=removal))
    first = plan.fields()
    print("histories", first["histories"])
    faster = context.kind.planner(context.bench, context.cell, context.element, context.fast, plan.load_pf,
                                  context.constraint_transitions[-2])
    assert dataclasses.replace(plan, planner=faster).fields()["histories"] != first["histories"]
