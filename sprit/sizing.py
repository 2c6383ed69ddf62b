import argparse
import datetime
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sprit.layout.template import MAX_NMOS_FINGER, MAX_PMOS_FINGER
from sprit.library import CELLS
from sprit.pcells.inverter import FINGER_GRID, UNIT_NMOS, UNIT_PMOS

KIT = "ihp-sg13g2"
OUT = Path("build/sizing")
POST = Path("build/postlayout")
CORNERS = {  # name: (model section, vdd, temperature)
    "typ_1p20V_25C": ("mos_tt", 1.20, 25),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125),
}
L = 0.13
INV1 = (1, UNIT_NMOS, 1, UNIT_PMOS)    # sg13g2_inv_1
BUF8_IN = (3, 0.74, 3, 1.12)           # sg13g2_buf_8 first stage, 5.58 um of gate
GRID = FINGER_GRID
NMAX, PMAX = MAX_NMOS_FINGER, MAX_PMOS_FINGER
TAP_LOAD = 1.5e-15 + 1.0e-15           # flip-flop D pin stand-in + tap wire
DRV_LOAD = 100e-15
SLEW = 40e-12                          # input ramp, 10% to 90%
STEPS = 50                             # maximum time step = SLEW / STEPS
JOBS = 3                               # ngspice processes at once
SCALES = ("time", "v-sweep")           # written by wrdata on its own


class SimError(RuntimeError):
    """A simulation failed or a measurement is missing."""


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


def worst(values, larger_is_worse=True):
    """(key, value) of the worst entry of a dict; the least when larger_is_worse is False."""
    if not values:
        raise SimError("nothing to pick from: no candidate met the conditions")
    pick = max if larger_is_worse else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def mismatch_pct(rise, fall):
    return 100 * abs(rise - fall) / ((rise + fall) / 2)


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


# NETLISTS

def kit_paths(root, kit=KIT):
    if not root:
        raise SimError("PDK_ROOT is not set")
    base = Path(root) / kit
    p = {"models": base / "libs.tech/ngspice/models/cornerMOSlv.lib",
         "spiceinit": base / "libs.tech/ngspice/.spiceinit",
         "cells": base / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}
    for k, f in p.items():
        if not f.is_file():
            raise SimError(f"kit {kit}: {k} file {f} not found")
    return p


def check_stage(s):
    nf, nw, pf, pw = s
    ok = (isinstance(nf, int) and isinstance(pf, int) and nf >= 1 and pf >= 1
          and 0 < nw <= NMAX and 0 < pw <= PMAX
          and abs(nw / GRID - round(nw / GRID)) < 1e-6 and abs(pw / GRID - round(pw / GRID)) < 1e-6)
    if not ok:
        raise ValueError(f"stage {s} breaks the row template")
    return s


def gate_um(s):
    return s[0] * s[1] + s[2] * s[3]


def devices(tag, a, y, s, m=1, vdd="vdd", vss="0"):
    nf, nw, pf, pw = check_stage(s)
    mm = f" m={m:g}" if m != 1 else ""
    return (f"XN{tag} {y} {a} {vss} {vss} sg13_lv_nmos w={nf * nw:.3f}u l={L}u ng={nf}{mm}\n"
            f"XP{tag} {y} {a} {vdd} {vdd} sg13_lv_pmos w={pf * pw:.3f}u l={L}u ng={pf}{mm}\n")


def subckt(name, stages, a="A", y="Y"):
    """A cell from its stages, or a netlist's subcircuit (text) renamed to name."""
    if isinstance(stages, str):
        return re.sub(r"^\.subckt \S+", f".subckt {name}", stages)
    nodes = [a] + [f"n{i}" for i in range(1, len(stages))] + [y]
    body = "".join(devices(i, nodes[i], nodes[i + 1], s, 1, "VDD", "VSS") for i, s in enumerate(stages))
    return f".subckt {name} {a} {y} VDD VSS\n{body}.ends\n"


