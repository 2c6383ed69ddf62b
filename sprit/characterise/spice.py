import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sprit.limits.toml"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
RPPD = "rppd"             # the one kit resistor that a cell netlist may hold
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class SimError(RuntimeError):
    """A simulation failed, a measurement is missing or an input is garbled."""


# CORNERS AND KIT

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str      # section of cornerMOSlv.lib
    res: str      # section of cornerRES.lib
    vdd: float
    temp: float


def locked_corners(path=LIMITS):
    """The corners of the locked specification, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no locked specification")
    try:
        spec = tomllib.loads(path.read_text())
        if spec.get("kit") != KIT:
            raise SimError(f"{path}: kit {spec.get('kit')!r}, not {KIT}")
        return {c["name"]: Corner(c["name"], f"mos_{c['process']}", f"res_{c.get('res', 'typ')}",
                                  float(c["vdd"]), float(c["temp"])) for c in spec["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise SimError(f"{path}: no readable corner list ({e})") from None


def corner(name, path=LIMITS):
    corners = locked_corners(path)
    if name not in corners:
        raise SimError(f"corner {name!r} is not locked in {path}; locked: {', '.join(corners)}")
    return corners[name]


def kit_paths(root, kit=KIT):
    if not root:
        raise SimError("PDK_ROOT is not set")
    base = Path(root) / kit
    paths = {"mos": base / "libs.tech/ngspice/models/cornerMOSlv.lib",
             "res": base / "libs.tech/ngspice/models/cornerRES.lib",
             "spiceinit": base / "libs.tech/ngspice/.spiceinit",
             "cells": base / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}
    for key, path in paths.items():
        if not path.is_file():
            raise SimError(f"kit {kit}: {key} file {path} not found")
    return paths


def models(c, netlists=""):
    """.lib lines for a corner; the resistor models only where a netlist uses a kit resistor."""
    kit = kit_paths(os.environ.get("PDK_ROOT", ""))
    lines = f".lib {kit['mos']} {c.mos}\n"
    if re.search(rf"\s({'|'.join(RESISTORS)})(\s|$)", netlists, re.M):
        lines += f".lib {kit['res']} {c.res}\n"
    return lines


# NETLISTS

def number(text):
    """A SPICE number with an optional scale suffix; raises if garbled."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not m:
        raise SimError(f"garbled number {text!r}")
    return float(m[1]) * SCALE.get(m[2], 1.0)


def netlist(path, cell, ports, rppd=False):
    """CELL's subcircuit from a flat netlist (signoff extract's CELL.spice or a CDL) as deck text: MOS devices,
    rppd resistors (X NODE NODE BODY rppd w= l= ...), wire resistors and capacitors. Raises if the file is absent,
    the subcircuit garbled, or it holds rppd resistors where rppd is False or none where it is True (None: either)."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no netlist")
    lines = [ln.split() for ln in re.sub(r"\n\+", " ", path.read_text()).splitlines()
             if ln.strip() and not ln.lstrip().startswith("*")]
    heads = [i for i, ln in enumerate(lines) if ln[0].lower() == ".subckt" and ln[1:2] == [cell]]
    if len(heads) != 1:
        raise SimError(f"{path}: {len(heads)} subcircuits named {cell}")
    if lines[heads[0]][2:] != ports:
        raise SimError(f"{path}: {cell} has ports {lines[heads[0]][2:]}, not {ports}")
    body, mos, resistors = [], set(), 0
    for ln in lines[heads[0] + 1:]:
        kind = ln[0][0].upper()
        if ln[0].lower().startswith(".ends"):
            break
        if kind in "MX" and len(ln) >= 6 and ln[5] in MOS:
            p = dict(x.split("=", 1) for x in ln[6:] if "=" in x)
            if len(p) != len(ln) - 6 or not {"w", "l"} <= set(p):
                raise SimError(f"{path}: garbled device {' '.join(ln)}")
            for v in p.values():
                number(v)
            mos.add(ln[5])
            body.append(("X" if kind == "M" else "") + " ".join(ln))
        elif kind == "X" and len(ln) >= 5 and ln[4] == RPPD:
            p = dict(x.split("=", 1) for x in ln[5:] if "=" in x)
            if len(p) != len(ln) - 5 or not {"w", "l"} <= set(p):
                raise SimError(f"{path}: garbled resistor {' '.join(ln)}")
            for v in p.values():
                number(v)
            resistors += 1
            body.append(" ".join(ln))
        elif kind in "CR" and len(ln) == 4:
            number(ln[3])
            body.append(" ".join(ln))
        else:
            raise SimError(f"{path}: unexpected line {' '.join(ln)}")
    else:
        raise SimError(f"{path}: {cell} has no .ends")
    if mos != set(MOS):
        raise SimError(f"{path}: {cell} lacks {set(MOS) - mos}")
    if rppd is not None and bool(resistors) != rppd:
        raise SimError(f"{path}: {cell} holds {resistors} rppd resistors, where its schematic has "
                       + ("some" if rppd else "none"))
    return f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n"


def holds_rppd(text):
    """Whether a subcircuit of netlist() holds an rppd resistor."""
    return any(line.split()[4:5] == [RPPD] for line in text.splitlines())


# RUNNING

def run(folder, text):
    """Run one deck as deck.cir in its own folder with one single-threaded ngspice process; returns the wall
    time in seconds. Any error line, a too-small time step or a non-zero exit raises with the deck's folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(text)
    # ngspice starts two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
    init = kit_paths(os.environ.get("PDK_ROOT", ""))["spiceinit"].read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env, capture_output=True, text=True)
    wall = time.perf_counter() - start
    (folder / "ngspice.log").write_text(r.stdout + r.stderr)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
    if r.returncode or bad:
        raise SimError(f"{folder}: ngspice exit {r.returncode}: {bad[:3]}")
    return wall


