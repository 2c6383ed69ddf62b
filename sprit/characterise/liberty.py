import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from sprit.characterise.spice import SimError
from sprit.characterise.tables import SLEWS

NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12   # Liberty units of time, capacitance, energy, leakage power
TABLES = (("cell_rise", "delay", True), ("rise_transition", "transition", True),
          ("cell_fall", "delay", False), ("fall_transition", "transition", False))


def number(x):
    return f"{x:.6g}"


def row(values):
    return EscapedString(", ".join(number(v) for v in values))


def lef_sizes(path):
    """{macro: (width, height)} in um from a LEF; raises if a macro has no SIZE."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no LEF")
    sizes = {}
    for match in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", path.read_text(), re.M | re.S):
        size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(2))
        if not size:
            raise SimError(f"{path}: macro {match.group(1)} has no SIZE")
        sizes[match.group(1)] = (float(size.group(1)), float(size.group(2)))
    return sizes


# WRITING

def header(corner):
    attributes = [("delay_model", "table_lookup"), ("capacitive_load_unit", [1, "pf"]),
                  ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
                  ("current_unit", '"1uA"'), ("pulling_resistance_unit", '"1kohm"'),
                  ("leakage_power_unit", '"1pW"'), ("nom_process", 1), ("nom_temperature", number(corner.temp)),
                  ("nom_voltage", number(corner.vdd)), ("default_max_transition", number(SLEWS[-1] / NS))]
    attributes += [(f"{kind}_threshold_pct_{edge}", 50) for kind in ("input", "output") for edge in ("rise", "fall")]
    attributes += [(f"slew_{end}_threshold_pct_{edge}", pct) for end, pct in (("lower", 10), ("upper", 90))
                   for edge in ("rise", "fall")]
    attributes.append(("slew_derate_from_library", 1))
    return [Attribute(k, v) for k, v in attributes]


def templates(cell, cell_loads):
    index = [Attribute("index_1", [row(np.array(SLEWS) / NS)]), Attribute("index_2", [row(np.array(cell_loads) / PF)])]
    return [Group("lu_table_template", [f"delay_{cell}"],
                  [Attribute("variable_1", "input_net_transition"),
                   Attribute("variable_2", "total_output_net_capacitance")] + index),
            Group("power_lut_template", [f"energy_{cell}"],
                  [Attribute("variable_1", "input_transition_time"),
                   Attribute("variable_2", "total_output_net_capacitance")] + index)]


def table(kind, template, values, cell_loads):
    return Group(kind, [template], [Attribute("index_1", [row(np.array(SLEWS) / NS)]),
                                    Attribute("index_2", [row(np.array(cell_loads) / PF)]),
                                    Attribute("values", [row(r) for r in values])])


def check_table(name, values):
    if values.shape != (len(SLEWS), values.shape[1]) or not np.isfinite(values).all():
        raise SimError(f"{name}: empty or garbled table")


def input_pin(pin, caps, max_transition):
    """caps: {"rise": [values], "fall": [values]} in F, the first of each the pin point's."""
    if not caps["rise"] or not caps["fall"]:
        raise SimError(f"pin {pin}: no run measured its capacitance on both edges")
    rise, fall = caps["rise"][0], caps["fall"][0]
    return Group("pin", [pin], [
        Attribute("direction", "input"), Attribute("capacitance", number((rise + fall) / 2 / PF)),
        Attribute("rise_capacitance", number(rise / PF)),
        Attribute("rise_capacitance_range", [number(min(caps["rise"]) / PF), number(max(caps["rise"]) / PF)]),
        Attribute("fall_capacitance", number(fall / PF)),
        Attribute("fall_capacitance_range", [number(min(caps["fall"]) / PF), number(max(caps["fall"]) / PF)]),
        Attribute("max_transition", number(max_transition / NS))])


def bias_pins(spec):
    """VBN and VBP carry no signal: a direction alone, input on the starved cells and output on the bias cell."""
    return ([Group("pin", [p], [Attribute("direction", "input")]) for p in spec.get("bias", [])]
            + [Group("pin", [p], [Attribute("direction", "output")]) for p in spec.get("bias_outputs", [])])


