"""Liberty files of the library, built as liberty-parser groups, written, and read back to compare every figure."""

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12
DIGITS = 6
BODY_RULE = ("Valid only with VNW at VDD and VSUB at VSS. VNW must never be below VDD and VSUB never above VSS, "
             "at any time, including power-up and power-down.")


class LibertyError(ValueError):
    pass


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def row(values):
    return EscapedString(", ".join(f"{value:.{DIGITS}g}" for value in values))


def group(name, args=(), attributes=(), groups=()):
    return Group(name, [*args], [Attribute(key, value) for key, value in attributes], [*groups])


def table(kind, template, slews, loads, values, scale):
    try:
        values = np.asarray(values, float) * scale
    except ValueError:
        raise LibertyError(f"{kind}: the rows of the table differ in length") from None
    if values.shape != (len(slews), len(loads)) or not np.isfinite(values).all():
        raise LibertyError(f"{kind}: a table of shape {values.shape} for {len(slews)} x {len(loads)} points")
    for name, index in (("input transition", slews), ("load", loads)):
        if (np.diff(index) <= 0).any():
            raise LibertyError(f"{kind}: the {name} index does not increase")
    return group(kind, [template], [("index_1", [row(np.asarray(slews) * NS)]), ("index_2", [row(np.asarray(loads) * PF)]),
                                    ("values", [row(line) for line in values])])


def pg_pins():
    kinds = {"VDD": "primary_power", "VSS": "primary_ground", "VNW": "nwell", "VSUB": "pwell"}
    return [group("pg_pin", [name], [("pg_type", kind), ("voltage_name", name)]) for name, kind in kinds.items()]


def signal_pin(name, attributes, groups=()):
    related = [("related_power_pin", EscapedString("VDD")), ("related_ground_pin", EscapedString("VSS")),
               ("related_bias_pin", EscapedString("VNW VSUB"))]
    return group("pin", [name], [*attributes, *related], groups)


def logic_cell(model, templates):
    """model: name, area, function, output, inputs {pin: (rise F, fall F)}, slews, loads, arcs, leakage [(when, W)]."""
    slews, loads = model["slews"], model["loads"]
    key = (tuple(slews), tuple(loads))
    delay, energy = templates[key]
    timings, powers = [], []
    for entry in model["arcs"]:
        arc = entry["arc"]
        for condition, tables in [("", entry["slowest"]), *entry["sides"]]:
            parts = [table(name, delay, slews, loads, tables[name], NS)
                     for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
            attributes = [("related_pin", EscapedString(arc.pin)), ("timing_sense", arc.sense), ("timing_type", "combinational")]
            if condition:
                attributes += [("when", EscapedString(condition)), ("sdf_cond", EscapedString(condition))]
            timings.append(group("timing", [], attributes, parts))
        powers.append(group("internal_power", [], [("related_pin", EscapedString(arc.pin))],
                            [table(name, energy, slews, loads, entry["slowest"][name], PJ) for name in ("rise_power", "fall_power")]))
    leaks = [state[1] for state in model["leakage"]]
    attributes = [("area", rounded(model["area"])), ("cell_leakage_power", rounded(np.mean(leaks) * PW))]
    leakage = [group("leakage_power", [], [("when", EscapedString(condition)), ("value", rounded(watts * PW))])
               for condition, watts in model["leakage"]]
    pins = []
    for pin, (rise, fall) in model["inputs"].items():
        pins.append(signal_pin(pin, [("direction", "input"), ("capacitance", rounded((rise + fall) / 2 * PF)),
                                     ("rise_capacitance", rounded(rise * PF)), ("fall_capacitance", rounded(fall * PF)),
                                     ("max_transition", rounded(slews[-1] * NS))]))
    pins.append(signal_pin(model["output"], [("direction", "output"), ("function", EscapedString(model["function"])),
                                             ("max_capacitance", rounded(loads[-1] * PF))], timings + powers))
    return group("cell", [model["name"]], attributes, [*leakage, *pg_pins(), *pins])


def constant_cell(model):
    """model: name, area, constants {pin: "0" or "1"}, leakage W. Each output is a tie, with no arc."""
    pins = [signal_pin(pin, [("direction", "output"), ("function", EscapedString(value))]) for pin, value in model["constants"].items()]
    return group("cell", [model["name"]], [("area", rounded(model["area"])), ("cell_leakage_power", rounded(model["leakage"] * PW))],
                 [*pg_pins(), *pins])


def physical_cell(name, area):
    return group("cell", [name], [("area", rounded(area)), ("dont_touch", "true"), ("dont_use", "true")], pg_pins())


def library(name, corner, logic, physical, constant=()):
    """The library group of one corner: logic is [model], physical is [(name, area)], constant is [model] of
    constant_cell."""
    templates, lines = {}, []
    for model in logic:
        key = (tuple(model["slews"]), tuple(model["loads"]))
        if key not in templates:
            suffix = f"{len(key[0])}x{len(key[1])}" + (f"_{len(templates) + 1}" if templates else "")
            templates[key] = (f"delay_{suffix}", f"energy_{suffix}")
            slews, loads = [row(np.asarray(key[0]) * NS)], [row(np.asarray(key[1]) * PF)]
            lines.append(group("lu_table_template", [f"delay_{suffix}"], [("variable_1", "input_net_transition"),
                               ("variable_2", "total_output_net_capacitance"), ("index_1", slews), ("index_2", loads)]))
            lines.append(group("power_lut_template", [f"energy_{suffix}"], [("variable_1", "input_transition_time"),
                               ("variable_2", "total_output_net_capacitance"), ("index_1", slews), ("index_2", loads)]))
    attributes = [
        ("comment", EscapedString(BODY_RULE)),
        ("delay_model", "table_lookup"), ("time_unit", EscapedString("1ns")), ("voltage_unit", EscapedString("1V")),
        ("current_unit", EscapedString("1uA")), ("pulling_resistance_unit", EscapedString("1kohm")),
        ("leakage_power_unit", EscapedString("1pW")), ("capacitive_load_unit", [1, "pf"]),
        ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50), ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
        ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80), ("slew_derate_from_library", 1),
        ("nom_process", 1), ("nom_temperature", corner.temp), ("nom_voltage", corner.vdd),
        ("voltage_map", ["VDD", corner.vdd]), ("voltage_map", ["VSS", 0]), ("voltage_map", ["VNW", corner.vdd]),
        ("voltage_map", ["VSUB", 0]), ("default_operating_conditions", name),
    ]
    conditions = group("operating_conditions", [name], [("process", 1), ("temperature", corner.temp), ("voltage", corner.vdd)])
    cells = [logic_cell(model, templates) for model in logic] + [physical_cell(*entry) for entry in physical]
    cells += [constant_cell(model) for model in constant]
    return group("library", [name], attributes, [conditions, *lines, *cells])


