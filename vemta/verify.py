import json
import math
from dataclasses import dataclass
from pathlib import Path

from vemta import config as configuration
from vemta import liberty, sigma, spice
from vemta.liberty import LibertyError

RELATIVE = 0.15
FLOOR_PS = 1.0
QUANTITIES = liberty.OCV
AXES = ("input_net_transition", "total_output_net_capacitance")
TEMPLATES = ("lu_table_template", "ocv_table_template")


class VerifyError(Exception):
    pass


# the bound and its statistics

def bound(mc_ps):
    return max(RELATIVE * mc_ps, FLOOR_PS)


def tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def miss_chance(lib_ps, samples):
    """Chance that a sample sigma of N samples misses the bound when the Liberty sigma is the true one."""
    spread = lib_ps / math.sqrt(2 * (samples - 1))
    low = min(lib_ps / (1 + RELATIVE), lib_ps - FLOOR_PS)
    high = max(lib_ps / (1 - RELATIVE), lib_ps + FLOOR_PS)
    if spread == 0:
        return 0.0
    return tail((lib_ps - low) / spread) + tail((high - lib_ps) / spread)


def judge(lib_ps, mc_ps, samples):
    limit = bound(mc_ps)
    return {"lib_ps": lib_ps, "mc_ps": mc_ps, "error": lib_ps / mc_ps - 1,
            "error_se": lib_ps / mc_ps / math.sqrt(2 * (samples - 1)), "bound_ps": limit,
            "miss_chance": miss_chance(lib_ps, samples), "passed": abs(lib_ps - mc_ps) <= limit}


def share_of_bound(comparison):
    return abs(comparison["lib_ps"] - comparison["mc_ps"]) / comparison["bound_ps"]


def worst(comparisons):
    return max(comparisons, key=share_of_bound, default=None)


# ocv tables of a written library

@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, slew, load, what):
        for value, axis, unit in ((slew, self.slews, "ns"), (load, self.loads, "pF")):
            # indices are written to six digits, so a point on an end index may sit a rounding step past it
            margin = 1e-6 * max(abs(axis[0]), abs(axis[-1]))
            if not axis[0] - margin <= value <= axis[-1] + margin:
                raise VerifyError(f"{what}: {value:g} {unit} lies outside the table's {axis[0]:g} to {axis[-1]:g} {unit}, "
                                  f"and the gate does not extrapolate")
        return liberty.interpolate(self.slews, self.loads, self.values, slew, load)


def listed(arguments, what):
    return [value for argument in arguments for value in liberty.numbers(argument, what)]


def read_table(group, templates, scales, what, negative="a sigma below zero"):
    """A table over slew and load; a value below zero fails with the words given for it."""
    name = group.names[0] if group.names else None
    if name not in templates:
        raise VerifyError(f"{what}: template {name} is not in the library")
    axes = liberty.template_axes(templates[name], what)
    if tuple(variable for variable, _ in axes) != AXES:
        raise VerifyError(f"{what}: template {name} is not over {' and '.join(AXES)} in that order")
    sigma_type = group.simple("sigma_type")
    if sigma_type not in (None, "early_and_late"):
        raise VerifyError(f"{what}: sigma_type is {sigma_type}, and the gate reads early_and_late tables only")
    indices = []
    for k, (variable, template_values) in enumerate(axes, 1):
        own = group.complex(f"index_{k}")
        values = listed(own, f"{what} index_{k}") if own else list(template_values)
        if any(b <= a for a, b in zip(values, values[1:])):
            raise VerifyError(f"{what}: index_{k} does not rise")
        indices.append([value * scales[variable] for value in values])
    rows = group.complex("values")
    if not rows:
        raise VerifyError(f"{what}: no values")
    rows = [liberty.numbers(row, f"{what} values") for row in rows]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise VerifyError(f"{what}: {len(rows)} rows of {', '.join(str(len(row)) for row in rows)} values, "
                          f"and its indices give {len(indices[0])} x {len(indices[1])}")
    if any(value < 0 for row in rows for value in row):
        raise VerifyError(f"{what}: {negative}")
    return Table(indices[0], indices[1], [[value * scales["values"] for value in row] for row in rows])


def file_tables(cell, templates, scales, source):
    """Every ocv table of a cell group by (related pin, pin) and table name; other ocv kinds map to None."""
    found = {}
    if cell is None:
        return found
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            related = (timing.simple("related_pin") or "").strip('"')
            tables = {}
            for item in timing.items:
                if item[0] != "group" or not item[1].kind.startswith("ocv_"):
                    continue
                group = item[1]
                what = f"{source}, line {group.line}: {cell.names[0]} {related}->{pin.names[0]} {group.kind}"
                if group.kind in tables:
                    raise VerifyError(f"{what}: given twice in one timing group")
                known = group.kind in {f"ocv_sigma_{quantity}" for quantity in QUANTITIES}
                tables[group.kind] = read_table(group, templates, scales, what) if known else None
            if not tables:
                continue
            for name in related.split() or [""]:
                key = (name, pin.names[0])
                if key in found:
                    raise VerifyError(f"{source}: two timing groups of {cell.names[0]} {key[0]}->{key[1]} carry ocv tables, "
                                      f"and the record's montecarlo cannot tell them apart")
                found[key] = tables
    return found