def cell_group(name, spec, area, result):
    """result: {"loads", "arcs": [(arc, {True: tables, False: tables})], "leakage": [(state, W)], "caps"}."""
    template = f"delay_{name}"
    if not result["leakage"]:
        raise SimError(f"{name}: no leakage state")
    leakage = [Group("leakage_power", [], [
        Attribute("when", EscapedString(" & ".join(p if v else f"!{p}" for p, v in state.items()))),
        Attribute("value", number(watts / PW))]) for state, watts in result["leakage"]]
    pins = [input_pin(p, result["caps"][p], SLEWS[-1]) for p in spec["inputs"]] + bias_pins(spec)
    for pin, function in spec["outputs"].items():
        groups = []
        for arc, edges in result["arcs"]:
            if arc.pin != pin:
                continue
            timing = [Attribute("related_pin", EscapedString(arc.related)),
                      Attribute("timing_sense", "negative_unate" if arc.inverting else "positive_unate"),
                      Attribute("timing_type", "combinational")]
            power = [Attribute("related_pin", EscapedString(arc.related))]
            if arc.when:
                timing.append(Attribute("when", EscapedString(arc.when)))
                timing.append(Attribute("sdf_cond", EscapedString(arc.when)))
                power.append(Attribute("when", EscapedString(arc.when)))
            tables = []
            for kind, key, rising in TABLES:
                values = edges[rising][key] / NS
                check_table(f"{name} {arc.name} {kind}", values)
                tables.append(table(kind, template, values, result["loads"]))
            energies = []
            for kind, rising in (("rise_power", True), ("fall_power", False)):
                values = edges[rising]["energy"] / PJ
                check_table(f"{name} {arc.name} {kind}", values)
                energies.append(table(kind, f"energy_{name}", values, result["loads"]))
            groups += [Group("timing", [], timing, tables), Group("internal_power", [], power, energies)]
        if not groups:
            raise SimError(f"{name}: output {pin} has no arc")
        pins.append(Group("pin", [pin], [
            Attribute("direction", "output"), Attribute("function", EscapedString(function)),
            Attribute("max_capacitance", number(result["loads"][-1] / PF)),
            Attribute("min_capacitance", number(result["loads"][0] / PF))], groups))
    mean = sum(w for _, w in result["leakage"]) / len(result["leakage"])
    return Group("cell", [name], [Attribute("area", f"{area:.4f}"), Attribute("cell_leakage_power",
                                                                           number(mean / PW))], leakage + pins)


def library(corner, cells, sizes, command):
    """Liberty text of one corner. cells: {name: (spec, result)} in the order to write."""
    groups = [Group("operating_conditions", [corner.name], [
        Attribute("process", 1), Attribute("temperature", number(corner.temp)),
        Attribute("voltage", number(corner.vdd))])]
    attributes = header(corner)
    for name, (spec, result) in cells.items():
        if result["arcs"]:
            groups += templates(name, result["loads"])
    for name, (spec, result) in cells.items():
        if name not in sizes:
            raise SimError(f"{name} has no SIZE in the LEF")
        groups.append(cell_group(name, spec, sizes[name][0] * sizes[name][1], result))
    text = Group("library", [f"sprit_{corner.name}"], attributes, groups)
    text.attributes.append(Attribute("default_operating_conditions", corner.name))
    return (f"/* Written by `{command}` from ngspice runs on the netlists of signoff extract. */\n"
            + str(text) + "\n")


# READING

def read(path):
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no Liberty")
    try:
        return parse_liberty(path.read_text())
    except Exception as e:   # the parser raises bare exceptions of its own
        raise SimError(f"{path}: unreadable Liberty ({e})") from None


def delay_table(lib, cell, pin, related, kind, where="", when=""):
    """(slews in s, loads in F, values in s) of one delay or transition table, of the timing group with this
    `when` (none: the group without one); where names the file in errors."""
    name = f"{where}: {cell}/{pin} {kind}" if where else f"{cell}/{pin} {kind}"
    try:
        timings = [t for t in lib.get_group("cell", cell).get_group("pin", pin).get_groups("timing")
                   if t["related_pin"] == related and (t["when"] or "") == when]
        if len(timings) != 1:
            raise SimError(f"{name}: {len(timings)} timing groups related to {related}"
                           + f" when {when}" * bool(when))
        group = timings[0].get_group(kind)
        x, y, v = (np.asarray(group.get_array(a), float) for a in ("index_1", "index_2", "values"))
    except (AssertionError, IndexError, KeyError, TypeError, ValueError) as e:
        raise SimError(f"{name}: no readable table ({e})") from None
    x, y = x.ravel(), y.ravel()
    if v.shape != (len(x), len(y)) or not (np.diff(x) > 0).all() or not (np.diff(y) > 0).all():
        raise SimError(f"{name}: garbled table")
    return x * NS, y * PF, v * NS


def timing_value(lib, cell, pin, related, kind, point, when=""):
    """One entry of a cell's delay table, in ns, at (slew index, load index)."""
    values = delay_table(lib, cell, pin, related, kind, when=when)[2]
    try:
        return float(values[point]) / NS
    except IndexError:
        raise SimError(f"{cell}/{pin} {kind}: no entry {point}") from None