def inst(tag, cell, a, y):
    """An instance; the kit's cells put the output first, ours the input."""
    return f"X{tag} {y} {a} vdd 0 {cell}\n" if cell.startswith("sg13g2_") else f"X{tag} {a} {y} vdd 0 {cell}\n"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    """A SPICE number with an optional scale suffix; raises if garbled."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not m:
        raise SimError(f"garbled number {text!r}")
    return float(m[1]) * SCALE.get(m[2], 1.0)


def netlist(path, cell, ports):
    """CELL's subcircuit from a flat netlist (signoff extract's CELL.spice or a CDL) as deck text;
    raises if the file is absent or the subcircuit garbled."""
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
    body, mos = [], set()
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
        elif kind in "CR" and len(ln) == 4:
            number(ln[3])
            body.append(" ".join(ln))
        else:
            raise SimError(f"{path}: unexpected line {' '.join(ln)}")
    else:
        raise SimError(f"{path}: {cell} has no .ends")
    if mos != set(MOS):
        raise SimError(f"{path}: {cell} lacks {set(MOS) - mos}")
    return f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n"


def pwl(t1, t2, vdd):
    r = SLEW / 0.8
    return f"PWL(0 0 {t1:g} 0 {t1 + r:g} {vdd} {t2:g} {vdd} {t2 + r:g} 0)"


def deck(corner, body, analysis, vectors, cells=False):
    lib, vdd, temp = CORNERS[corner]
    k = kit_paths(os.environ.get("PDK_ROOT", ""))
    inc = f".include {k['cells']}\n" if cells else ""
    return (f"* sprit.sizing {corner}\n.lib {k['models']} {lib}\n{inc}.temp {temp}\n"
            f"VDD vdd 0 {vdd}\n{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{analysis}\nwrdata out.txt {' '.join(v for v in vectors if v not in SCALES)}\n.endc\n.end\n"), vectors


def tran(stop):
    return f"tran {SLEW / STEPS:g} {stop:g} 0 {SLEW / STEPS:g}"


# RUNNING

def run(name, text, vectors):
    """Run one deck in its own folder with one ngspice process; return its columns."""
    d = OUT / "runs" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / "deck.cir").write_text(text)
    shutil.copy(kit_paths(os.environ.get("PDK_ROOT", ""))["spiceinit"], d / ".spiceinit")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, capture_output=True, text=True)
    (d / "ngspice.log").write_text(r.stdout + r.stderr)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
    if r.returncode or bad:
        raise SimError(f"{d}: ngspice exit {r.returncode}: {bad[:3]}")
    return read_table(d / "out.txt", vectors)


def run_all(jobs):
    """jobs: {name: (deck text, vectors)} run JOBS at a time; any failure raises."""
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {n: ex.submit(run, n, txt, vec) for n, (txt, vec) in jobs.items()}
        return {n: f.result() for n, f in futs.items()}


# BENCHES, EACH GIVING (DECK, VECTORS)

E1, E2, E3 = 100e-12, 1.1e-9, 2.1e-9   # input edges: rises at E1, falls at E2; run ends at E3


def fit_bench(corner):
    """One 1 um device of each type at |Vds| = VDD/2, gate swept."""
    vdd = CORNERS[corner][1]
    body = (f"VG g 0 0\nVDN dn 0 {vdd / 2}\nVDP dp 0 {vdd / 2}\nEGP gp vdd g 0 -1\n"
            f"XN dn g 0 0 sg13_lv_nmos w=1u l={L}u ng=1\nXP dp gp vdd vdd sg13_lv_pmos w=1u l={L}u ng=1\n")
    return deck(corner, body, f"dc VG 0 {vdd} 0.005", ["v-sweep", "i(VDN)", "i(VDP)"])


def fit_devices(r, vdd):
    """Square-law beta (A/V^2 per um) and |V_T| near V_M: sqrt(I) linear in |Vgs| over VDD/2 +- 0.15 V."""
    v = r["v-sweep"]
    w = (v >= vdd / 2 - 0.15) & (v <= vdd / 2 + 0.15)
    out = {}
    for dev, i in (("n", -r["i(VDN)"]), ("p", r["i(VDP)"])):
        if (i[w] <= 0).any():
            raise SimError(f"{dev}MOS current not positive in the fit window")
        a, b = np.polyfit(v[w], np.sqrt(i[w]), 1)
        out[dev] = {"beta": float(2 * a * a), "vt": float(-b / a)}    # I = beta/2 (Vgs - V_T)^2
    return out


def vm_hand(fit, wn, wp, vdd):
    """V_M from the saturation-current balance with beta scaled by total width."""
    bn, bp = np.sqrt(fit["n"]["beta"] * wn), np.sqrt(fit["p"]["beta"] * wp)
    return float((bp * (vdd - fit["p"]["vt"]) + bn * fit["n"]["vt"]) / (bn + bp))


def centred_ratio(fit, vdd):
    """Wp/Wn that puts V_M at VDD/2."""
    n, p = fit["n"], fit["p"]
    return n["beta"] * (vdd / 2 - n["vt"]) ** 2 / (p["beta"] * (vdd / 2 - p["vt"]) ** 2)


def line_bench(corner, stages, n=9):
    """One line per stage: n cells each loaded by the next cell and the tap load (one extra cell at the end)."""
    vdd = CORNERS[corner][1]
    b, vec = f"VA in 0 {pwl(E1, E2, vdd)}\n", []
    for j, s in enumerate(stages):
        nodes = ["in"] + [f"l{j}_{i}" for i in range(1, n + 2)]
        b += subckt(f"sprit_tdc_delay_{j}", s if isinstance(s, str) else [s]) + "".join(
            inst(f"{j}_{i}", f"sprit_tdc_delay_{j}", nodes[i - 1], nodes[i]) + f"C{j}_{i} {nodes[i]} 0 {TAP_LOAD:g}\n"
            for i in range(1, n + 2))
        vec += [f"v(l{j}_4)", f"v(l{j}_5)"]
    return deck(corner, b, tran(E3), vec)


def line_measure(r, j, vdd):
    """Rise and fall delay of the fifth cell (input l4 rises at the first edge, so its output falls)."""
    t, a, y = r["time"], r[f"v(l{j}_4)"], r[f"v(l{j}_5)"]
    m = {"fall": delay(t, a, y, vdd, True, False, E1, E2), "rise": delay(t, a, y, vdd, False, True, E2, E3),
         "fall_slew": slew(t, y, vdd, False, E1, E2), "rise_slew": slew(t, y, vdd, True, E2, E3)}
    m["lsb"] = (m["rise"] + m["fall"]) / 2
    m["signed_pct"] = 100 * (m["rise"] - m["fall"]) / m["lsb"]
    m["mismatch_pct"] = mismatch_pct(m["rise"], m["fall"])
    return m


def vtc_bench(corner, stages):
    vdd = CORNERS[corner][1]
    b = "VA a 0 0\n" + "".join(subckt(f"sprit_tdc_delay_{j}", [s]) + inst(j, f"sprit_tdc_delay_{j}", "a", f"y{j}")
                                for j, s in enumerate(stages))
    return deck(corner, b, f"dc VA 0 {vdd} 0.0005", ["v-sweep"] + [f"v(y{j})" for j in range(len(stages))])


def vtc_vm(r, j):
    v = r["v-sweep"]
    return cross(v, r[f"v(y{j})"] - v, 0.0, False, v[0], v[-1])


HS = (1, 2, 3, 4, 5)


def le_bench(corner, unit):
    """Per fanout h a chain of the unit inverter sized 1, h, .., h^4 (the h^2 stage is measured), and a probe
    unit driven straight from a ramp and loaded by four units, for the input charge."""
    vdd = CORNERS[corner][1]
    b = f"VA in 0 {pwl(E1, E2, vdd)}\nVC c 0 {pwl(E1, E2, vdd)}\n"
    for h in HS:
        nodes = ["in"] + [f"h{h}_{i}" for i in range(1, 6)]
        b += "".join(devices(f"{h}_{i}", nodes[i], nodes[i + 1], unit, h ** i) for i in range(5))
    b += devices("c", "c", "cy", unit) + devices("l", "cy", "cz", unit, 4)
    return deck(corner, b, tran(E3), [f"v(h{h}_{i})" for h in HS for i in (2, 3)] + ["i(VC)"])


def charge_cap(r, vdd, name):
    """Input capacitance from the charge the ramp source gives, mean of both edges."""
    t, i = r["time"], r[name]
    q = [abs(np.trapezoid(i[(t >= a) & (t < b)], t[(t >= a) & (t < b)])) for a, b in ((0, E2), (E2, E3))]
    return float(np.mean(q) / vdd)


def le_fit(r, vdd, unit):
    """d = g h + p per edge: slope and intercept in seconds; tau is the mean slope (g = 1 for the inverter)."""
    t = r["time"]
    d = {"fall": [delay(t, r[f"v(h{h}_2)"], r[f"v(h{h}_3)"], vdd, True, False, E1, E2) for h in HS],
         "rise": [delay(t, r[f"v(h{h}_2)"], r[f"v(h{h}_3)"], vdd, False, True, E2, E3) for h in HS]}
    f = {e: [float(x) for x in np.polyfit(HS, d[e], 1)] for e in d}
    tau = (f["rise"][0] + f["fall"][0]) / 2
    return {**f, "tau": tau, "p": (f["rise"][1] + f["fall"][1]) / 2 / tau,
            "c_um": charge_cap(r, vdd, "i(VC)") / gate_um(unit)}


def le_delays(le, h):
    return {"rise": le["rise"][0] * h + le["rise"][1], "fall": le["fall"][0] * h + le["fall"][1]}


def drv_bench(corner, cells, kit=""):
    """cells: {tag: stages or a netlist's subcircuit, or None for sg13g2_buf_8}. Per cell: ramp -> sg13g2_inv_1 ->
    cell -> 100 fF, and the cell driven straight from the ramp into 100 fF for its input charge. kit: subcircuits
    of sg13g2_inv_1 and sg13g2_buf_8 in place of the kit's netlist."""
    vdd = CORNERS[corner][1]
    b, vec = kit + f"VI in 0 {pwl(E1, E2, vdd)}\n", ["v(in)"]
    for t, st in cells.items():
        name = "sg13g2_buf_8" if st is None else f"sprit_clkdrv_8_{t}"
        b += (subckt(name, st, "A", "X") if st else "") + inst(f"I{t}", "sg13g2_inv_1", "in", f"a{t}")
        b += inst(f"D{t}", name, f"a{t}", f"x{t}") + f"CL{t} x{t} 0 {DRV_LOAD:g}\n"
        b += f"VC{t} c{t} 0 {pwl(E1, E2, vdd)}\n" + inst(f"C{t}", name, f"c{t}", f"cx{t}")
        b += f"CC{t} cx{t} 0 {DRV_LOAD:g}\n"
        vec += [f"v(a{t})", f"v(x{t})", f"i(VC{t})"]
    return deck(corner, b, tran(E3), vec, cells=not kit)


def drv_measure(r, t, vdd):
    """Input A rises at the second edge (the inv_1 input falls): X rises there."""
    tm, i, a, x = r["time"], r["v(in)"], r[f"v(a{t})"], r[f"v(x{t})"]
    m = {"fall": delay(tm, a, x, vdd, False, False, E1, E2), "rise": delay(tm, a, x, vdd, True, True, E2, E3),
         "fall_from_inv1": delay(tm, i, x, vdd, True, False, E1, E2),
         "rise_from_inv1": delay(tm, i, x, vdd, False, True, E2, E3),
         "fall_slew": slew(tm, x, vdd, False, E1, E2), "rise_slew": slew(tm, x, vdd, True, E2, E3),
         "a_slew": (slew(tm, a, vdd, False, E1, E2) + slew(tm, a, vdd, True, E2, E3)) / 2,
         "cin": charge_cap(r, vdd, f"i(VC{t})")}
    m["skew_pct"] = 100 * (m["rise"] - m["fall"]) / ((m["rise"] + m["fall"]) / 2)
    return m


# SIZING

KS = (2, 3)                       # tdc_delay candidates: k times inv_1's nMOS, 0.74 um fingers
LSB_STRETCH, LSB_SLOW = 30e-12, 75e-12
LSB_ROOM = 0.9                    # pre-layout LSB at most 90% of the limits, room for extraction
CIN_ROOM, SKEW_ROOM = 0.95, 0.5   # pre-layout cin ratio and |skew| % caps, room for extraction
# clkdrv_8 grid: stage 1 is 3 + 3 fingers using the whole gate budget CIN_ROOM x buf_8's, split between
# nMOS (GRID_A) and pMOS; stage 2 is 8 nMOS fingers of 0.74 um and 8 pMOS fingers of GRID_C.
GRID_A = (0.70, 0.72, 0.74, 0.76, 0.78)
GRID_C = tuple(round(1.08 + 0.01 * i, 2) for i in range(17))


def snap(w):
    return round(round(w / GRID) * GRID, 2)


def balance_width(ws, signed):
    """Grid width in [min ws, max ws] with the least worst |interpolated mismatch| over corners."""
    grid = np.arange(min(ws), max(ws) + GRID / 2, GRID)
    worst_abs = np.max([np.abs(np.interp(grid, ws, s)) for s in signed], axis=0)
    i = int(np.argmin(worst_abs))
    if i in (0, len(grid) - 1):
        raise SimError(f"the balance lies at or beyond the end of the sweep {min(ws)} .. {max(ws)} um")
    return snap(grid[i])


def main():
    t0 = time.time()
    kit_paths(os.environ.get("PDK_ROOT", ""))
    OUT.mkdir(parents=True, exist_ok=True)
    C, typ = list(CORNERS), "typ_1p20V_25C"
    vdd = {c: CORNERS[c][1] for c in C}
    res = {"date": datetime.date.today().isoformat(), "run": "python -m sprit.sizing", "corners": CORNERS}

    # 1: device fits (hand V_M and P/N ratio) and the kit's sg13g2_buf_8
    r = run_all({**{f"fit_{c}": fit_bench(c) for c in C}, **{f"buf8_{c}": drv_bench(c, {"b": None}) for c in C}})
    fit = {c: fit_devices(r[f"fit_{c}"], vdd[c]) for c in C}
    buf8 = {c: drv_measure(r[f"buf8_{c}"], "b", vdd[c]) for c in C}
    ratio = {c: centred_ratio(fit[c], vdd[c]) for c in C}
    pw_hand = snap(INV1[1] * ratio[typ])
    unit = (2, INV1[1], 2, pw_hand)   # two fingers: drain area per um close to the cells' 3 and 8 fingers

    # 2: logical effort of the unit inverter, tdc_delay pMOS sweep, clkdrv_8 grid
    ws = [w for w in (snap(pw_hand + GRID * i) for i in range(-12, 7, 2)) if w <= PMAX]
    sweep = [(k, INV1[1], k, w) for k in KS for w in ws]
    budget = CIN_ROOM * gate_um(BUF8_IN) / 3
    grid = [((3, a, 3, round(float(np.floor((budget - a) / GRID + 1e-6)) * GRID, 2)), (8, INV1[1], 8, cc))
            for a in GRID_A for cc in GRID_C]
    chunks = [dict(list(enumerate(grid))[i:i + 30]) for i in range(0, len(grid), 30)]
    jobs = {f"le_{c}": le_bench(c, unit) for c in C}
    jobs.update({f"sweep_{c}": line_bench(c, sweep) for c in C})
    jobs.update({f"drv_{c}_{i}": drv_bench(c, ch) for c in C for i, ch in enumerate(chunks)})
    r = run_all(jobs)
    le = {c: le_fit(r[f"le_{c}"], vdd[c], unit) for c in C}
    sw = {c: [line_measure(r[f"sweep_{c}"], j, vdd[c]) for j in range(len(sweep))] for c in C}
    drv = {c: {t: drv_measure(r[f"drv_{c}_{i}"], t, vdd[c]) for i, ch in enumerate(chunks) for t in ch} for c in C}

    # tdc_delay: balanced width per k from the sweep, then k from the LSB room
    tdc_k = {}
    for k in KS:
        js = [j for j, s in enumerate(sweep) if s[0] == k]
        tdc_k[k] = (k, INV1[1], k, balance_width(ws, [[sw[c][j]["signed_pct"] for j in js] for c in C]))
    r = run_all({**{f"tdc_{c}": line_bench(c, list(tdc_k.values())) for c in C},
                 **{f"vtc_{c}": vtc_bench(c, list(tdc_k.values())) for c in C}})
    line = {k: {c: line_measure(r[f"tdc_{c}"], j, vdd[c]) for c in C} for j, k in enumerate(KS)}
    vm = {k: {c: vtc_vm(r[f"vtc_{c}"], j) for c in C} for j, k in enumerate(KS)}
    fits = [k for k in KS if line[k][typ]["lsb"] <= LSB_ROOM * LSB_STRETCH
            and line[k]["slow_1p08V_125C"]["lsb"] <= LSB_ROOM * LSB_SLOW]
    k = fits[0] if fits else KS[-1]
    tdc = tdc_k[k]
    wn, wp = tdc[0] * tdc[1], tdc[2] * tdc[3]
    g_hand = {kk: kk * (INV1[1] + pw_hand) for kk in KS}
    res["tdc"] = {
        "stage": tdc, "k": k, "hand_pmos_width": pw_hand, "centred_ratio": ratio, "fit": fit,
        "sweep_widths": ws, "sweep": {c: {str(s): sw[c][j] for j, s in enumerate(sweep)} for c in C},
        "per_k": {str(kk): {"stage": tdc_k[kk], "sim": line[kk], "vm_sim": vm[kk],
                            "hand": {c: le_delays(le[c], 1 + TAP_LOAD / (le[c]["c_um"] * g_hand[kk])) for c in C}}
                  for kk in KS},
        "vm_hand": {c: vm_hand(fit[c], wn, wp, vdd[c]) for c in C}, "vm_sim": vm[k]}

    # clkdrv_8: the least worst delay ratio among grid points with room on cin and skew
    ok = {t: worst({(c, e): drv[c][t][e] / buf8[c][e] for c in C for e in ("rise", "fall")})[1] for t in drv[typ]
          if worst({c: drv[c][t]["cin"] / buf8[c]["cin"] for c in C})[1] <= CIN_ROOM
          and worst({c: abs(drv[c][t]["skew_pct"]) for c in C})[1] <= SKEW_ROOM}
    best = worst(ok, larger_is_worse=False)[0]
    st = grid[best]
    g1, g2 = gate_um(st[0]), gate_um(st[1])

    def hand(c, g1, g2):
        d1, d2 = le_delays(le[c], g2 / g1), le_delays(le[c], DRV_LOAD / (le[c]["c_um"] * g2))
        return {"rise": d1["fall"] + d2["rise"], "fall": d1["rise"] + d2["fall"], "h1": g2 / g1,
                "h2": DRV_LOAD / (le[c]["c_um"] * g2), "H": DRV_LOAD / (le[c]["c_um"] * g1)}
    b8 = (gate_um(BUF8_IN), 8 * (0.74 + 1.12))
    res["clkdrv"] = {
        "stages": st, "le": le, "unit": unit, "buf8": buf8, "sim": {c: drv[c][best] for c in C},
        "hand": {c: hand(c, g1, g2) for c in C}, "hand_buf8": {c: hand(c, *b8) for c in C},
        "cin_ratio_hand": g1 / gate_um(BUF8_IN),
        "ratios": {c: {"rise": drv[c][best]["rise"] / buf8[c]["rise"], "fall": drv[c][best]["fall"] / buf8[c]["fall"],
                       "rise_from_inv1": drv[c][best]["rise_from_inv1"] / buf8[c]["rise_from_inv1"],
                       "fall_from_inv1": drv[c][best]["fall_from_inv1"] / buf8[c]["fall_from_inv1"],
                       "cin": drv[c][best]["cin"] / buf8[c]["cin"]} for c in C},
        "grid": {str(grid[t]): {c: drv[c][t] for c in C} for t in drv[typ]}}
    write_results(res, t0, summary)


def write_results(res, t0, summarise):
    res["seconds"] = round(time.time() - t0, 1)
    (OUT / "results.json").write_text(json.dumps(res, indent=1, default=float))
    report = summarise(res)
    (OUT / "summary.txt").write_text(report)
    print(report)


def summary(res):
    ps = lambda x: f"{x * 1e12:.2f}"  # noqa: E731
    t, d = res["tdc"], res["clkdrv"]
    out = [f"{res['run']}, {res['date']}, {res['seconds']} s; pre-layout, schematic netlists, no extraction"]
    for c in CORNERS:
        f, le = t["fit"][c], d["le"][c]
        out.append(f"{c}: nMOS beta {f['n']['beta'] * 1e6:.0f} uA/V^2/um V_T {f['n']['vt']:.3f} V;"
                   f" pMOS beta {f['p']['beta'] * 1e6:.0f} uA/V^2/um |V_T| {f['p']['vt']:.3f} V;"
                   f" Wp/Wn for V_M = VDD/2: {t['centred_ratio'][c]:.3f}")
        out.append(f"  unit {d['unit']}: tau {ps(le['tau'])} ps, p {le['p']:.2f}, c_in {le['c_um'] * 1e15:.3f} fF/um;"
                   f" rise {ps(le['rise'][0])} h + {ps(le['rise'][1])} ps, fall {ps(le['fall'][0])} h"
                   f" + {ps(le['fall'][1])} ps")
    out.append(f"sprit_tdc_delay {t['stage']} (k = {t['k']}); hand pMOS finger {t['hand_pmos_width']} um;"
               f" sprit.library has {CELLS['sprit_tdc_delay']['params']}")
    for c in CORNERS:
        out.append(f"  {c}: V_M hand {t['vm_hand'][c]:.3f} V, simulated {t['vm_sim'][c]:.3f} V")
        for kk, v in t["per_k"].items():
            s, h = v["sim"][c], v["hand"][c]
            out.append(f"    k = {kk} {v['stage']}: rise {ps(s['rise'])} fall {ps(s['fall'])} ps"
                       f" (hand {ps(h['rise'])} / {ps(h['fall'])}), LSB {ps(s['lsb'])} ps,"
                       f" mismatch {s['mismatch_pct']:.2f} %,"
                       f" slew rise {ps(s['rise_slew'])} fall {ps(s['fall_slew'])} ps")
    out.append(f"sprit_clkdrv_8 {d['stages']}; cin ratio hand {d['cin_ratio_hand']:.3f};"
               f" sprit.library has {CELLS['sprit_clkdrv_8']['params']}")
    for c in CORNERS:
        s, h, hb, b, q = d["sim"][c], d["hand"][c], d["hand_buf8"][c], d["buf8"][c], d["ratios"][c]
        out.append(f"  {c}: H {h['H']:.2f} h1 {h['h1']:.2f} h2 {h['h2']:.2f};"
                   f" rise {ps(s['rise'])} fall {ps(s['fall'])} ps"
                   f" (hand {ps(h['rise'])} / {ps(h['fall'])}), skew {s['skew_pct']:+.2f} %,"
                   f" slew rise {ps(s['rise_slew'])} fall {ps(s['fall_slew'])} ps")
        out.append(f"    sg13g2_buf_8: rise {ps(b['rise'])} fall {ps(b['fall'])} ps (hand {ps(hb['rise'])} /"
                   f" {ps(hb['fall'])}), skew {b['skew_pct']:+.2f} %, cin {b['cin'] * 1e15:.2f} fF")
        out.append(f"    ratios: rise {q['rise']:.3f} fall {q['fall']:.3f} (from the inv_1 input"
                   f" {q['rise_from_inv1']:.3f} / {q['fall_from_inv1']:.3f}), cin {q['cin']:.3f}")
    return "\n".join(out) + "\n"


# AFTER EXTRACTION

KIT_PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_8": ["X", "A", "VDD", "VSS"]}
VIEWS = {"pre": "schematic", "pre0": "pre_layout=0", "post": "extracted"}


def finger_variants(spec):
    """[(net, width in um)] from NET=W[,W..]; raises if garbled, off the finger grid or over the row's pMOS limit."""
    net, sep, values = spec.partition("=")
    if not sep or not net or any(ch.isspace() for ch in net):
        raise SimError(f"--pmos-finger {spec!r}: not NET=WIDTH[,WIDTH..] with widths in um")
    out = []
    for v in values.split(","):
        if not re.fullmatch(r"\d+(\.\d+)?", v):
            raise SimError(f"--pmos-finger {spec!r}: garbled width {v!r}")
        w = float(v)
        if not 0 < w <= PMAX:
            raise SimError(f"--pmos-finger {spec!r}: {v} um is outside the row's pMOS finger range (0, {PMAX}] um")
        if abs(w / GRID - round(w / GRID)) > 1e-6:
            raise SimError(f"--pmos-finger {spec!r}: {v} um is off the {GRID} um finger grid")
        out.append((net, snap(w)))
    return out


def rescale(text, net, width):
    """(subcircuit text with the pMOS fingers that net gates at width um, their old widths in um); the diffusion
    of each finger follows the width and the wiring stays. Raises if net gates no pMOS."""
    lines, old = [], []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) < 6 or f[5] != "sg13_lv_pmos" or f[2] != net:
            lines.append(ln)
            continue
        p = dict(x.split("=", 1) for x in f[6:])
        if number(p.get("ng", "1")) != 1 or not {"as", "ad", "ps", "pd"} <= set(p):
            raise SimError(f"{f[0]} on {net}: not one finger with its drawn diffusion (ng, as, ad, ps, pd)")
        w = number(p["w"]) * 1e6
        p["w"] = f"{width:g}u"
        for area_key, perimeter_key in (("as", "ps"), ("ad", "pd")):
            area, perimeter = number(p[area_key]) * 1e12, number(p[perimeter_key]) * 1e6
            top_bottom = 2 * area / w   # top and bottom edges keep their length, area and side edges scale with w
            if perimeter < top_bottom - 1e-9:
                raise SimError(f"{f[0]} on {net}: perimeter {perimeter:g} um too short for area {area:g} um^2")
            p[area_key] = f"{area * width / w:.6g}p"
            p[perimeter_key] = f"{top_bottom + (perimeter - top_bottom) * width / w:.6g}u"
        lines.append(" ".join(f[:6] + [f"{k}={v}" for k, v in p.items()]))
        old.append(round(w, 4))
    if not old:
        raise SimError(f"net {net} gates no pMOS")
    return "\n".join(lines) + "\n", sorted(set(old))