# the sigma record

def number_list(values, length, what, positive=False):
    if (not isinstance(values, list) or len(values) != length
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values)):
        raise VerifyError(f"{what}: not a list of {length} numbers")
    if positive and not all(value > 0 for value in values):
        raise VerifyError(f"{what}: a sigma that is not above zero")
    return values


def read_record(path, cell, corner):
    try:
        record = liberty.read_json(path, "sigma record", "vemta sigma")
        liberty.check_origin(record, cell, corner, path)
        to_ps = liberty.json_unit(record.get("unit"), "s", str(path)) * 1e12
    except LibertyError as error:
        raise VerifyError(str(error)) from error
    montecarlo = record.get("montecarlo")
    if not isinstance(montecarlo, dict):
        raise VerifyError(f"{path}: no montecarlo section")
    samples = montecarlo.get("samples")
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise VerifyError(f"{path}: montecarlo samples is {samples}, not a count of at least 2")
    points = montecarlo.get("points")
    if not isinstance(points, list) or not points:
        raise VerifyError(f"{path}: montecarlo points is missing or empty")
    for point in points:
        number_list(point, 2, f"{path}: montecarlo point {point}")
    arcs = {}
    for arc in montecarlo.get("arcs") or []:
        if not isinstance(arc, dict) or not isinstance(arc.get("related_pin"), str) or not isinstance(arc.get("pin"), str):
            raise VerifyError(f"{path}: a montecarlo arc names no related_pin and pin")
        key = (arc["related_pin"], arc["pin"])
        if key in arcs:
            raise VerifyError(f"{path}: montecarlo arc {key[0]}->{key[1]} is given twice")
        sigmas = {}
        for quantity in QUANTITIES:
            if quantity not in arc:
                continue
            entry = arc[quantity]
            what = f"{path}: montecarlo {key[0]}->{key[1]} {quantity}"
            if not isinstance(entry, dict):
                raise VerifyError(f"{what}: not an object with mean and sigma")
            sigmas[quantity] = [value * to_ps for value in number_list(entry.get("sigma"), len(points), f"{what} sigma", True)]
        if not sigmas:
            raise VerifyError(f"{path}: montecarlo arc {key[0]}->{key[1]} holds none of {', '.join(QUANTITIES)}")
        arcs[key] = sigmas
    omitted, omitted_tables = {}, {}
    for entry in record.get("omitted") or []:
        if not isinstance(entry, dict) or not entry.get("related_pin") or not entry.get("pin"):
            raise VerifyError(f"{path}: an omitted entry names no related_pin and pin")
        reason = entry.get("reason") or "no reason given"
        if "table" not in entry:
            omitted[(entry["related_pin"], entry["pin"])] = reason
        elif entry["table"] in QUANTITIES:
            omitted_tables[(entry["related_pin"], entry["pin"], entry["table"])] = reason
        else:
            raise VerifyError(f"{path}: omitted table {entry['table']} is none of {', '.join(QUANTITIES)}")
    return {"samples": samples, "points": points, "arcs": arcs, "omitted": omitted, "omitted_tables": omitted_tables}


# the gate

def line(comparison):
    slew, load = comparison["point"]
    return (f"{comparison['cell']} {comparison['arc']} {comparison['table']} at {slew:g} ns, {load:g} pF: "
            f"lib {comparison['lib_ps']:.3f} ps, mc {comparison['mc_ps']:.3f} ps, "
            f"error {comparison['error']:+.1%} +/- {comparison['error_se']:.1%}, bound {comparison['bound_ps']:.3f} ps, "
            f"miss chance {comparison['miss_chance']:.2%}")


