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
from functools import partial
from pathlib import Path

import numpy as np

from sprit.characterise import liberty, spice
from sprit.characterise.spice import (MOS, SimError, cross, delay, kit_paths, mismatch_pct, netlist, number,
                                      slew, worst)
from sprit.layout.template import MAX_NMOS_FINGER, MAX_PMOS_FINGER
from sprit.library import CELLS
from sprit.pcells.delay_element import delay_element_stages
from sprit.pcells.inverter import FINGER_GRID, UNIT_NMOS, UNIT_PMOS
from sprit.pcells.tapered_driver import driver_stages

OUT = Path("build/sizing")
POST = Path("build/postlayout")
CORNERS = {c.name: (c.mos, c.vdd, c.temp) for c in spice.locked_corners().values()}  # model section, vdd, temp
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


# NETLISTS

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


def pwl(t1, t2, vdd):
    r = SLEW / 0.8
    return f"PWL(0 0 {t1:g} 0 {t1 + r:g} {vdd} {t2:g} {vdd} {t2 + r:g} 0)"


def deck(corner, body, analysis, vectors, cells=False):
    lib, vdd, temp = CORNERS[corner]
    k = kit_paths(os.environ.get("PDK_ROOT", ""))
    inc = f".include {k['cells']}\n" if cells else ""
    return (f"* sprit.sizing {corner}\n.lib {k['mos']} {lib}\n{inc}.temp {temp}\n"
            f"VDD vdd 0 {vdd}\n{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{analysis}\nwrdata out.txt {' '.join(v for v in vectors if v not in SCALES)}\n.endc\n.end\n"), vectors


def tran(stop):
    return f"tran {SLEW / STEPS:g} {stop:g} 0 {SLEW / STEPS:g}"


# RUNNING

def run(name, text, vectors):
    """Run one deck in its own folder under OUT; return its columns."""
    folder = OUT / "runs" / name
    spice.run(folder, text)
    return spice.read_table(folder / "out.txt", vectors)


def run_all(jobs):
    """jobs: {name: (deck text, vectors)} run JOBS at a time; any failure raises."""
    return spice.run_all({n: partial(run, n, text, vectors) for n, (text, vectors) in jobs.items()}, JOBS)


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
    """One unloaded cell per stage or netlist's subcircuit (text), the input swept."""
    vdd = CORNERS[corner][1]
    b = "VA a 0 0\n" + "".join(subckt(f"sprit_tdc_delay_{j}", s if isinstance(s, str) else [s])
                                + inst(j, f"sprit_tdc_delay_{j}", "a", f"y{j}") for j, s in enumerate(stages))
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


def unit_inverter(fit, vdd):
    """(hand pMOS finger, unit inverter of the logical-effort fit) from the typical corner's device fit."""
    pw = snap(INV1[1] * centred_ratio(fit, vdd))
    return pw, (2, INV1[1], 2, pw)   # two fingers: drain area per um close to the cells' 3 and 8 fingers