def layout_allowance_off(text):
    """Subcircuit text with pre_layout=0 on every MOS device."""
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 6 and f[5] in MOS:
            ln = " ".join([x for x in f if not x.startswith("pre_layout=")] + ["pre_layout=0"])
        out.append(ln)
    return "\n".join(out) + "\n"


def drv_worst(m, b):
    """Worst delay ratio (and where) and worst input capacitance ratio to sg13g2_buf_8 over corners."""
    (c, e), ratio = worst({(c, e): m[c][e] / b[c][e] for c in CORNERS for e in ("rise", "fall")})
    return {"delay_ratio": ratio, "delay_ratio_at": f"{c} {e}",
            "cin_ratio": worst({c: m[c]["cin"] / b[c]["cin"] for c in CORNERS})[1]}


def postlayout(folder, command, variants=()):
    """The delay-line and drv8 benches on the drawn cells from the schematic (the CDL and the kit's netlist), the
    schematic with pre_layout=0 and signoff extract's netlists in folder; variants: (gate net, width) of
    sprit_clkdrv_8's extracted pMOS fingers to rerun the drv8 bench with."""
    t0 = time.time()
    k = kit_paths(os.environ.get("PDK_ROOT", ""))
    C, folder = list(CORNERS), Path(folder)
    vdd = {c: CORNERS[c][1] for c in C}
    sch = {c: netlist(Path("cells") / f"{c}.cdl", c, CELLS[c]["ports"]) for c in CELLS}
    ext = {c: netlist(folder / f"{c}.spice", c, CELLS[c]["ports"]) for c in CELLS}
    kit = "".join(netlist(folder / f"{c}.spice", c, ports) for c, ports in KIT_PORTS.items())
    kit_sch = "".join(netlist(k["cells"], c, ports) for c, ports in KIT_PORTS.items())
    trial = {f"v{i}": rescale(ext["sprit_clkdrv_8"], net, w) for i, (net, w) in enumerate(variants)}
    OUT.mkdir(parents=True, exist_ok=True)

    # three views, both corners
    views = {"pre": (sch, ""), "pre0": ({c: layout_allowance_off(t) for c, t in sch.items()},
                                        layout_allowance_off(kit_sch)), "post": (ext, kit)}
    jobs = {}
    for c in C:
        for v, (cells, kit_text) in views.items():
            jobs[f"line_{v}_{c}"] = line_bench(c, [cells["sprit_tdc_delay"]])
            jobs[f"drv_{v}_{c}"] = drv_bench(c, {"d": cells["sprit_clkdrv_8"], "b": None}, kit_text)
        if trial:
            jobs[f"trial_{c}"] = drv_bench(c, {t: text for t, (text, _) in trial.items()}, kit)
    r = run_all(jobs)
    res = {"date": datetime.date.today().isoformat(), "run": command, "corners": CORNERS, "worst": {}}
    for v in VIEWS:
        res[v] = {}
        for c in C:
            d, b = (drv_measure(r[f"drv_{v}_{c}"], t, vdd[c]) for t in "db")
            res[v][c] = {"tdc": line_measure(r[f"line_{v}_{c}"], 0, vdd[c]), "drv": d, "buf8": b,
                         "ratios": {e: d[e] / b[e] for e in ("rise", "fall", "rise_from_inv1", "fall_from_inv1",
                                                             "cin")}}
        res["worst"][v] = drv_worst({c: res[v][c]["drv"] for c in C}, {c: res[v][c]["buf8"] for c in C})

    # pMOS finger variants against the extracted buf_8
    res["variants"] = []
    for i, (net, w) in enumerate(variants):
        m = {c: drv_measure(r[f"trial_{c}"], f"v{i}", vdd[c]) for c in C}
        res["variants"].append({"net": net, "width": w, "extracted_widths": trial[f"v{i}"][1], "sim": m,
                                **drv_worst(m, {c: res["post"][c]["buf8"] for c in C})})
    write_results(res, t0, post_summary)