def header(corner, source):
    return "\n".join(["/*", f" laneslice at {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.",
                      f" {BODY_RULE}", f" Written by {source}; do not edit.", "*/", ""])


def write(path, library_group, corner, source):
    """Write the library and read it back; every table and figure must come back as written."""
    text = header(corner, source) + str(library_group) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    compare(library_group, read(path))


def read(path):
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError:
        raise LibertyError(f"{path} is not UTF-8 text") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path} cannot be read back: {str(error).splitlines()[0]}") from None


def _flatten(node, place=""):
    """{place: value} of every attribute under a group, tables as float arrays."""
    found = {}
    for attribute in node.attributes:
        key = f"{place}/{attribute.name}"
        while key in found:
            key += "+"
        value = attribute.value
        if isinstance(value, list) and value and all(isinstance(item, EscapedString) for item in value):
            value = np.array([np.array(str(item.value).split(","), float) for item in value])
        elif isinstance(value, EscapedString):
            value = str(value.value)
        found[key] = value
    for child in node.groups:
        name = f"{place}/{child.group_name}({','.join(map(str, child.args))})"
        while any(key.startswith(name + "/") for key in found):
            name += "+"
        found |= _flatten(child, name)
    return found


def compare(written, back):
    mine, theirs = _flatten(written), _flatten(back)
    if set(mine) != set(theirs):
        raise LibertyError(f"read back, the library differs in {sorted(set(mine) ^ set(theirs))[:3]}")
    for key, value in mine.items():
        other = theirs[key]
        if isinstance(value, np.ndarray):
            same = isinstance(other, np.ndarray) and value.shape == other.shape and np.allclose(value, other, rtol=1e-9, atol=0)
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            same = isinstance(other, (int, float)) and np.isclose(float(value), float(other), rtol=1e-9, atol=0)
        else:
            same = str(value) == str(other)
        if not same:
            raise LibertyError(f"read back, {key} is {other!r} where {value!r} was written")
