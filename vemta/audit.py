import json
import math
from pathlib import Path

from vemta import liberty, spice
from vemta import transistors as transistor_list
from vemta.config import ConfigError
from vemta.liberty import LibertyError
from vemta.verify import QUANTITIES, TEMPLATES, VerifyError, file_tables, read_table

# an index of an ocv table must be one of its nominal table's within this (ns or pF), never interpolated
MATCH = 1e-9
# the summary's indices against the library's, which are written to six digits (relative)
WRITTEN = 1e-6
# a ratio of two six-digit numbers that is 5 % in decimals may come out of the division a rounding step above it
ROUNDING = 1e-9
# a transistor is named where it carries at least this share of a point's variance
CARRIES = 0.1
NO_VARIANT = "no drive-strength variant in the kit clears it"
SUMMARY_KEYS = ("generated", "cell", "corner", "vdd", "temperature", "run", "manifest", "unit", "arcs", "montecarlo")


class AuditError(Exception):
    pass


def settings(config):
    entry = config.get("audit")
    if not isinstance(entry, dict):
        raise ConfigError("section [audit] is missing")
    for key in ("corners", "cells"):
        values = entry.get(key)
        if not isinstance(values, list) or not values or not all(isinstance(value, str) and value for value in values):
            raise ConfigError(f"[audit] {key} must be a list of names")
    limit = entry.get("limit")
    if not isinstance(limit, (int, float)) or isinstance(limit, bool) or not 0 < limit < 1:
        raise ConfigError("[audit] limit must be a sigma/mean above 0 and below 1")
    for key in ("libraries", "report", "transistors"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise ConfigError(f"[audit] {key} must be a path")
    swaps = entry.get("swaps")
    if not isinstance(swaps, dict):
        raise ConfigError("[audit] swaps must be a table of cell = drive-2 cell")
    for cell, target in swaps.items():
        if cell not in entry["cells"]:
            raise ConfigError(f"[audit] swaps: {cell} is not one of the cells")
        if not isinstance(target, str) or not target or target == cell:
            raise ConfigError(f"[audit] swaps: {cell} must name another cell, not {target!r}")
    return {"corners": list(entry["corners"]), "cells": list(entry["cells"]), "limit": float(limit),
            "libraries": entry["libraries"], "report": entry["report"], "swaps": dict(swaps),
            "transistors": entry["transistors"]}


def above(ratio, limit):
    return ratio > limit * (1 + ROUNDING)


# the sigma summary

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def field(entry, key, what):
    if not isinstance(entry, dict):
        raise AuditError(f"{what}: not a JSON object")
    if key not in entry:
        raise AuditError(f"{what}: no key {key}")
    return entry[key]


def text(entry, key, what):
    value = field(entry, key, what)
    if not isinstance(value, str) or not value:
        raise AuditError(f"{what}: {key} is not a name")
    return value


def numbers(values, length, what, scale=1.0):
    if not isinstance(values, list) or not values or (length is not None and len(values) != length):
        size = f"{length} numbers" if length is not None else "numbers"
        raise AuditError(f"{what}: not a list of {size}")
    if not all(number(value) for value in values):
        raise AuditError(f"{what}: holds a value that is not a finite number")
    return [value * scale for value in values]


def rising(values, what, scale):
    values = numbers(values, None, what, scale)
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] < 0:
        raise AuditError(f"{what}: does not rise from zero or above")
    return values


def grid(values, slews, loads, what):
    if not isinstance(values, list) or len(values) != slews or any(not isinstance(row, list) or len(row) != loads
                                                                   for row in values):
        raise AuditError(f"{what}: not {slews} x {loads} as its indices say")
    return values


def shares(entries, what):
    if not isinstance(entries, list):
        raise AuditError(f"{what}: not a list of [transistor, share]")
    found = []
    for entry in entries:
        if not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[0], str) or not entry[0]:
            raise AuditError(f"{what}: {entry} is not [transistor, share]")
        if not number(entry[1]) or not 0 <= entry[1] <= 1:
            raise AuditError(f"{what}: share {entry[1]} of {entry[0]} is outside 0 to 1")
        found.append((entry[0], float(entry[1])))
    # shares are rounded to four digits, so three of them may sum a little past one
    if sum(share for _, share in found) > 1.001:
        raise AuditError(f"{what}: the shares sum to {sum(share for _, share in found):.4f}, more than the whole")
    return found


