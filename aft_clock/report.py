"""Characterisation report"""

import json
from pathlib import Path

from aft_clock import left_out, overrides
from aft_clock.characterize import CONSTRAINT_TABLE, CharacterizeError, measurement_path
from aft_clock.dominance import VERILOG, applicable, describe
from aft_clock.equations import read_cell
from aft_clock.liberty import CRITERION


def table_text(index_1, index_2, values, axes="transition (ns) \\ load (pF)", unit="ps", scale=1000.0):
    """Markdown table of a 2-D or 1-D grid in ps."""
    if index_2 is None:
        lines = ["| related transition (ns) | value (%s) |" % unit, "|---|---|"]
        for transition, value in zip(index_1, values):
            lines.append("| %.4g | %.1f |" % (transition, value * scale))
        return "\n".join(lines)
    header = "| %s | " % axes + " | ".join("%.4g" % v for v in index_2) + " |"
    lines = [header, "|---" * (len(index_2) + 1) + "|"]
    for transition, row in zip(index_1, values):
        lines.append("| %.4g | " % transition + " | ".join("%.1f" % (v * scale) for v in row) + " |")
    return "\n".join(lines)


def usage_rows(results):
    """ngspice processes, analyses and CPU seconds by job kind."""
    rows = {}
    for result in results:
        kind = result["kind"]
        if kind == "constraint" and result.get("timing_type") == "min_pulse_width":
            kind = "pulse"
        if result.get("committed"):
            kind += " (committed file)"
        row = rows.setdefault(kind, {"processes": 0, "tran": 0, "cpu_seconds": 0.0, "cached": 0})
        usage = result["usage"]
        row["processes"] += usage["processes"]
        row["tran"] += usage["analyses"].get("tran", 0)
        row["cpu_seconds"] += usage["cpu_seconds"]
        row["cached"] += 1 if result.get("cached") else 0
    return rows