def run_all(jobs, workers=None):
    """jobs: {name: callable}; runs them on `workers` threads (default: the cores this process may use, as
    nproc counts them), each callable starting at most one ngspice process. Returns {name: result}; the first
    failure raises."""
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(workers) as ex:
        futures = {name: ex.submit(job) for name, job in jobs.items()}
        return {name: f.result() for name, f in futures.items()}


def read_table(path, names):
    """Columns of an ngspice wrdata file (single scale, vector names) as arrays; raises if garbled."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no ngspice output")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    missing = [n for n in names if n not in head]
    if missing:
        raise SimError(f"{path}: vectors {missing} missing from header {head}")
    try:
        rows = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise SimError(f"{path}: garbled row ({e})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(head) or not np.isfinite(rows).all():
        raise SimError(f"{path}: garbled or short table")
    return {n: rows[:, head.index(n)] for n in head}


# MEASUREMENT

def cross(t, v, level, rising, start, stop):
    """Time of the first crossing of level in direction rising inside [start, stop]; raises if none."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    d = v - level
    i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) if rising else (d[:-1] > 0) & (d[1:] <= 0))[0]
    tc = t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])
    tc = tc[(tc >= start) & (tc <= stop)]
    if not len(tc):
        raise SimError(f"no {'rising' if rising else 'falling'} crossing of {level:g} in [{start:g}, {stop:g}]")
    return float(tc[0])


def delay(t, vin, vout, vdd, in_rising, out_rising, start, stop):
    """50% to 50% delay of one edge, both crossings inside [start, stop]."""
    t0 = cross(t, vin, vdd / 2, in_rising, start, stop)
    return cross(t, vout, vdd / 2, out_rising, start, stop) - t0


def slew(t, v, vdd, rising, start, stop):
    """10% to 90% transition time of one edge inside [start, stop]."""
    a = cross(t, v, 0.1 * vdd, rising, start, stop)
    b = cross(t, v, 0.9 * vdd, rising, start, stop)
    return abs(b - a)


def charge(t, i, start, stop):
    """Charge that a current carries over [start, stop], by the trapezoid rule on the samples inside."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise SimError(f"fewer than two samples in [{start:g}, {stop:g}]")
    return float(np.trapezoid(i[inside], t[inside]))


def settled(v, rail, vdd, fraction):
    """True when the last sample lies within fraction * vdd of rail."""
    return abs(float(np.asarray(v)[-1]) - rail) <= fraction * vdd


def worst(values, larger_is_worse=True):
    """(key, value) of the worst entry of a dict; the least when larger_is_worse is False."""
    if not values:
        raise SimError("nothing to pick from: no candidate met the conditions")
    pick = max if larger_is_worse else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def mismatch_pct(rise, fall):
    return 100 * abs(rise - fall) / ((rise + fall) / 2)