def read_arc(arc, to_ns, what):
    related, pin = text(arc, "related_pin", what), text(arc, "pin", what)
    what = f"{what} {related}->{pin}"
    timing_type = text(arc, "timing_type", what)
    index_1 = rising(field(arc, "index_1", what), f"{what} index_1", to_ns)
    index_2 = rising(field(arc, "index_2", what), f"{what} index_2", 1.0)
    tables = field(arc, "tables", what)
    if not isinstance(tables, dict) or not tables:
        raise AuditError(f"{what}: tables is not an object of tables")
    unknown = [name for name in tables if name not in QUANTITIES]
    if unknown:
        raise AuditError(f"{what}: table {', '.join(unknown)} is none of {', '.join(QUANTITIES)}")
    read = {}
    for name in QUANTITIES:
        if name not in tables:
            continue
        entry, where = tables[name], f"{what} {name}"
        written = field(entry, "written", where)
        if not isinstance(written, bool):
            raise AuditError(f"{where}: written is not true or false")
        top = grid(field(entry, "top", where), len(index_1), len(index_2), f"{where} top")
        top = [[shares(point, f"{where} top at {index_1[i]:g} ns, {index_2[j]:g} pF") for j, point in enumerate(row)]
               for i, row in enumerate(top)]
        table = {"written": written, "top": top, "reason": None, "sigma": None}
        if not written:
            table["reason"] = text(entry, "reason", where)
            rows = grid(field(entry, "sigma", where), len(index_1), len(index_2), f"{where} sigma")
            table["sigma"] = [numbers(row, len(index_2), f"{where} sigma", to_ns) for row in rows]
            if any(value < 0 for row in table["sigma"] for value in row):
                raise AuditError(f"{where}: a sigma below zero")
        read[name] = table
    return {"related_pin": related, "pin": pin, "timing_type": timing_type, "index_1": index_1, "index_2": index_2,
            "tables": read}


def read_montecarlo(entry, to_ns, what):
    what = f"{what} montecarlo"
    section = text(entry, "section", what)
    samples = field(entry, "samples", what)
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise AuditError(f"{what}: samples is {samples}, not a count of at least 2")
    points = field(entry, "points", what)
    if not isinstance(points, list) or not points:
        raise AuditError(f"{what}: points is not a list of [slew, load]")
    points = [numbers(point, 2, f"{what} point {point}") for point in points]
    points = [[slew * to_ns, load] for slew, load in points]
    arcs = {}
    listed = field(entry, "arcs", what)
    if not isinstance(listed, list):
        raise AuditError(f"{what}: arcs is not a list")
    for arc in listed:
        key = (text(arc, "related_pin", f"{what} arc"), text(arc, "pin", f"{what} arc"))
        where = f"{what} {key[0]}->{key[1]}"
        if key in arcs:
            raise AuditError(f"{where}: given twice")
        arcs[key] = {}
        for name in QUANTITIES:
            if name in arc:
                arcs[key][name] = {part: numbers(field(arc[name], part, f"{where} {name}"), len(points),
                                                 f"{where} {name} {part}", to_ns) for part in ("mean", "sigma")}
    return {"section": section, "samples": samples, "points": points, "arcs": arcs}


def read_summary(path, cell, corner):
    path = Path(path)
    if not path.is_file():
        raise AuditError(f"{path}: no sigma summary, which vemta liberty writes beside the cell's fragment")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise AuditError(f"{path}: not JSON ({error})") from error
    what = str(path)
    for key in SUMMARY_KEYS:
        field(data, key, what)
    if data["cell"] != cell:
        raise AuditError(f"{path}: holds cell {data['cell']}, not {cell}")
    if data["corner"] != corner:
        raise AuditError(f"{path}: holds corner {data['corner']}, not {corner}")
    for key in ("vdd", "temperature"):
        if not number(data[key]):
            raise AuditError(f"{path}: {key} is not a finite number")
    try:
        to_ns = liberty.json_unit(data["unit"], "s", what) / 1e-9
    except LibertyError as error:
        raise AuditError(str(error)) from error
    if not isinstance(data["arcs"], list) or not data["arcs"]:
        raise AuditError(f"{path}: arcs is not a list of arcs")
    arcs = [read_arc(arc, to_ns, f"{path}: arc") for arc in data["arcs"]]
    keys = [(arc["related_pin"], arc["pin"]) for arc in arcs]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise AuditError(f"{path}: arc {twice[0][0]}->{twice[0][1]} is given twice")
    montecarlo = read_montecarlo(data["montecarlo"], to_ns, what)
    for arc in arcs:
        for name, table in arc["tables"].items():
            if not table["written"] and name not in montecarlo["arcs"].get((arc["related_pin"], arc["pin"]), {}):
                raise AuditError(f"{path}: {arc['related_pin']}->{arc['pin']} {name} is left out and its montecarlo "
                                 f"holds no {name}")
    return {"path": str(path), "generated": text(data, "generated", what), "run": text(data, "run", what),
            "manifest": text(data, "manifest", what), "vdd": data["vdd"], "temperature": data["temperature"],
            "arcs": arcs, "montecarlo": montecarlo}


# the library