def check_corner(library_path, records, corner, say=print, points=None):
    """Compare the ocv tables of one corner's library with the Monte Carlo sigma of each cell's record.

    Given the profile's judged points, a record sampled at others fails."""
    library = liberty.read_library(library_path)
    time_unit = liberty.unit_scale(library, "time_unit")
    scales = {"input_net_transition": time_unit / 1e-9,
              "total_output_net_capacitance": liberty.unit_scale(library, "capacitive_load_unit") / 1e-12,
              "values": time_unit * 1e12}
    templates = {group.names[0]: group for kind in TEMPLATES for group in library.groups(kind)}
    cells = {group.names[0]: group for group in library.groups("cell")}
    comparisons, failures = [], []

    def fail(text):
        failures.append(text)
        say(f"FAIL sigma gate: {text}")

    for cell, record_path in records.items():
        record = read_record(record_path, cell, corner)
        if points is not None and [list(map(float, point)) for point in record["points"]] != points:
            fail(f"{cell}: {record_path} holds samples at {record['points']}, not at the profile's judged points "
                 f"{points}: run 'vemta sigma' again")
            continue
        tables = file_tables(cells.get(cell), templates, scales, library_path)
        for key, sigmas in record["arcs"].items():
            arc = f"{key[0]}->{key[1]}"
            if key in record["omitted"]:
                if key in tables:
                    fail(f"{cell} {arc}: omitted in {record_path} ({record['omitted'][key]}), and {library_path} carries ocv tables for it")
                else:
                    say(f"sigma gate: {cell} {arc} omitted in {record_path} ({record['omitted'][key]}), not judged")
                continue
            if key not in tables:
                fail(f"{cell} {arc}: missing arc, the record's montecarlo holds it and {library_path} carries no ocv table for it")
                continue
            for quantity, values in sigmas.items():
                name = f"ocv_sigma_{quantity}"
                table = tables[key].get(name)
                reason = record["omitted_tables"].get((*key, quantity))
                if reason and table is not None:
                    fail(f"{cell} {arc} {name}: omitted in {record_path} ({reason}), and {library_path} carries it")
                    continue
                if reason:
                    say(f"sigma gate: {cell} {arc} {name} omitted in {record_path} ({reason}), not judged")
                    continue
                if table is None:
                    fail(f"{cell} {arc} {name}: missing table, the record's montecarlo holds {quantity} and {library_path} lacks it")
                    continue
                for point, mc_ps in zip(record["points"], values):
                    lib_ps = table.at(point[0], point[1], f"{library_path}: {cell} {arc} {name}")
                    comparison = {"corner": corner["name"], "cell": cell, "arc": arc, "table": name, "point": list(point),
                                  **judge(lib_ps, mc_ps, record["samples"])}
                    comparisons.append(comparison)
                    say(("" if comparison["passed"] else "FAIL ") + "sigma gate: " + line(comparison))
        for key, found in tables.items():
            for name in found:
                quantity = name.removeprefix("ocv_sigma_")
                if quantity not in record["arcs"].get(key, {}):
                    fail(f"{cell} {key[0]}->{key[1]} {name}: no Monte Carlo data in {record_path}")
    return comparisons, failures


def summary(result):
    comparisons, failures = result["comparisons"], result["failures"]
    missed = sum(not comparison["passed"] for comparison in comparisons)
    rule = f"|lib - mc| <= max({RELATIVE:.0%} of mc, {FLOOR_PS:g} ps)"
    if not comparisons:
        return f"FAIL sigma gate: no comparison was made, so nothing is judged against {rule}"
    worst = result["worst"]
    where = (f"worst {worst['cell']} {worst['arc']} {worst['table']} at {worst['point'][0]:g} ns, {worst['point'][1]:g} pF "
             f"({worst['corner']}), error {worst['error']:+.1%}, {share_of_bound(worst):.2f} of its bound")
    if missed or failures:
        return (f"FAIL sigma gate: {missed} of {len(comparisons)} comparisons miss {rule}, "
                f"{len(failures)} arcs or tables fail; {where}")
    corners = len({entry["corner"] for entry in result["corners"]})
    return f"sigma gate: {len(comparisons)} comparisons at {corners} corner{'s' * (corners != 1)} meet {rule}; {where}"


def run(config, profile_name, build, say=print, cells=None, corners=None):
    cells, corners, _ = configuration.profile_selection(config, profile_name, cells, corners)
    points = sigma.settings_for(config, profile_name)["points"]
    fragments = config["profile"][profile_name].get("fragments")
    build = Path(build)
    result = {"profile": profile_name, "bound": {"relative": RELATIVE, "floor_ps": FLOOR_PS}, "corners": [],
              "comparisons": [], "failures": []}
    for corner in corners:
        records = {cell: build / "sigma" / corner.name / f"{cell}.json" for cell in cells}
        # a fragmented profile's cells are judged each in its own fragment
        parts = [(Path(fragments) / corner.name / f"{cell}.lib", {cell: path}) for cell, path in records.items()] \
            if fragments else [(build / "lib" / profile_name / f"{corner.name}.lib", records)]
        for library_path, part in parts:
            say(f"sigma gate: {corner.name}, {library_path} against {build / 'sigma' / corner.name}")
            comparisons, failures = check_corner(library_path, part, corner.describe(), say, points)
            result["corners"].append({"corner": corner.name, "library": str(library_path),
                                      "records": {cell: str(path) for cell, path in part.items()}})
            result["comparisons"] += comparisons
            result["failures"] += failures
    result["worst"] = worst(result["comparisons"])
    result["passed"] = (bool(result["comparisons"]) and not result["failures"]
                        and all(comparison["passed"] for comparison in result["comparisons"]))
    result["summary"] = summary(result)
    say(result["summary"])
    spice.write_atomic(build / "verify" / profile_name / "sigma.json", json.dumps(result, indent=1))
    return result