def post_summary(res):
    ps = lambda x: f"{x * 1e12:.2f}"  # noqa: E731
    out = [f"{res['run']}, {res['date']}, {res['seconds']} s; schematic (CDL, the kit's netlist), the same with"
           " pre_layout=0 on every MOS device, extracted"]
    out.append("sprit_tdc_delay in a line with its tap load: rise, fall, mismatch, LSB, slew rise / fall")
    for c in CORNERS:
        for v, name in VIEWS.items():
            m = res[v][c]["tdc"]
            out.append(f"  {c} {name:12}: rise {ps(m['rise'])} fall {ps(m['fall'])} ps,"
                       f" mismatch {m['mismatch_pct']:.2f} %, LSB {ps(m['lsb'])} ps,"
                       f" slew {ps(m['rise_slew'])} / {ps(m['fall_slew'])} ps")
    out.append("sprit_clkdrv_8 and sg13g2_buf_8 from sg13g2_inv_1 into 100 fF: rise, fall, skew, cin; ratios to buf_8")
    for c in CORNERS:
        for v, name in VIEWS.items():
            x = res[v][c]
            for cell, m in (("sprit_clkdrv_8", x["drv"]), ("sg13g2_buf_8", x["buf8"])):
                out.append(f"  {c} {name:12} {cell:14}: rise {ps(m['rise'])} fall {ps(m['fall'])} ps,"
                           f" skew {m['skew_pct']:+.2f} %, cin {m['cin'] * 1e15:.2f} fF,"
                           f" slew {ps(m['rise_slew'])} / {ps(m['fall_slew'])} ps")
            q = x["ratios"]
            out.append(f"  {c} {name:12} ratios        : rise {q['rise']:.3f} fall {q['fall']:.3f} (from the inv_1"
                       f" input {q['rise_from_inv1']:.3f} / {q['fall_from_inv1']:.3f}), cin {q['cin']:.3f}")
    for v, name in VIEWS.items():
        w = res["worst"][v]
        out.append(f"  {name:12} worst delay ratio {w['delay_ratio']:.3f} ({w['delay_ratio_at']}),"
                   f" worst cin ratio {w['cin_ratio']:.3f}")
    if res["variants"]:
        out.append("sprit_clkdrv_8 extracted, pMOS fingers of one stage at another width (diffusion rescaled, wiring as"
                   " extracted): rise, fall, skew, cin; ratios to the extracted buf_8")
    for x in res["variants"]:
        was = ", ".join(f"{w:g}" for w in x["extracted_widths"])
        out.append(f"  {x['net']} pMOS finger {x['width']:g} um (extracted {was} um):"
                   f" worst delay ratio {x['delay_ratio']:.3f} ({x['delay_ratio_at']}),"
                   f" worst cin ratio {x['cin_ratio']:.3f}")
        for c in CORNERS:
            m = x["sim"][c]
            out.append(f"    {c}: rise {ps(m['rise'])} fall {ps(m['fall'])} ps, skew {m['skew_pct']:+.2f} %,"
                       f" cin {m['cin'] * 1e15:.2f} fF")
    return "\n".join(out) + "\n"