def open_library(path):
    library = liberty.read_library(path)
    try:
        time = liberty.unit_scale(library, "time_unit") / 1e-9
        capacitance = liberty.unit_scale(library, "capacitive_load_unit") / 1e-12
    except (LibertyError, TypeError, ValueError) as error:
        raise AuditError(f"{path}: {error}") from error
    scales = {"input_net_transition": time, "total_output_net_capacitance": capacitance, "values": time}
    templates = {group.names[0]: group for kind in TEMPLATES for group in library.groups(kind)}
    cells = {}
    for group in library.groups("cell"):
        if group.names[0] in cells:
            raise AuditError(f"{path}: cell {group.names[0]} is given twice")
        cells[group.names[0]] = group
    stated = {}
    for key, attribute in (("vdd", "nom_voltage"), ("temperature", "nom_temperature")):
        if library.simple(attribute) is not None:
            stated[key] = liberty.numbers(library.simple(attribute), f"{path}: {attribute}")[0]
    return {"path": str(path), "scales": scales, "templates": templates, "cells": cells, "stated": stated, "ocv": {}}


def ocv_tables(library, cell):
    """Every ocv table of a cell, read once for its own audit and every swap to it."""
    if cell not in library["ocv"]:
        try:
            library["ocv"][cell] = file_tables(library["cells"][cell], library["templates"], library["scales"],
                                               library["path"])
        except (VerifyError, LibertyError) as error:
            raise AuditError(str(error)) from error
    return library["ocv"][cell]


def nominal_table(library, cell, arc, name):
    found = []
    for pin in library["cells"][cell].groups("pin"):
        if pin.names[0] != arc["pin"]:
            continue
        for timing in pin.groups("timing"):
            related = (timing.simple("related_pin") or "").strip('"').split()
            kind = (timing.simple("timing_type") or "combinational").strip('"')
            if arc["related_pin"] in related and kind == arc["timing_type"]:
                found += timing.groups(name)
    what = f"{library['path']}: {cell} {arc['related_pin']}->{arc['pin']} {arc['timing_type']} {name}"
    if len(found) != 1:
        raise AuditError(f"{what}: {'no' if not found else len(found)} nominal tables, and sigma/mean needs one")
    try:
        return read_table(found[0], library["templates"], library["scales"], f"{what}, line {found[0].line}",
                          negative="a value below zero, and sigma/mean needs a mean above zero")
    except (VerifyError, LibertyError) as error:
        raise AuditError(str(error)) from error


def position(axis, value, relative, what):
    for k, index in enumerate(axis):
        if abs(index - value) <= max(MATCH, relative * abs(index)):
            return k
    raise AuditError(f"{what} is not an index of the nominal table ({', '.join(f'{index:g}' for index in axis)}), "
                     f"and sigma/mean is taken at indices of both, never interpolated")


def same_axis(own, summary, what):
    if len(own) != len(summary) or any(abs(a - b) > WRITTEN * max(abs(a), abs(b)) for a, b in zip(own, summary)):
        raise AuditError(f"{what}: indices {', '.join(f'{v:g}' for v in own)} differ from the summary's "
                         f"{', '.join(f'{v:g}' for v in summary)}")


def ratios(sigma, slews, loads, nominal, relative, what):
    """sigma/mean at each grid point, the mean taken from the nominal table at the same indices."""
    points = []
    for i, slew in enumerate(slews):
        k = position(nominal.slews, slew, relative, f"{what}: slew {slew:g} ns")
        for j, load in enumerate(loads):
            m = position(nominal.loads, load, relative, f"{what}: load {load:g} pF")
            mean = nominal.values[k][m]
            if mean <= 0:
                raise AuditError(f"{what}: the nominal table gives {mean:g} ns at {slew:g} ns, {load:g} pF, "
                                 f"and sigma/mean needs a mean above zero")
            points.append({"i": i, "j": j, "slew": slew, "load": load, "sigma": sigma[i][j], "mean": mean,
                           "ratio": sigma[i][j] / mean})
    return points


def spread(points, top, limit):
    largest = max(points, key=lambda point: point["ratio"])
    region = [point for point in points if above(point["ratio"], limit)]
    counted = {}
    for point in region:
        for name, share in carriers(top[point["i"]][point["j"]]):
            seen = counted.setdefault(name, {"name": name, "points": 0, "share": 0.0})
            seen["points"] += 1
            seen["share"] += share
    transistors = sorted(counted.values(), key=lambda seen: (-seen["points"], -seen["share"], seen["name"]))
    return {"largest": {**{key: largest[key] for key in ("slew", "load", "sigma", "mean", "ratio")},
                        "top": [[name, share] for name, share in top[largest["i"]][largest["j"]]]},
            "region": {"count": len(region), "of": len(points),
                       "slews": [min(p["slew"] for p in region), max(p["slew"] for p in region)] if region else None,
                       "loads": [min(p["load"] for p in region), max(p["load"] for p in region)] if region else None,
                       "points": [[p["slew"], p["load"], p["ratio"]] for p in region]},
            "transistors": [{**seen, "share": round(seen["share"], 4)} for seen in transistors]}


