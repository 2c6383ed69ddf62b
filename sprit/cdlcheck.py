import argparse
import sys
from collections import namedtuple
from pathlib import Path

from sprit.library import CELLS
from sprit.pcells.delay_element import delay_element_stages
from sprit.pcells.tapered_driver import driver_stages
from sprit.schematic.starved import GENERATORS, cdl as generated_cdl
from sprit.sizing import SimError, number as spice_number

CELL_DIR = Path("cells")
LENGTH = 0.13                              # um
TERMINALS = ("drain", "gate", "source", "bulk")
PARAMETERS = ("m", "w", "l", "ng")

Device = namedtuple("Device", "name nets model params")
Slot = namedtuple("Slot", "stage kind nets model fingers width")     # width of one finger in um

# stages, input pin and output pin of each PCell's chain
CHAINS = {
    "DelayElement": lambda p: (delay_element_stages(p["strength"], p["pn_ratio"], p["fingers"]), "A", "Y"),
    "TaperedDriver": lambda p: (driver_stages(p["stages"], p["strength"], p["taper"], p["fingers"], p["pn_ratio"]),
                                "A", "X" if p["stages"] % 2 == 0 else "Y"),
}


class CdlError(RuntimeError):
    """A CDL file or a library entry can't be read."""


# READER

def number(text, where):
    try:
        return spice_number(text)
    except SimError:
        raise CdlError(f"{where}: garbled number {text!r}") from None


def statements(path):
    """(line number, fields) of each statement, continuations joined and comments dropped."""
    result = []
    for line, text in enumerate(path.read_text().splitlines(), 1):
        if text.startswith("+"):
            if not result:
                raise CdlError(f"{path}:{line}: continuation with nothing before it")
            result[-1][1].extend(text[1:].split())
        elif text.strip() and not text.lstrip().startswith("*"):
            result.append((line, text.split()))
    return result


def device(fields, where):
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise CdlError(f"{where}: device line needs a name, four nets and a model: {' '.join(fields)}")
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        key = key.lower()
        if key not in PARAMETERS or key in params:
            raise CdlError(f"{where}: unknown or repeated parameter {field!r}")
        if not equals or not value:
            raise CdlError(f"{where}: parameter {field!r} has no value")
        params[key] = number(value, where)
    if not {"w", "l"} <= set(params):
        raise CdlError(f"{where}: {fields[0]} has no w or no l")
    for key in ("m", "ng"):
        value = params.setdefault(key, 1.0)
        if value != int(value) or value < 1:
            raise CdlError(f"{where}: {key}={value:g} is not a whole number of at least 1")
        params[key] = int(value)
    params["w"], params["l"] = params["w"] * 1e6, params["l"] * 1e6
    return Device(fields[0], tuple(fields[1:5]), fields[5], params)


