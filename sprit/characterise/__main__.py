import argparse
import os
import shlex
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

from sprit.characterise import liberty, spice, tables, verilog
from sprit.library import CELLS

COMMAND = "python -m sprit.characterise"
CONFIG = Path("signoff/sprit.toml")
EXTRACTED = Path("build/extracted")
SCHEMATIC = "cells/{cell}.cdl"
TYPICAL = "typ_1p20V_25C"


def needed(cells):
    """The cells to extract: those named, and the bias cell where one of them has bias pins."""
    extra = [tables.BIAS_CELL] if any(CELLS[c].get("bias") for c in cells) and tables.BIAS_CELL not in cells else []
    return list(cells) + extra


def given(cells, pattern):
    """Netlists named by a path pattern with {cell}, in place of a fresh extraction."""
    paths = {c: Path(pattern.replace("{cell}", c)) for c in cells}
    missing = [str(p) for p in paths.values() if not p.is_file()]
    if missing:
        raise spice.SimError(f"no netlist {', '.join(missing)}")
    return paths


def extract(cells, out):
    """signoff extract's netlists of cells, written now to build/extracted."""
    start = time.time()
    r = subprocess.run(["signoff", "extract", str(CONFIG), *cells, "--out", str(out / "extract")],
                       capture_output=True, text=True)
    (out / "extract.log").write_text(r.stdout + r.stderr)
    if r.returncode:
        raise spice.SimError(f"signoff extract failed (exit {r.returncode}); see {out / 'extract.log'}")
    paths = {c: EXTRACTED / f"{c}.spice" for c in cells}
    stale = [str(p) for p in paths.values() if not p.is_file() or p.stat().st_mtime < start - 1]
    if stale:
        raise spice.SimError(f"signoff extract wrote no new netlist for {', '.join(stale)}")
    return paths


def read(netlists, cell):
    """A cell's netlist for the decks, holding rppd resistors where its schematic does. The layout may draw one
    resistor of the schematic in pieces, so their number is LVS's to compare."""
    ports = CELLS[cell]["ports"]
    wanted = spice.holds_rppd(spice.netlist(SCHEMATIC.format(cell=cell), cell, ports, None))
    return spice.netlist(netlists[cell], cell, ports, wanted)


def characterise(cells, corners, netlists, out, workers):
    """{corner: {cell: (spec, result)}} and the log lines of every table."""
    jobs, plan = {}, {}
    for cell in cells:
        spec = CELLS[cell]
        subckt = read(netlists, cell) + (read(netlists, tables.BIAS_CELL) if spec.get("bias") else "")
        cell_arcs = tables.arcs(spec)
        cell_loads = tables.loads(spec["max_load_ff"] * 1e-15) if cell_arcs else []
        steps = tables.pin_steps(spec, cell_arcs)
        plan[cell] = (spec, cell_loads, cell_arcs)
        for c in corners.values():
            base = out / "runs" / c.name / cell
            jobs[cell, c.name, "leakage"] = partial(tables.run_leakage, base / "leakage", cell, spec, subckt, c)
            if steps:
                jobs[cell, c.name, "pins"] = partial(tables.run_pins, base / "pins", cell, spec, subckt, c, steps)
            for arc in cell_arcs:
                for rising in (True, False):
                    edge = "rise" if rising else "fall"
                    jobs[cell, c.name, arc.name, edge] = partial(
                        tables.run_table, base / f"{arc.name}_{edge}", cell, spec, subckt, c, arc, rising, cell_loads)
    done = spice.run_all(jobs, workers)

    log, results, runs = [], {}, 0
    for c in corners.values():
        results[c.name] = {}
        for cell in cells:
            spec, cell_loads, cell_arcs = plan[cell]
            result = {"loads": cell_loads, "arcs": [], "leakage": done[cell, c.name, "leakage"]["states"],
                      "caps": {p: {"rise": [], "fall": []} for p in spec["inputs"]}}
            log.append(f"{c.name} {cell} leakage: {len(result['leakage'])} states,"
                       f" {done[cell, c.name, 'leakage']['wall']:.1f} s")
            if (cell, c.name, "pins") in done:
                r = done[cell, c.name, "pins"]
                result["caps"].update(r["caps"])
                runs += r["runs"]
                log.append(f"{c.name} {cell} pins {' '.join(r['caps'])}: {r['runs']} runs, {r['wall']:.1f} s")
            for arc in cell_arcs:
                edges = {}
                for rising in (True, False):
                    edge = "rise" if rising else "fall"
                    r = done[cell, c.name, arc.name, edge]
                    edges[rising] = r["tables"]
                    caps = r["tables"]["pin_cap"]
                    in_edge = "rise" if rising != arc.inverting else "fall"
                    result["caps"][arc.related][in_edge] += [caps[tables.PIN_POINT]] + list(caps.flat)
                    runs += caps.size
                    log.append(f"{c.name} {cell} {arc.name} {edge}: {caps.size} runs, {r['points']} time points,"
                               f" {r['wall']:.1f} s")
                result["arcs"].append((arc, edges))
            results[c.name][cell] = (spec, result)
    log.append(f"{runs} transient runs in {sum(' runs, ' in line for line in log)} decks")
    return results, log


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog=COMMAND, description="Extract, characterise and write Liberty and Verilog.")
    ap.add_argument("cells", nargs="*", default=list(CELLS), help="cells of sprit.library (default: all)")
    ap.add_argument("--out", type=Path, default=Path("build"), help="build folder (default build)")
    ap.add_argument("-j", type=int, default=0, help="ngspice processes at once (default: nproc)")
    ap.add_argument("--netlists", metavar="PATTERN",
                    help="characterise these netlists and extract nothing, e.g. build/h3/extracted/{cell}.spice")
    args = ap.parse_args(argv)
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        ap.error(f"not in sprit.library: {', '.join(unknown)}")
    if args.j < 0:
        ap.error("-j must be at least 1")
    if args.netlists is not None and "{cell}" not in args.netlists:
        ap.error("--netlists needs {cell} in its path")
    command = " ".join([COMMAND] + [shlex.quote(c) for c in args.cells if args.cells != list(CELLS)])

    start = time.perf_counter()
    work = args.out / "characterise"
    work.mkdir(parents=True, exist_ok=True)
    corners = spice.locked_corners()
    spice.corner(TYPICAL)
    sizes = liberty.lef_sizes(args.out / "views" / "lef" / "sprit.lef")
    netlists = given(needed(args.cells), args.netlists) if args.netlists else extract(needed(args.cells), work)
    results, log = characterise(args.cells, corners, netlists, work, args.j or None)

    libs = args.out / "views" / "lib"
    libs.mkdir(parents=True, exist_ok=True)
    for name, cells in results.items():
        (libs / f"sprit_{name}.lib").write_text(liberty.library(corners[name], cells, sizes, command))
    typical = libs / f"sprit_{TYPICAL}.lib"
    text = verilog.library({c: CELLS[c] for c in args.cells}, liberty.read(typical), command, typical.name)
    (args.out / "views" / "verilog").mkdir(parents=True, exist_ok=True)
    (args.out / "views" / "verilog" / "sprit.v").write_text(text)

    extraction = "no extraction" if args.netlists else "extraction included"
    log.append(f"wall time {time.perf_counter() - start:.1f} s, {extraction}, with"
               f" {args.j or len(os.sched_getaffinity(0))} ngspice processes at once")
    (work / "log.txt").write_text("\n".join(log) + "\n")
    print("\n".join(log))


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        sys.exit(f"sprit.characterise: {e}")