def audit_cell(library, cell, summary, limit, absent):
    """One row a table of the cell's LVF arcs; a table or arc the library and the summary disagree on goes to absent."""
    path = library["path"]
    found = ocv_tables(library, cell)
    for key, stated in library["stated"].items():
        if abs(stated - summary[key]) > 1e-9:
            raise AuditError(f"{summary['path']}: {key} is {summary[key]:g}, and {path} states {stated:g}")
    rows = []
    listed = {(arc["related_pin"], arc["pin"]) for arc in summary["arcs"]}
    for key in found:
        if key not in listed:
            absent.append(f"{path}: {cell} {key[0]}->{key[1]} carries ocv tables that {summary['path']} does not list")
    for arc in summary["arcs"]:
        name = f"{arc['related_pin']}->{arc['pin']}"
        tables = found.get((arc["related_pin"], arc["pin"]), {})
        written = [quantity for quantity, table in arc["tables"].items() if table["written"]]
        if written and not any(tables.get(f"ocv_sigma_{quantity}") for quantity in written):
            absent.append(f"{path}: {cell} LVF arc {name} carries none of its ocv tables, and {summary['path']} "
                          f"says {', '.join(written)} written")
            continue
        for quantity, table in arc["tables"].items():
            ocv = tables.get(f"ocv_sigma_{quantity}")
            what = f"{path}: {cell} {name} ocv_sigma_{quantity}"
            if table["written"] and ocv is None:
                absent.append(f"{what}: missing, and {summary['path']} says written")
                continue
            if not table["written"] and ocv is not None:
                absent.append(f"{what}: in the library, and {summary['path']} says left out ({table['reason']})")
                continue
            row = {"cell": cell, "arc": name, "related_pin": arc["related_pin"], "pin": arc["pin"],
                   "timing_type": arc["timing_type"], "table": quantity, "written": table["written"],
                   "grid": [len(arc["index_1"]), len(arc["index_2"])]}
            try:
                nominal = nominal_table(library, cell, arc, quantity)
                if table["written"]:
                    same_axis(ocv.slews, arc["index_1"], f"{what} index_1")
                    same_axis(ocv.loads, arc["index_2"], f"{what} index_2")
                    points = ratios(ocv.values, ocv.slews, ocv.loads, nominal, 0.0, what)
                    row.update(spread(points, table["top"], limit))
                    row["finding"] = row["region"]["count"] > 0
                else:
                    row.update(left_out(arc, quantity, table, nominal, summary["montecarlo"], limit, what))
            except AuditError as error:
                absent.append(str(error))
                continue
            rows.append(row)
    return rows


def left_out(arc, quantity, table, nominal, montecarlo, limit, what):
    """The kit's Monte Carlo at the judged points, and the refused sensitivity table over the nominal one as a bound."""
    sampled = montecarlo["arcs"][(arc["related_pin"], arc["pin"])][quantity]
    judged = []
    for (slew, load), mean, sigma in zip(montecarlo["points"], sampled["mean"], sampled["sigma"]):
        if mean <= 0:
            raise AuditError(f"{what}: the kit's Monte Carlo mean at {slew:g} ns, {load:g} pF is {mean:g} ns, "
                             f"and sigma/mean needs a mean above zero")
        judged.append({"slew": slew, "load": load, "sigma": sigma, "mean": mean, "ratio": sigma / mean,
                       "above": above(sigma / mean, limit)})
    largest = max(judged, key=lambda point: point["ratio"])
    points = ratios(table["sigma"], arc["index_1"], arc["index_2"], nominal, WRITTEN,
                    f"{what} (sensitivity sigma of the summary)")
    return {"reason": table["reason"], "largest": largest, "finding": above(largest["ratio"], limit),
            "montecarlo": {"section": montecarlo["section"], "samples": montecarlo["samples"], "points": judged},
            "region": None, "bound": spread(points, table["top"], limit)}


# the drive swap

def finding_points(row):
    """The points of a finding: grid points above the limit, or the judged points of a table left out."""
    if row["written"]:
        return [(slew, load, ratio) for slew, load, ratio in row["region"]["points"]]
    return [(point["slew"], point["load"], point["ratio"]) for point in row["montecarlo"]["points"]
            if point["above"]]


def nearest(axis, value):
    """The index of the grid point that weighs most in the interpolation at value."""
    return min(range(len(axis)), key=lambda k: (abs(axis[k] - value), k))


def summary_arc(summary, row, what):
    for arc in summary["arcs"]:
        if (arc["related_pin"], arc["pin"]) == (row["related_pin"], row["pin"]):
            if arc["timing_type"] != row["timing_type"]:
                raise AuditError(f"{what}: {arc['related_pin']}->{arc['pin']} is {arc['timing_type']} in "
                                 f"{summary['path']}, not {row['timing_type']}")
            return arc
    raise AuditError(f"{what}: {summary['path']} lists no arc {row['arc']}")