def cli(argv=None):
    global OUT, JOBS
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m sprit.sizing")
    ap.add_argument("--extracted", metavar="DIR",
                    help="run the delay-line and drv8 benches on the netlists of signoff extract in DIR instead of"
                    f" sizing; writes under {POST}/")
    ap.add_argument("--pmos-finger", action="append", default=[], metavar="NET=W[,W..]",
                    help="with --extracted: rerun the drv8 bench on the extracted sprit_clkdrv_8 with the pMOS fingers"
                    " that NET gates at each width W (um); may be repeated")
    ap.add_argument("-j", type=int, default=JOBS, help=f"ngspice processes at once (default {JOBS})")
    args = ap.parse_args(argv)
    if args.j < 1:
        ap.error("-j must be at least 1")
    if args.pmos_finger and not args.extracted:
        ap.error("--pmos-finger needs --extracted")
    try:
        variants = [v for spec in args.pmos_finger for v in finger_variants(spec)]
    except SimError as e:
        ap.error(str(e))
    if len(set(variants)) != len(variants):
        ap.error("--pmos-finger: a width is given twice for one net")
    JOBS = args.j
    if args.extracted:
        OUT = POST
        postlayout(args.extracted, " ".join(["python -m sprit.sizing"] + [shlex.quote(a) for a in argv]), variants)
    else:
        main()


if __name__ == "__main__":
    try:
        cli()
    except SimError as e:
        sys.exit(f"sprit.sizing: {e}")