def kit_medians(signoff_report):
    """Median error per class against the kit's tables, from signoff's report.json."""
    path = Path(signoff_report)
    if not path.is_file():
        raise CharacterizeError("no sign-off report %s; run signoff first" % path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterizeError("%s is not JSON: %s" % (path, error)) from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CharacterizeError("%s has no figures" % path)
    medians = {name: value for name, value in figures.items() if name.startswith("kit_median")}
    if not medians:
        raise CharacterizeError("%s has no kit median figure" % path)
    return medians, report.get("verdict")


def add_usage(*usages):
    total = {"processes": 0, "analyses": {}, "cpu_seconds": 0.0}
    for usage in usages:
        total["processes"] += usage["processes"]
        total["cpu_seconds"] += usage["cpu_seconds"]
        for kind, count in usage["analyses"].items():
            total["analyses"][kind] = total["analyses"].get(kind, 0) + count
    return total


def surrogate_count(results, study_usage):
    """ngspice analyses by kind and CPU seconds of the surrogate (its fit session and the study's
    qualifying runs) and of a direct sweep of the same tables, which is the measured direct sweep
    of the count arc scaled by the number of tables; and the solver's time for that arc's table
    against ngspice's for the same transients."""
    sessions = [r for r in results if r["kind"] == "surrogate"]
    references = [r for r in results if r["kind"] == "reference"]
    written = [r for r in results if r["kind"] == "surrogate_arc"]
    if len(sessions) != 1 or len(references) != 1:
        raise CharacterizeError("the count needs one fit session and one reference sweep, not %d and %d"
                                % (len(sessions), len(references)))
    reference = references[0]
    points = len(reference["index_1"]) * len(reference["index_2"])
    transients = reference["usage"]["analyses"].get("tran", 0)
    if transients < points:
        raise CharacterizeError("the reference sweep of %s ran %d transients for %d grid points"
                                % (reference["arc"], transients, points))
    solved = [r for r in written if r["arc"] == reference["arc"]]
    if len(solved) != 1:
        raise CharacterizeError("the surrogate wrote no table of the count arc %s" % reference["arc"])
    tables = sum(len(r["states"]) for r in written)
    surrogate = add_usage(sessions[0]["usage"], study_usage)
    direct = {"processes": tables * reference["usage"]["processes"], "analyses": {"tran": tables * transients},
              "cpu_seconds": tables * reference["usage"]["cpu_seconds"]}
    solver = solved[0]["solver"]["table_cpu_seconds"]
    return {"tables": tables, "reference_arc": reference["arc"], "reference_transients": transients,
            "session": sessions[0]["usage"], "session_expected": sessions[0].get("session", {}).get("expected_analyses"),
            "reference_points": points,
            "reference_cpu_seconds": reference["usage"]["cpu_seconds"], "surrogate": surrogate, "direct": direct,
            "cpu_ratio": direct["cpu_seconds"] / surrogate["cpu_seconds"],
            "analyses_ratio": sum(direct["analyses"].values()) / sum(surrogate["analyses"].values()),
            "solver_cpu_seconds": solver, "solver_speedup": reference["usage"]["cpu_seconds"] / solver,
            "reference_cached": bool(reference.get("cached"))}


def count_section(cell, results, usage):
    """The count of a cell with a fit session; a cell without a count arc is named as not
    counted, and a reference sweep without a fit session is an error."""
    kinds = [r["kind"] for r in results]
    if "surrogate" not in kinds:
        if "reference" in kinds:
            raise CharacterizeError("%s has a reference sweep but no fit session to count it against" % cell)
        return []
    if "reference" not in kinds:
        return uncounted_lines(cell)
    return count_lines(cell, surrogate_count(results, usage))


def uncounted_lines(cell):
    """A cell whose settings name no count arc runs no direct sweep of a surrogate table."""
    return ["### Surrogate against the direct sweep", "",
            "%s is not counted: its settings name no count arc, so no direct sweep of one of its surrogate "
            "tables ran to compare with its fit session." % cell, ""]


def count_lines(cell, count):
    kinds = ("dc", "ac", "tran")

    def row(name, usage):
        return "| %s | %s | %.1f |" % (name, " | ".join(str(usage["analyses"].get(kind, 0)) for kind in kinds),
                                       usage["cpu_seconds"])

    return ["### Surrogate against the direct sweep", "",
            "The direct side is measured, not run in full: CI sweeps %s of %s directly (%d grid points, "
            "%d transients with the windows that had to be doubled, %.1f CPU seconds) and scales that by "
            "the %d tables that the surrogate writes."
            % (count["reference_arc"], cell, count["reference_points"], count["reference_transients"],
               count["reference_cpu_seconds"], count["tables"]), "",
            "| flow | DC sweeps | AC analyses | transients | ngspice CPU seconds |", "|---|---|---|---|---|",
            row("surrogate fit session", count["session"]),
            row("surrogate (fit session and the study's qualifying runs)", count["surrogate"]),
            row("direct sweep of the same tables (scaled)", count["direct"]), "",
            "The plan of the fit session counts %s analyses without window doublings. "
            "CPU seconds, direct over surrogate: %.2f. Analyses of every kind, direct over surrogate: %.2f. "
            "The solver took %.3f CPU seconds for the %s table, %.0f times less than ngspice's %d transients "
            "of the same table %s." % (", ".join("%s %s" % (n, k) for k, n in
                                                 sorted((count["session_expected"] or {}).items())),
                                       count["cpu_ratio"], count["analyses_ratio"],
                                       count["solver_cpu_seconds"], count["reference_arc"],
                                       count["solver_speedup"], count["reference_transients"],
                                       "in an earlier run, whose result this run took from the cache, so the two "
                                       "were not measured side by side" if count.get("reference_cached")
                                       else "in this run"), ""]


DOMINANCE_KEYS = ("agrees", "silicon", "equation", "liberty", "set_reset_active", "clear_preset_var1",
                  "clear_preset_var2", "message", "netlist")


def read_dominance(path, corner):
    """Results of the dominance check by cell, or None when the check wrote no file."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterizeError("%s is not JSON: %s" % (path, error)) from None
    results = figures.get("cells") if isinstance(figures, dict) else None
    if not isinstance(results, list):
        raise CharacterizeError("%s has no list of cells" % path)
    if figures.get("corner") != corner:
        raise CharacterizeError("%s is of corner %r, not %s" % (path, figures.get("corner"), corner))

    found = {}
    for number, result in enumerate(results, 1):
        where = "%s: cell %d" % (path, number)
        if not isinstance(result, dict) or not isinstance(result.get("cell"), str) or not result["cell"]:
            raise CharacterizeError("%s has no cell name" % where)
        if type(result.get("applicable")) is not bool:
            raise CharacterizeError("%s (%s) does not say whether the check applies" % (where, result["cell"]))
        if result["applicable"]:
            missing = [key for key in DOMINANCE_KEYS if key not in result]
            if missing or type(result["agrees"]) is not bool:
                raise CharacterizeError("%s (%s) lacks %s" % (where, result["cell"],
                                                              ", ".join(missing) or "a true or false agrees"))
            if not result["agrees"] and not result["message"]:
                raise CharacterizeError("%s (%s) disagrees with no message" % (where, result["cell"]))
        if result["cell"] in found:
            raise CharacterizeError("%s holds %s twice" % (path, result["cell"]))
        found[result["cell"]] = result
    return found


def dominance_lines(cells, results, source):
    """One paragraph per cell on the dominance check: nothing to do without a set and reset
    pair, else the check's result from its file."""
    lines = ["## Set and reset dominance", ""]
    for cell in cells:
        result = None if results is None else results.get(cell.name)
        if not applicable(cell):
            if result is not None and result["applicable"]:
                raise CharacterizeError("%s holds a dominance result of %s, which has no set and reset pair"
                                        % (source, cell.name))
            lines += ["%s has no set and reset pair, so the dominance check has nothing to do for it."
                      % cell.name, ""]
            continue
        if results is None:
            lines += ["%s is absent, so this report does not show the dominance check of %s. Run "
                      "`make dominance` before the report to include it." % (source, cell.name), ""]
            continue
        if result is None:
            lines += ["%s does not hold %s, so this report does not show its dominance check."
                      % (source, cell.name), ""]
            continue
        if not result["applicable"]:
            raise CharacterizeError("%s says that %s has no set and reset pair, but its equation file gives both"
                                    % (source, cell.name))
        if not result["agrees"]:
            lines += ["The dominance check of %s failed. %s" % (cell.name, result["message"]), ""]
            continue
        text = ("With set and reset both asserted, %s reads %s in ngspice (%s netlist), as SET_RESET_ACTIVE = %s "
                "in the equation file (%s) and clear_preset_var1 %s and clear_preset_var2 %s in the library (%s) "
                "give. %s%s." % (cell.name, describe(result["silicon"]), result["netlist"],
                                 result["set_reset_active"], describe(result["equation"]),
                                 result["clear_preset_var1"], result["clear_preset_var2"],
                                 describe(result["liberty"]), VERILOG[:1].upper(), VERILOG[1:]))
        if result.get("note"):
            text += " Note that %s." % result["note"]
        lines += [text, ""]
    return lines


def replacements(measurement, equation_path):
    """The tables that the override file beside an equation file replaces in the library."""
    if not overrides.override_path(equation_path).is_file():
        return []
    _, dropped = left_out.apply(measurement["record"], left_out.read())
    return overrides.apply_beside(measurement["record"], equation_path, dropped)[1]


def replacement_lines(replaced, cells):
    lines = ["## Tables replaced by override files", ""]
    if not replaced:
        return lines + ["No override file lies beside the equation files of this report, so every constraint "
                        "table that the library holds for %s comes from aft-clock's own ngspice runs."
                        % ", ".join(cell.name for cell in cells), ""]
    lines += ["These tables are written from an override file, not measured by aft-clock. The medians are "
              "taken over the table's points.", "",
              "| group | table | override line | measured median (ps) | written median (ps) |",
              "|---|---|---|---|---|"]
    for replacement in replaced:
        group = "%s %s of %s against %s%s" % (replacement.cell, replacement.timing_type, replacement.pin,
                                             replacement.related_pin,
                                             " when %s" % replacement.when if replacement.when else "")
        # escape the OR operator, which would end a cell of the table
        lines.append("| %s | %s | %s line %d: `%s` | %.1f | %.1f |" % (
            group.replace("|", "\\|"), replacement.table, replacement.path, replacement.override.line,
            replacement.override.text().replace("|", "\\|"), overrides.median(replacement.old) * 1000,
            overrides.median(replacement.new) * 1000))
    return lines + [""]


def write_report(cell_paths, corner, build="build", signoff_report=None):
    measurements = []
    cells = []
    replaced = []
    for path in cell_paths:
        cells.append(read_cell(path))
        name = cells[-1].name
        source = measurement_path(build, corner, name)
        if not source.is_file():
            raise CharacterizeError("no measurement file %s" % source)
        measurements.append(json.loads(source.read_text()))
        replaced += replacements(measurements[-1], path)

    lines = ["# aft-clock report, corner %s" % corner, ""]
    lines += ["Made by `aft-clock report` from the measurement files in build/meas/%s and the "
              "sign-off report %s." % (corner, signoff_report), ""]
    lines += ["## Pushout criterion", "", CRITERION, ""]

    total = []
    for measurement in measurements:
        results = measurement["results"]
        total += results
        lines += ["## %s (%s netlist)" % (measurement["cell"], measurement["netlist"]), ""]
        lines += ["Generated by `%s`." % measurement["generated_by"], ""]
        record = measurement["record"]
        lines += ["### Pin capacitance", "", "| pin | rise (fF) | fall (fF) |", "|---|---|---|"]
        for pin in record["pins"]:
            if pin["direction"] == "input":
                lines.append("| %s | %.3f | %.3f |" % (pin["name"], pin["rise_capacitance"] * 1000,
                                                       pin["fall_capacitance"] * 1000))
        lines.append("")
        for result in (r for r in results if r["kind"] in ("direct", "surrogate_arc")):
            source = "the surrogate" if result["kind"] == "surrogate_arc" else "the direct sweep"
            lines += ["### %s to %s, output %s (%s), from %s" % (result["related_pin"], result["output"],
                                                                 result["output_edge"], result["timing_type"],
                                                                 source), ""]
            if result["added_transitions"]:
                lines += ["Grid points added to the transition axis, where linear interpolation missed the "
                          "middle of an interval by more than half the arc bound: %s ns."
                          % ", ".join("%.4g" % t for t in result["added_transitions"]), ""]
            lines += ["Rows are input transitions, columns output loads (pF). %d side states were swept "
                      "in %d groups that agree within 5%% or 2 ps, and each group's slowest state is "
                      "written." % (len(result["states"]), len(result["groups"])), ""]
            for group in result["groups"]:
                lines += ["Group %s (%s):" % (group["when"] or "of every state", ", ".join(group["states"])), ""]
                lines += ["Delay (ps):", "", table_text(result["index_1"], result["index_2"], group["delay"]), ""]
                lines += ["Transition (ps):", "",
                          table_text(result["index_1"], result["index_2"], group["transition"]), ""]
        for result in (r for r in results if r["kind"] == "constraint"):
            lines += ["### %s of %s against %s, %s" % (result["timing_type"], result["pin"],
                                                        result["related_pin"], result["edge"]), ""]
            states = ", ".join(result["states"])
            lines += ["States bisected: %s. Condition: %s. %d transients." % (
                states, result["when"] or "none", result["trials"]), ""]
            dropped = [entry for entry in left_out.read() if entry.matches(measurement["cell"], result)]
            if dropped:
                lines += ["Left out of the library; it stands on signoff/pending as %s." % dropped[0].row, ""]
            if result.get("committed"):
                lines += ["Taken from %s, made by `%s`; every deck hash matched." % (result["committed"],
                                                                                 result["command"]), ""]
            if result.get("added_transitions"):
                lines += ["Grid points added to the kit's related transitions: %s ns."
                          % ", ".join("%.4g" % t for t in result["added_transitions"]), ""]
            if result.get("added_constrained"):
                lines += ["Grid points added to the kit's constrained transitions: %s ns."
                          % ", ".join("%.4g" % t for t in result["added_constrained"]), ""]
            lines += [table_text(result["index_1"], result["index_2"], result["values"],
                                 "%s (ns) \\ %s (ns)" % (result["related_pin"], result["pin"])), ""]
            for replacement in replaced:
                if replacement.matches(measurement["cell"], result["pin"], result["related_pin"],
                                       result["timing_type"], result.get("when"), CONSTRAINT_TABLE[result["edge"]]):
                    lines += ["Replaced in the library by line %d of %s (`%s`), so the library does not hold "
                              "the measured table above. It holds this one:"
                              % (replacement.override.line, replacement.path, replacement.override.text()), "",
                              table_text(result["index_1"], result["index_2"], replacement.new,
                                         "%s (ns) \\ %s (ns)" % (result["related_pin"], result["pin"])), ""]

    lines += replacement_lines(replaced, cells)

    study = Path(build) / "report" / ("unseen_%s.json" % corner)
    if study.is_file():
        figures = json.loads(study.read_text())
        for measurement in measurements:
            usage = figures["usage_by_cell"].get(measurement["cell"])
            if usage is not None:
                lines += count_section(measurement["cell"], measurement["results"], usage)

    dominance = Path(build) / "report" / ("dominance_%s.json" % corner)
    lines += dominance_lines(cells, read_dominance(dominance, corner), dominance)

    lines += ["## ngspice runs", "", "| bench | processes | transients | CPU seconds | from cache |",
              "|---|---|---|---|---|"]
    rows = usage_rows(total)
    for kind, row in sorted(rows.items()):
        lines.append("| %s | %d | %d | %.0f | %d |" % (kind, row["processes"], row["tran"],
                                                      row["cpu_seconds"], row["cached"]))
    lines.append("| all | %d | %d | %.0f | %d |" % (
        sum(r["processes"] for r in rows.values()), sum(r["tran"] for r in rows.values()),
        sum(r["cpu_seconds"] for r in rows.values()), sum(r["cached"] for r in rows.values())))
    lines.append("")

    if signoff_report:
        medians, verdict = kit_medians(signoff_report)
        lines += ["## Against the kit's tables", "", "Figures from `signoff run` (verdict %s)." % verdict, "",
                  "| figure | value |", "|---|---|"]
        for name, value in sorted(medians.items()):
            lines.append("| %s | %.2f |" % (name, value))
        lines.append("")

    target = Path(build) / "report" / ("%s.md" % corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    print("aft-clock: wrote %s" % target)
    return target