def swap(row, own, library, target, summary, limit, what):
    """sigma/mean of the drive-2 cell's own tables, each interpolated at the points of the finding."""
    if target not in library["cells"]:
        raise AuditError(f"{what}: the drive-2 cell {target} is not in {library['path']}")
    if summary is None:
        raise AuditError(f"{what}: the drive-2 cell {target} has no sigma summary that the audit read")
    arc = summary_arc(summary, row, what)
    table = arc["tables"].get(row["table"])
    if table is None:
        raise AuditError(f"{what}: {summary['path']} holds no {row['table']} of {row['arc']}")
    result = {"kind": "judged", "cell": target, "summary": summary["path"], "run": summary["run"], "points": []}
    if not table["written"]:
        return {**result, "kind": "not determined", "reason": table["reason"]}
    ocv = ocv_tables(library, target).get((row["related_pin"], row["pin"]), {}).get(f"ocv_sigma_{row['table']}")
    if ocv is None:
        raise AuditError(f"{what}: {library['path']} holds no ocv_sigma_{row['table']} of {target} {row['arc']}")
    same_axis(ocv.slews, arc["index_1"], f"{what}: {target} ocv_sigma_{row['table']} index_1")
    same_axis(ocv.loads, arc["index_2"], f"{what}: {target} ocv_sigma_{row['table']} index_2")
    nominal = nominal_table(library, target, arc, row["table"])
    for slew, load, ratio in finding_points(row):
        where = f"{what} at {slew:g} ns, {load:g} pF"
        try:
            sigma = ocv.at(slew, load, f"{where}: {target} ocv_sigma_{row['table']}")
            mean = nominal.at(slew, load, f"{where}: {target} {row['table']}")
        except VerifyError as error:
            raise AuditError(str(error)) from error
        if mean <= 0:
            raise AuditError(f"{where}: {target} {row['table']} interpolates to {mean:g} ns, and sigma/mean needs a "
                             f"mean above zero")
        i, j = nearest(arc["index_1"], slew), nearest(arc["index_2"], load)
        result["points"].append({"slew": slew, "load": load, "ratio": ratio, "top": source_top(own, row, slew, load),
                                 "sigma": sigma, "mean": mean, "swap_ratio": sigma / mean,
                                 "clears": not above(sigma / mean, limit),
                                 "grid": [arc["index_1"][i], arc["index_2"][j]], "swap_top": table["top"][i][j]})
    result["cleared"] = sum(point["clears"] for point in result["points"])
    result["of"] = len(result["points"])
    result["largest"] = max(result["points"], key=lambda point: point["swap_ratio"])
    return result


def source_top(summary, row, slew, load):
    """The cell's own transistor shares at a grid point of its table, none for a table left out."""
    if not row["written"]:
        return None
    what = f"{summary['path']}: {row['cell']} {row['arc']} {row['table']}"
    arc = summary_arc(summary, row, what)
    i = position(arc["index_1"], slew, WRITTEN, f"{what}: slew {slew:g} ns")
    j = position(arc["index_2"], load, WRITTEN, f"{what}: load {load:g} pF")
    return arc["tables"][row["table"]]["top"][i][j]


def swaps_of(entry, library, summaries, failed, swaps, limit, absent):
    """The swap of every finding of the corner, or why there is none."""
    for record in entry["cells"]:
        for row in record["tables"]:
            if not row["finding"]:
                row["swap"] = {"kind": "no finding"}
                continue
            target = swaps.get(row["cell"])
            if target is None:
                row["swap"] = {"kind": "no variant" if record["required"] else "not required"}
                continue
            what = f"{entry['corner']}: swap of {row['cell']} {row['arc']} {row['table']} for {target}"
            try:
                if target in failed:
                    raise AuditError(f"{what}: the drive-2 cell {target} was not audited ({failed[target]})")
                row["swap"] = swap(row, summaries[row["cell"]], library, target,
                                   summaries.get(target), limit, what)
            except AuditError as error:
                row["swap"] = {"kind": "not judged", "cell": target, "error": str(error)}
                absent.append(str(error))


def label_named(result, devices, absent):
    """Each transistor that the swap names, with its polarity and nodes from the transistor list; a list that
    could not be read is already absent, and none given is absent once there is a swap to describe."""
    judged = [row for entry in result["corners"] for row in rows_of(entry) if row["swap"]["kind"] == "judged"]
    if judged and devices is None and not result["transistors"]:
        absent.append("no transistor list is given, and the swap names the transistors of both cells")
    unlisted = set()
    for entry in result["corners"]:
        for record in entry["cells"]:
            for row in record["tables"]:
                swap = row.get("swap", {})
                if swap.get("kind") != "judged":
                    continue
                for point in swap["points"]:
                    for cell, key in ((row["cell"], "top"), (swap["cell"], "swap_top")):
                        if point[key] is None:
                            point[f"{key}_named"] = None
                            continue
                        named = []
                        for name, share in carriers(point[key]):
                            listed = (devices or {}).get(cell, {}).get(name)
                            if listed is None and devices is not None and (cell, name) not in unlisted:
                                unlisted.add((cell, name))
                                absent.append(f"{entry['corner']}: transistor {name} of {cell}, named by the swap of "
                                              f"{row['cell']} {row['arc']} {row['table']} and perhaps others, is "
                                              f"not in {result['transistors']}")
                            named.append([name, share, transistor_list.label(listed) if listed else None])
                        point[f"{key}_named"] = named


