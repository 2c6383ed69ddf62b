import argparse
import pathlib

import klayout.db as db

from . import pcells
from .layout import lef
from .library import CELLS

GENERATOR = "python -m sprit.build"


def pcell_params(params):
    return {key: [str(v) for v in value] if isinstance(value, (list, tuple)) else value
            for key, value in params.items()}


def draw(name):
    """A layout holding the released cell `name` as one flat top cell."""
    spec = CELLS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(spec["pcell"], "Sprit", pcell_params(spec["params"]))
    if variant is None:
        raise RuntimeError(f"{name}: PCell {spec['pcell']} is not in library Sprit")
    top = layout.create_cell(name)
    top.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    layout.cleanup()
    return layout, top


def write_if_changed(path, data):
    """Leave an equal file untouched, so that make does not route the block again for nothing."""
    if not path.exists() or path.read_bytes() != data:
        path.write_bytes(data)


def gds_bytes(layout):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    return layout.write_bytes(options)


def directions(spec):
    result = {pin: "INPUT" for pin in spec["inputs"]}
    result.update({pin: "OUTPUT" for pin in spec["outputs"]})
    return result


def main():
    parser = argparse.ArgumentParser(description="Draw the released cells and write their GDS and LEF.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells of sprit.library (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args()
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        parser.error(f"not in sprit.library: {', '.join(unknown)}")
    out = pathlib.Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "views" / "lef").mkdir(parents=True, exist_ok=True)

    pcells.library()
    macros = []
    for name in args.cells:
        spec = CELLS[name]
        layout, top = draw(name)
        write_if_changed(out / "gds" / f"{name}.gds", gds_bytes(layout))
        macros.append(lef.macro(top, spec["ports"], directions(spec)))
    write_if_changed(out / "views" / "lef" / "sprit.lef", lef.library(macros, GENERATOR).encode())


if __name__ == "__main__":
    main()