def read(path, cell):
    """Ports and devices of cell's subcircuit in a CDL file; raises on any line it can't read."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no CDL file")
    subcircuits, current = {}, None
    for line, fields in statements(path):
        where = f"{path}:{line}"
        keyword = fields[0].lower()
        if keyword == ".subckt" and current is None and len(fields) > 1 and fields[1] not in subcircuits:
            current = fields[1]
            subcircuits[current] = (fields[2:], [])
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword.startswith("m") and current is not None:
            subcircuits[current][1].append(device(fields, where))
        else:
            raise CdlError(f"{where}: unexpected line {' '.join(fields)}")
    if current is not None:
        raise CdlError(f"{path}: subcircuit {current} has no .ENDS")
    if cell not in subcircuits:
        raise CdlError(f"{path}: no subcircuit {cell}")
    return subcircuits[cell]


# PCELL SIZES

def expected(name):
    """The devices that the PCell draws for a released cell, input stage first."""
    cell = CELLS[name]
    chain = CHAINS.get(cell["pcell"])
    if chain is None:
        raise CdlError(f"{name}: no stage function for PCell {cell['pcell']!r}")
    stages, input_pin, output_pin = chain(cell["params"])
    names = [input_pin] + [f"n{k}" for k in range(1, len(stages))] + [output_pin]
    slots = []
    for k, (fingers, nmos_width, pmos_width) in enumerate(stages):
        for kind, model, rail, width in (("nMOS", "sg13_lv_nmos", "VSS", nmos_width),
                                         ("pMOS", "sg13_lv_pmos", "VDD", pmos_width)):
            slots.append(Slot(k + 1, kind, (names[k + 1], names[k], rail, rail), model, fingers, width))
    return slots


# COMPARISON

def um(value):
    return f"{value:.3f} um"


def swapped(dev):
    """The device with drain and source exchanged, which is the same circuit."""
    drain, gate, source, bulk = dev.nets
    return dev._replace(nets=(source, gate, drain, bulk))


def figures(slot, dev):
    """(figure, CDL value, PCell value) of every field that differs; widths and lengths at 1 nm."""
    rows = [("model", dev.model, slot.model), *zip(TERMINALS, dev.nets, slot.nets),
            ("m", dev.params["m"], 1), ("fingers", dev.params["ng"], slot.fingers),
            ("total width", um(dev.params["w"]), um(slot.fingers * slot.width)),
            ("length", um(dev.params["l"]), um(LENGTH))]
    return [row for row in rows if row[1] != row[2]]


def check_generated(name, cells=CELL_DIR):
    """A CDL written by sprit.schematic must equal what the generator writes now."""
    path = Path(cells) / f"{name}.cdl"
    if not path.is_file():
        raise CdlError(f"{path}: no CDL file")
    committed, fresh = path.read_text().splitlines(), generated_cdl(name).splitlines()
    for line, (old, new) in enumerate(zip(committed, fresh), 1):
        if old != new:
            return [f"{name} line {line}: CDL {old!r}, python -m sprit.schematic {new!r}"]
    if len(committed) != len(fresh):
        return [f"{name}: CDL has {len(committed)} lines, python -m sprit.schematic {len(fresh)}"]
    return []


def check(name, cells=CELL_DIR):
    """One message per difference between a cell's CDL and its PCell; raises if either can't be read."""
    if CELLS[name]["pcell"] in GENERATORS:
        return check_generated(name, cells)
    slots = expected(name)
    ports, devices = read(Path(cells) / f"{name}.cdl", name)
    problems = []
    if ports != CELLS[name]["ports"]:
        problems.append(f"{name} ports: CDL {' '.join(ports)}, library {' '.join(CELLS[name]['ports'])}")

    # match on terminals and model, then give a leftover device the one open slot a field away
    found, left = {}, []
    for dev in devices:
        slot = next((s for s in slots if s.model == dev.model and s.nets in (dev.nets, swapped(dev).nets)), None)
        if slot is not None and slot.nets != dev.nets:
            dev = swapped(dev)
        if slot is None:
            left.append(dev)
        elif slot in found:
            problems.append(f"{name} {dev.name} (stage {slot.stage} {slot.kind}) devices: "
                            f"CDL {found[slot].name} and {dev.name}, PCell one")
        else:
            found[slot] = dev
    for dev in left:
        near = [(s, d) for s in slots if s not in found for d in (dev, swapped(dev))
                if sum(a != b for a, b in zip((s.model, *s.nets), (d.model, *d.nets))) == 1]
        if len(near) == 1:
            found[near[0][0]] = near[0][1]
        else:
            problems.append(f"{name} {dev.name} device: CDL {' '.join(dev.nets)} {dev.model}, PCell none")

    for slot in slots:
        dev = found.get(slot)
        if dev is None:
            problems.append(f"{name} stage {slot.stage} {slot.kind} device: CDL none, PCell "
                            f"{' '.join(slot.nets)} {slot.model} {slot.fingers} x {um(slot.width)}")
            continue
        for figure, cdl, pcell in figures(slot, dev):
            problems.append(f"{name} {dev.name} (stage {slot.stage} {slot.kind}) {figure}: CDL {cdl}, PCell {pcell}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprit.cdlcheck",
                                     description="Check every released cell's CDL against its PCell's sizes.")
    parser.add_argument("--cells", type=Path, default=CELL_DIR, help="folder of CELL.cdl files")
    args = parser.parse_args(argv)
    failed = False
    for name in CELLS:
        try:
            problems = check(name, args.cells)
        except CdlError as error:
            problems = [str(error)]
        if problems:
            failed = True
            print("\n".join(problems))
        elif CELLS[name]["pcell"] in GENERATORS:
            print(f"{name}: CDL equals python -m sprit.schematic")
        else:
            print(f"{name}: {len(expected(name))} devices match {CELLS[name]['pcell']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