# the audit

def audit(libraries, corners, cells, limit, swaps=None, transistors=None):
    """sigma/mean of every LVF table in the assembled library of each corner, the drive swap of each finding, and
    what is absent."""
    libraries = Path(libraries)
    swaps = dict(swaps or {})
    result = {"generated": "by vemta audit (vemta/audit.py)", "libraries": str(libraries), "limit": limit,
              "corners_asked": list(corners), "cells_required": list(cells), "swaps": swaps,
              "transistors": str(transistors) if transistors else None, "corners": [], "absent": []}
    absent = result["absent"]
    devices = None
    if transistors:
        try:
            devices = transistor_list.read(transistors)
        except transistor_list.TransistorError as error:
            absent.append(str(error))
    for corner in corners:
        path = libraries / f"{corner}.lib"
        if not path.is_file():
            absent.append(f"{corner}: no library {path}")
            continue
        try:
            library = open_library(path)
        except (LibertyError, AuditError) as error:
            absent.append(f"{corner}: {error}")
            continue
        entry = {"corner": corner, "library": str(path), "cells": []}
        result["corners"].append(entry)
        for cell in cells:
            if cell not in library["cells"]:
                absent.append(f"{corner}: required cell {cell} is not in {path}")
        summaries = libraries / corner
        for stray in sorted(summaries.glob("*.sigma.json")):
            if stray.name.removesuffix(".sigma.json") not in library["cells"]:
                absent.append(f"{corner}: {path} lacks cell {stray.name.removesuffix('.sigma.json')}, which {stray} "
                              f"describes")
        read, failed = {}, {}
        for cell in library["cells"]:
            summary_path = summaries / f"{cell}.sigma.json"
            record = {"cell": cell, "required": cell in cells, "summary": str(summary_path), "tables": []}
            entry["cells"].append(record)
            try:
                summary = read_summary(summary_path, cell, corner)
                record.update({key: summary[key] for key in ("run", "manifest", "generated")})
                record["tables"] = audit_cell(library, cell, summary, limit, absent)
                read[cell] = summary
            except AuditError as error:
                record["error"] = failed[cell] = str(error)
                absent.append(f"{corner}: {error}")
        swaps_of(entry, library, read, failed, swaps, limit, absent)
    label_named(result, devices, absent)
    rows = [row for entry in result["corners"] for row in rows_of(entry)]
    for entry in result["corners"]:
        for record in entry["cells"]:
            record["largest"] = worst(record["tables"])
        entry["largest"] = worst(rows_of(entry))
    result["judged"] = len(result["corners"])
    result["cells"] = sum(len(entry["cells"]) for entry in result["corners"])
    result["tables"] = len(rows)
    result["findings"] = sum(row["finding"] for row in rows)
    result["left_out"] = sum(not row["written"] for row in rows)
    judged = [row["swap"] for row in rows if row["swap"]["kind"] == "judged"]
    result["swap_points"] = sum(swap["of"] for swap in judged)
    result["swap_points_cleared"] = sum(swap["cleared"] for swap in judged)
    result["swaps_undetermined"] = sum(row["swap"]["kind"] == "not determined" for row in rows)
    unsettled = result["left_out"] + result["swaps_undetermined"]
    result["outcome"] = "failed" if absent else "not clean" if unsettled else "clean"
    result["message"] = message(result)
    return result


def rows_of(entry):
    return [row for record in entry["cells"] for row in record["tables"]]


def worst(rows):
    row = max(rows, key=lambda row: row["largest"]["ratio"], default=None)
    if row is None:
        return None
    return {"cell": row["cell"], "arc": row["arc"], "table": row["table"], "written": row["written"], **row["largest"]}


def message(result):
    corners, cells = result["judged"], result["cells"]
    line = (f"audit: {corners} corner{'s' * (corners != 1)} judged, {cells} cell{'s' * (cells != 1)}, "
            f"{result['findings']} finding{'s' * (result['findings'] != 1)} above {bare(result['limit'])}, "
            f"the drive-2 swap clears {result['swap_points_cleared']} of {result['swap_points']} points judged, ")
    if result["outcome"] == "failed":
        absent = result["absent"]
        more = f" (and {len(absent) - 1} more in the report)" if len(absent) > 1 else ""
        return line + f"audit FAILED: {absent[0]}{more}"
    if result["outcome"] == "not clean":
        parts = []
        if result["left_out"]:
            count = result["left_out"]
            parts.append(f"{count} table{'s' * (count != 1)} left out")
        if result["swaps_undetermined"]:
            count = result["swaps_undetermined"]
            parts.append(f"{count} swap{'s' * (count != 1)} not determined")
        return line + f"audit not clean: {joined(parts)}"
    return line + "audit clean"


# the report

def percent(value):
    return f"{value * 100:.2f} %"


