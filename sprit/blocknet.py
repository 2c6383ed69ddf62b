import argparse
import os
import re
import sys
from pathlib import Path

from sprit.library import CELLS

GENERATOR = "python -m sprit.blocknet"
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
SUPPLIES = ["VDD", "VSS"]

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^()]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"(input|output|inout|wire)\b([^()]*)", re.S)
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


class NetlistError(ValueError):
    pass


def kit_ports(path):
    """{cell: [ports]} of every subcircuit in the kit's CDL."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no kit CDL")
    return {m[1]: m[2].split() for m in re.finditer(r"^\.SUBCKT\s+(\S+)\s+(.*)$", path.read_text(), re.M | re.I)}


def read_verilog(path):
    """(module name, ports, [(master, instance, {pin: net})]) of a structural netlist with one module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    name, ports, body = modules[0]
    instances = []
    for statement in (s.strip() for s in body.split(";")):
        if not statement or DECLARATION.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        pins = CONNECTION.findall(match[3]) if match else []
        if not match or CONNECTION.sub("", match[3]).replace(",", "").strip():
            raise NetlistError(f"{path}: cannot read statement {statement!r}")
        instances.append((match[1], match[2], dict(pins)))
    return name, [p.strip() for p in ports.split(",")], instances


def cdl(verilog, kit_cdl):
    """The block's subcircuit, every instance's pins in its master's port order, supplies last."""
    name, ports, instances = read_verilog(verilog)
    masters = {**kit_ports(kit_cdl), **{cell: spec["ports"] for cell, spec in CELLS.items()}}
    lines = [f"* Written by `{GENERATOR}` from {Path(verilog).name}; do not edit.",
             f".SUBCKT {name} {' '.join(ports + SUPPLIES)}"]
    for master, instance, pins in instances:
        if master not in masters:
            raise NetlistError(f"{instance}: master {master} is neither a kit cell nor a Sprit cell")
        order = masters[master]
        unknown = sorted(set(pins) - set(order))
        missing = [p for p in order if p not in pins and p not in SUPPLIES]
        if unknown or missing:
            raise NetlistError(f"{instance} ({master}): unknown pins {unknown}, unconnected pins {missing}")
        lines.append(f"X{instance} {' '.join(pins.get(p, p) for p in order)} {master}")
    return "\n".join(lines + [".ENDS", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the block's CDL from its Verilog netlist.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="CDL file to write")
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CDL
    try:
        text = cdl(args.verilog, kit)
    except NetlistError as error:
        sys.exit(f"{GENERATOR}: {error}")
    args.out.write_text(text)


if __name__ == "__main__":
    main()
