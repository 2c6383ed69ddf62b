import argparse
from pathlib import Path

from sprit.library import CELLS
from sprit.schematic.starved import GENERATORS, cdl


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprit.schematic",
                                     description="Write the CDL of every released cell that has a generator.")
    parser.add_argument("--out", type=Path, default=Path("build/cells"), help="folder for CELL.cdl")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, spec in CELLS.items():
        if spec["pcell"] in GENERATORS:
            (args.out / f"{name}.cdl").write_text(cdl(name))


if __name__ == "__main__":
    main()