def bare(value):
    return f"{value * 100:g} %"


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def span(values, unit):
    low, high = values
    return f"{low:g} {unit}" if low == high else f"{low:g} to {high:g} {unit}"


def carriers(top):
    """The largest share and every other of at least CARRIES."""
    return [(name, share) for k, (name, share) in enumerate(top) if k == 0 or share >= CARRIES]


def named(top):
    return ", ".join(f"{name} {share * 100:.0f} %" for name, share in carriers(top)) or "none"


def counted(transistors, points):
    return ", ".join(f"{seen['name']} ({seen['points']} of {points})" for seen in transistors) or "none"


def swap_text(swap):
    kind = swap["kind"]
    if kind == "judged":
        return f"{swap['cell']} clears {swap['cleared']} of {swap['of']}"
    if kind == "not determined":
        return f"{swap['cell']} not determined, see below"
    if kind == "not judged":
        return f"{swap['cell']} not judged, see Absent"
    return {"no finding": "no finding", "no variant": NO_VARIANT, "not required": "not asked, not a required cell"}[kind]


def table_row(row, run):
    largest = row["largest"]
    first = [row["cell"], row["arc"], row["table"]]
    if not row["written"]:
        return first + [f"{percent(largest['ratio'])} (kit Monte Carlo, judged point)", f"{largest['slew']:g}",
                        f"{largest['load']:g}", "not determined", "not determined", "not determined",
                        "left out, see below", "left out, see below", swap_text(row["swap"]), run]
    region = row["region"]
    return first + [percent(largest["ratio"]), f"{largest['slew']:g}", f"{largest['load']:g}",
                    f"{region['count']} of {region['of']}",
                    span(region["slews"], "ns") if region["count"] else "none",
                    span(region["loads"], "pF") if region["count"] else "none",
                    named(largest["top"]), counted(row["transistors"], region["count"]), swap_text(row["swap"]), run]


def described(named):
    if named is None:
        return "not determined, table left out"
    return ", ".join(f"{name} {share * 100:.0f} % ({label or 'not in the transistor list'})"
                     for name, share, label in named) or "none"


def swap_lines(entry, limit):
    """The swap section of one corner: every judged point, then the findings the swap could not judge."""
    rows = [(record, row) for record in entry["cells"] for row in record["tables"]]
    judged = [(record, row) for record, row in rows if row["swap"]["kind"] == "judged"]
    lines = [f"### Drive swap at {entry['corner']}", ""]
    if not judged:
        lines += ["No finding of a cell with a drive-2 variant.", ""]
    else:
        points = sum(row["swap"]["of"] for _, row in judged)
        cleared = sum(row["swap"]["cleared"] for _, row in judged)
        lines += [f"The drive-2 swap clears {cleared} of the {points} points of findings that it judges here.", ""]
        lines += [f"Each point of a finding is read from the drive-2 cell's own ocv_sigma and nominal tables, each "
                  f"interpolated bilinearly at the finding's slew and load as OpenSTA does, and the swap clears it "
                  f"where that sigma/mean is {bare(limit)} or less. The drive-2 cell's transistors are those of its "
                  f"grid point that weighs most in the interpolation.", "",
                  "| cell | arc | table | slew (ns) | load (pF) | sigma/mean | drive 2 | its sigma / mean (ns) | "
                  "its sigma/mean | clears | transistors of the cell | transistors of the drive 2 | its grid point "
                  "(ns, pF) | run |", "|" + "---|" * 14]
        for record, row in judged:
            swap = row["swap"]
            own, other = (Path(path).with_suffix("").with_suffix(".md") for path in (record["summary"], swap["summary"]))
            run = f"{record['run']} profile, {own}" + (f" and {other.name}" if own.parent == other.parent and
                                                        record["run"] == swap["run"] else
                                                        f" and {swap['run']} profile, {other}")
            for point in swap["points"]:
                lines.append("| " + " | ".join([
                    row["cell"], row["arc"], row["table"], f"{point['slew']:g}", f"{point['load']:g}",
                    percent(point["ratio"]), swap["cell"], f"{point['sigma']:.4g} / {point['mean']:.4g}",
                    percent(point["swap_ratio"]), "yes" if point["clears"] else "no",
                    described(point["top_named"]), described(point["swap_top_named"]),
                    f"{point['grid'][0]:g}, {point['grid'][1]:g}", run]) + " |")
        lines.append("")
    for record, row in rows:
        swap = row["swap"]
        if swap["kind"] == "not determined":
            lines += [f"The swap of {row['cell']} {row['arc']} {row['table']} is not determined, because "
                      f"{swap['cell']} leaves that table out of the library (\"{swap['reason']}\").", ""]
    return lines