def driver_hand(le, g1, g2, load=DRV_LOAD):
    """Two-stage driver from A into load by d = gh + p; g1, g2: gate width of each stage in um."""
    h1, h2 = g2 / g1, load / (le["c_um"] * g2)
    d1, d2 = le_delays(le, h1), le_delays(le, h2)
    return {"rise": d1["fall"] + d2["rise"], "fall": d1["rise"] + d2["fall"], "h1": h1, "h2": h2,
            "H": load / (le["c_um"] * g1)}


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
    pw_hand, unit = unit_inverter(fit[typ], vdd[typ])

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
    b8 = (gate_um(BUF8_IN), 8 * (0.74 + 1.12))
    res["clkdrv"] = {
        "stages": st, "le": le, "unit": unit, "buf8": buf8, "sim": {c: drv[c][best] for c in C},
        "hand": {c: driver_hand(le[c], g1, g2) for c in C},
        "hand_buf8": {c: driver_hand(le[c], *b8) for c in C},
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


# SECOND CALCULATIONS

SECOND = Path("build/second")
EXTRACTED = Path("build/extracted/sprit_tdc_delay.spice")
DELAY_DECK = Path("benches/delay.sp")
LIBERTY = "views/lib/sprit_{}.lib"
SIGNOFF_CONFIG = "signoff/sprit.toml"
VM_TOL = 3.0     # %; the square-law fit is local to V_M, and a factor of 2 in Wp/Wn moves V_M by 5% to 7%
DRV_TOL = 10.0   # %; the chain fit has its own edges and parasitics, and a factor of 2 in any term moves d 15% or more
LIB_TOL = 10.0   # %; the Liberty's straight ramp and single pin capacitance stand in for a real edge and gate
INPUT_EDGE = {"rise": "input_fall_ps", "fall": "input_rise_ps"}   # the cell inverts
SECOND_JOBS = 2


def deck_params(text, names):
    """{name: value} of plain-number .param entries in a deck's text; raises if one is missing, given twice or
    not a number."""
    found = {}
    for ln in text.splitlines():
        code = ln.split("$")[0].strip()
        if not code.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", code[6:]):
            if name not in names:
                continue
            if name in found:
                raise SimError(f".param {name} is given twice")
            try:
                found[name] = number(value)
            except SimError:
                raise SimError(f".param {name}={value} is not a plain number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"no .param {', '.join(missing)}")
    return found


def run_figures(path, names):
    """{name: value} of the figures a signoff run printed as "name = number" in its run.log; raises if the log is
    absent or a figure is missing, printed twice or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no run.log")
    found = {}
    for ln in path.read_text().splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=(.*)", ln)
        if not m or m[1] not in names:
            continue
        if m[1] in found:
            raise SimError(f"{path}: {m[1]} printed twice")
        if not re.fullmatch(r"\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*", m[2]):
            raise SimError(f"{path}: garbled figure {ln.strip()!r}")
        found[m[1]] = float(m[2])
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"{path}: no figure {', '.join(missing)}")
    return found


def signoff_figures(folder, benches, jobs):
    """Run signoff sim on the benches into folder; {bench: {corner: figures}} from the run.logs, and the command.
    benches: {bench: [figure names]}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", SIGNOFF_CONFIG, *benches, "--out", str(folder), "-j", str(jobs)]
    try:
        r = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("signoff is not on the PATH") from None
    (folder.parent / "signoff.log").write_text(r.stdout + r.stderr)
    if r.returncode:
        tail = (r.stdout + r.stderr).strip().splitlines()[-3:]
        raise SimError(f"{' '.join(command)}: exit {r.returncode}: {tail}")
    return {"command": command, **{b: {c: run_figures(folder / "spec" / b / c / "run.log", names) for c in CORNERS}
                                   for b, names in benches.items()}}


def released_stages(cell):
    """Stages of a released cell as (nMOS fingers, width, pMOS fingers, width), input first."""
    p = CELLS[cell]["params"]
    if cell == "sprit_clkdrv_8":
        stages = driver_stages(p["stages"], p["strength"], p["taper"], p["fingers"], p["pn_ratio"])
    else:
        stages = delay_element_stages(p["strength"], p["pn_ratio"], p["fingers"])
    return [check_stage((f, nw, f, pw)) for f, nw, pw in stages]


def liberty_units(lib, path):
    """Raises unless the library is in ns and pF with 50% delays and 10%-90% slews."""
    want = {"time_unit": "1ns", "capacitive_load_unit": "1 pf"}
    want.update({f"{kind}_threshold_pct_{e}": "50" for kind in ("input", "output") for e in ("rise", "fall")})
    want.update({f"slew_{end}_threshold_pct_{e}": pct for end, pct in (("lower", "10"), ("upper", "90"))
                 for e in ("rise", "fall")})
    for key, value in want.items():
        got = lib[key]
        text = " ".join(map(str, got)) if isinstance(got, list) else str(got).strip('"').lower()
        try:
            same = float(text) == float(value)
        except ValueError:
            same = text == value
        if not same:
            raise SimError(f"{path}: {key} is {got}, not {value}")


def pin_capacitance(lib, path, cell, pin):
    try:
        value = lib.get_group("cell", cell).get_group("pin", pin)["capacitance"]
    except (AssertionError, KeyError, TypeError) as e:
        raise SimError(f"{path}: {cell}/{pin}: no capacitance ({e})") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise SimError(f"{path}: {cell}/{pin}: capacitance {value!r}")
    return float(value) * liberty.PF


def bilinear(xs, ys, values, x, y):
    """values[i][j] at xs[i], ys[j], interpolated at (x, y); raises outside the table."""
    xs, ys, values = np.asarray(xs, float), np.asarray(ys, float), np.asarray(values, float)
    if not xs[0] <= x <= xs[-1] or not ys[0] <= y <= ys[-1]:
        raise SimError(f"({x:g}, {y:g}) lies outside the table ({xs[0]:g} .. {xs[-1]:g}, {ys[0]:g} .. {ys[-1]:g})")
    i = min(int(np.searchsorted(xs, x, "right")) - 1, len(xs) - 2)
    j = min(int(np.searchsorted(ys, y, "right")) - 1, len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    w = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[i + 1, j]
                 + (1 - u) * w * values[i, j + 1] + u * w * values[i + 1, j + 1])


def compare(check, corner, figure, first, against, tolerance):
    """One comparison of first against a second figure; the difference is in % of the second, the margin in %
    points."""
    diff = 100 * (first - against) / against
    return {"check": check, "corner": corner, "figure": figure, "first": first, "second": against,
            "diff_pct": diff, "tol_pct": tolerance, "margin_pct": tolerance - abs(diff), "ok": abs(diff) <= tolerance}


def least_margin(rows):
    return worst({i: r["margin_pct"] for i, r in enumerate(rows)}, larger_is_worse=False)


def stamps(paths):
    return {str(p): p.stat().st_mtime_ns if p.is_file() else None for p in paths}


def second(command):
    """Hand V_M against the extracted cell's DC curve, d = gh + p against the drv8 bench, and the Liberty tables
    against the delay bench, at every corner."""
    t0 = time.time()
    kit_paths(os.environ.get("PDK_ROOT", ""))
    C, typ = list(CORNERS), "typ_1p20V_25C"
    vdd = {c: CORNERS[c][1] for c in C}
    libs = {c: Path(LIBERTY.format(c)) for c in C}
    before = stamps(libs.values())
    if not DELAY_DECK.is_file():
        raise SimError(f"{DELAY_DECK}: no bench")
    tap = deck_params(DELAY_DECK.read_text(), ("cdpin", "cwire"))
    ext = netlist(EXTRACTED, "sprit_tdc_delay", CELLS["sprit_tdc_delay"]["ports"])
    (tdc,), (st1, st2) = released_stages("sprit_tdc_delay"), released_stages("sprit_clkdrv_8")
    OUT.mkdir(parents=True, exist_ok=True)

    # device fits, DC curves, logical effort
    r = run_all({**{f"fit_{c}": fit_bench(c) for c in C}, **{f"vtc_{c}": vtc_bench(c, [ext]) for c in C}})
    fit = {c: fit_devices(r[f"fit_{c}"], vdd[c]) for c in C}
    unit = unit_inverter(fit[typ], vdd[typ])[1]
    r.update(run_all({f"le_{c}": le_bench(c, unit) for c in C}))
    le = {c: le_fit(r[f"le_{c}"], vdd[c], unit) for c in C}

    # signoff benches
    bench = signoff_figures(OUT / "signoff", {"delay": ["rise_ps", "fall_ps", "input_rise_ps", "input_fall_ps"],
                                              "drv8": ["rise_ps", "fall_ps"]}, JOBS)

    # comparisons
    rows = []
    detail = {"tap": tap, "unit": unit, "tdc": tdc, "clkdrv": (st1, st2), "fit": fit, "le": le,
              "signoff": " ".join(bench.pop("command")), "load": {}, "pin": {}, "edges": {c: {} for c in C}}
    wn, wp = tdc[0] * tdc[1], tdc[2] * tdc[3]
    for c in C:
        vm = vtc_vm(r[f"vtc_{c}"], 0)
        rows.append(compare("vm", c, "V_M", vm_hand(fit[c], wn, wp, vdd[c]), vm, VM_TOL))

    g1, g2 = gate_um(st1), gate_um(st2)
    detail["drv_hand"] = {c: driver_hand(le[c], g1, g2) for c in C}
    for c in C:
        for e in ("rise", "fall"):
            rows.append(compare("drv", c, e, detail["drv_hand"][c][e], bench["drv8"][c][f"{e}_ps"] * 1e-12, DRV_TOL))

    for c in C:
        lib = liberty.read(libs[c])
        liberty_units(lib, libs[c])
        pin = detail["pin"][c] = pin_capacitance(lib, libs[c], "sprit_tdc_delay", "A")
        load = detail["load"][c] = pin + tap["cdpin"] + tap["cwire"]
        for e in ("rise", "fall"):
            table = liberty.delay_table(lib, "sprit_tdc_delay", "Y", "A", f"cell_{e}", libs[c])
            edge = detail["edges"][c][e] = bench["delay"][c][INPUT_EDGE[e]] * 1e-12
            rows.append(compare("lib", c, e, bilinear(*table, edge, load), bench["delay"][c][f"{e}_ps"] * 1e-12,
                                LIB_TOL))

    if stamps(libs.values()) != before:
        raise SimError(f"{', '.join(map(str, libs.values()))} changed during the run; run again")
    res = {"date": datetime.date.today().isoformat(), "run": command, "rows": rows, "detail": detail}
    write_results(res, t0, second_summary)
    failed = [r for r in rows if not r["ok"]]
    if failed:
        raise SimError(f"{len(failed)} comparisons outside their tolerance: "
                       + ", ".join(f"{r['check']} {r['corner']} {r['figure']}" for r in failed))


CHECKS = {
    "vm": ("first the hand V_M of sprit_tdc_delay (saturation-current balance), second the DC transfer curve of"
           f" {EXTRACTED}"),
    "drv": "first the A to X delay of sprit_clkdrv_8 by d = gh + p, second signoff's drv8 bench",
    "lib": "first sprit_tdc_delay's Liberty tables at the bench's input edge and load, second signoff's delay bench",
}


def second_summary(res):
    d = res["detail"]
    ps = lambda x: f"{x * 1e12:.2f}"  # noqa: E731
    out = [f"{res['run']}, {res['date']}, {res['seconds']} s; {d['signoff']}"]
    out.append(f"sprit_tdc_delay {d['tdc']}, sprit_clkdrv_8 {list(d['clkdrv'])}, unit inverter {d['unit']}")
    for c in CORNERS:
        f, le, h = d["fit"][c], d["le"][c], d["drv_hand"][c]
        out.append(f"{c}: nMOS beta {f['n']['beta'] * 1e6:.0f} uA/V^2/um V_T {f['n']['vt']:.3f} V;"
                   f" pMOS beta {f['p']['beta'] * 1e6:.0f} uA/V^2/um |V_T| {f['p']['vt']:.3f} V;"
                   f" tau {ps(le['tau'])} ps, p {le['p']:.2f}, c_in {le['c_um'] * 1e15:.3f} fF/um;"
                   f" H {h['H']:.2f} h1 {h['h1']:.2f} h2 {h['h2']:.2f}")
        out.append(f"  delay bench: load {d['load'][c] * 1e15:.3f} fF (pin A {d['pin'][c] * 1e15:.3f} fF + cdpin"
                   f" {d['tap']['cdpin'] * 1e15:g} fF + cwire {d['tap']['cwire'] * 1e15:g} fF), input fall"
                   f" {ps(d['edges'][c]['rise'])} ps for Y rising, input rise {ps(d['edges'][c]['fall'])} ps"
                   " for Y falling")
    out.append("")
    out.append(f"{'check':5} {'corner':16} {'figure':6} {'first':>10} {'second':>10} {'diff %':>7} {'tol %':>6}"
               f" {'margin':>6}  result")
    for r in res["rows"]:
        value = (lambda x: f"{x:.4f} V") if r["check"] == "vm" else (lambda x: f"{ps(x)} ps")
        out.append(f"{r['check']:5} {r['corner']:16} {r['figure']:6} {value(r['first']):>10} {value(r['second']):>10}"
                   f" {r['diff_pct']:+7.2f} {r['tol_pct']:6.1f} {r['margin_pct']:6.2f}  {'ok' if r['ok'] else 'FAIL'}")
    out.append("")
    out += [f"{check}: {text}" for check, text in CHECKS.items()]
    out.append("diff % is (first - second) / second; margin is tol % - |diff %|, in % points")
    i, margin = least_margin(res["rows"])
    r = res["rows"][i]
    out.append(f"least margin: {r['check']} {r['corner']} {r['figure']}, {margin:.2f} % points")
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
    ap.add_argument("--second", action="store_true",
                    help="compare hand V_M, the driver's d = gh + p and the Liberty tables with signoff's benches and"
                    f" a DC run of {EXTRACTED} at both corners; writes under {SECOND}/ and exits non-zero when any"
                    " comparison is outside its tolerance")
    ap.add_argument("-j", type=int, default=None,
                    help=f"ngspice processes at once (default {JOBS}, with --second at most {SECOND_JOBS})")
    args = ap.parse_args(argv)
    if args.j is not None and args.j < 1:
        ap.error("-j must be at least 1")
    if args.pmos_finger and not args.extracted:
        ap.error("--pmos-finger needs --extracted")
    if args.second and args.extracted:
        ap.error("--second and --extracted are separate runs")
    try:
        variants = [v for spec in args.pmos_finger for v in finger_variants(spec)]
    except SimError as e:
        ap.error(str(e))
    if len(set(variants)) != len(variants):
        ap.error("--pmos-finger: a width is given twice for one net")
    JOBS = args.j or JOBS
    if args.second:
        OUT, JOBS = SECOND, min(JOBS, SECOND_JOBS)
        second(" ".join(["python -m sprit.sizing"] + [shlex.quote(a) for a in argv]))
    elif args.extracted:
        OUT = POST
        postlayout(args.extracted, " ".join(["python -m sprit.sizing"] + [shlex.quote(a) for a in argv]), variants)
    else:
        main()


if __name__ == "__main__":
    try:
        cli()
    except SimError as e:
        sys.exit(f"sprit.sizing: {e}")