def left_out_text(row, limit):
    montecarlo = row["montecarlo"]
    judged = ", ".join(f"{percent(point['ratio'])} at {point['slew']:g} ns, {point['load']:g} pF "
                       f"({point['sigma']:.4g} / {point['mean']:.4g} ns)" for point in montecarlo["points"])
    largest, bound = row["largest"], row["bound"]
    region = bound["region"]
    verdict = "above" if row["finding"] else "not above"
    lines = [f"{row['cell']} {row['arc']} {row['table']} is left out of the library, and its sigma summary gives the "
             f"reason as \"{row['reason']}\".",
             f"The kit's Monte Carlo ({montecarlo['samples']} samples of {montecarlo['section']}) gives sigma/mean "
             f"{judged}. The largest, {percent(largest['ratio'])} at {largest['slew']:g} ns, {largest['load']:g} pF, "
             f"is {verdict} the limit of {bare(limit)}.",
             f"Elsewhere on the {row['grid'][0]} x {row['grid'][1]} grid sigma/mean is not determined."]
    if region["count"]:
        lines.append(f"As a bound only, and no better than the model that missed the gate, the refused sensitivity "
                     f"table over the nominal table puts {region['count']} of "
                     f"{region['of']} grid points above the limit, over {span(region['slews'], 'ns')} and "
                     f"{span(region['loads'], 'pF')}, at most {percent(bound['largest']['ratio'])} at "
                     f"{bound['largest']['slew']:g} ns, {bound['largest']['load']:g} pF. By that model the variance "
                     f"there is carried by {named(bound['largest']['top'])} at its largest point and by "
                     f"{counted(bound['transistors'], region['count'])} over those points.")
    else:
        lines.append(f"As a bound only, and no better than the model that missed the gate, the refused sensitivity "
                     f"table over the nominal table puts no grid point above "
                     f"the limit, at most {percent(bound['largest']['ratio'])} at {bound['largest']['slew']:g} ns, "
                     f"{bound['largest']['load']:g} pF.")
    return " ".join(lines)


def markdown(result):
    limit = result["limit"]
    read = [entry["library"] for entry in result["corners"]]
    source = joined(read) if read else f"no library under {result['libraries']}"
    lines = ["# LVF spread audit", "", f"Generated by `vemta audit` (vemta/audit.py) from {source}.", ""]
    if result["absent"]:
        lines += ["## Absent", "", "The audit FAILED on what follows, each absent or unreadable.", ""]
        lines += [f"- {item}" for item in result["absent"]] + [""]
    lines += [f"A grid point is a finding where sigma/mean is above {bare(limit)}, and exactly {bare(limit)} is "
              f"not. sigma is the library's ocv_sigma value and the mean its nominal table at the same slew and load. "
              f"Where the values lie above the limit, the slews and loads give the span of those points, and the "
              f"transistors are those that carry most of the sensitivity variance at the largest point, then "
              f"those over every point above the limit with the number of such points. A transistor is named where "
              f"it carries at least {CARRIES:.0%} of a point's variance, and the largest always is.",
              "", f"{result['message']}", ""]
    for entry in result["corners"]:
        lines += [f"## {entry['corner']}", ""]
        beyond = [record["cell"] for record in entry["cells"] if not record["required"]]
        lines.append(f"Library {entry['library']} holds {len(entry['cells'])} cells."
                     + (f" Beyond the required ones it holds {joined(beyond)}." if beyond else ""))
        if entry["largest"]:
            largest = entry["largest"]
            lines.append(f"Its largest sigma/mean is {percent(largest['ratio'])}, {largest['cell']} {largest['arc']} "
                         f"{largest['table']} at {largest['slew']:g} ns, {largest['load']:g} pF"
                         + ("." if largest["written"] else ", from the kit's Monte Carlo of a table left out."))
        lines += ["", "| cell | arc | table | largest sigma/mean | slew (ns) | load (pF) | points above "
                  f"{bare(limit)} | slews above | loads above | transistors at the largest | over the points above "
                  "| drive swap | run |", "|" + "---|" * 13]
        for record in entry["cells"]:
            for row in record["tables"]:
                run = f"{record['run']} profile, {Path(record['summary']).with_suffix('').with_suffix('.md')}"
                lines.append("| " + " | ".join(table_row(row, run)) + " |")
            if "error" in record:
                lines.append(f"| {record['cell']} | | | not read | | | | | | | | | |")
        lines.append("")
        for record in entry["cells"]:
            for row in record["tables"]:
                if not row["written"]:
                    lines += [left_out_text(row, limit), ""]
        lines += swap_lines(entry, limit)
        lines += ["Each cell's tables come from the run that its sigma summary names.", "",
                  "| cell | required | run | manifest | generated | summary |", "|" + "---|" * 6]
        for record in entry["cells"]:
            lines.append(f"| {record['cell']} | {'yes' if record['required'] else 'no'} | {record.get('run', '')} | "
                         f"{record.get('manifest', '')} | {record.get('generated', '')} | {record['summary']} |")
        lines.append("")
    return "\n".join(lines)


def write(result, path):
    path = Path(path)
    figures = path.with_suffix(".json")
    spice.write_atomic(path, markdown(result))
    spice.write_atomic(figures, json.dumps(result, indent=1))
    return path, figures
