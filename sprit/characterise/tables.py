import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sprit.characterise import spice
from sprit.characterise.function import evaluate, parse_function
from sprit.library import LEGAL_TUNE

SLEWS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9)   # input ramp, 10% to 90%
MIN_LOAD = 1e-15
POINTS = 7                # loads from MIN_LOAD to the cell's maximum, geometric
STEP_DIVISOR = 20         # maximum time step = input slew / 20
LEAD_STEPS = 20           # steps before the input ramp starts
WINDOW_STEPS = 800        # steps in a run, lead and ramp included
# The default charge tolerance (1e-14 C) is above every charge in one cell, so ngspice's truncation-error control
# never shortens a step and a fast output behind a slow input ramp is sampled only at slew / 20.
OPTIONS = "chgtol=1e-20 trtol=1 reltol=1e-4"
SETTLE = 0.01             # output within 1% of VDD of its rail when the window ends
PIN_POINT = (3, 3)        # (slew, load) indices of the run that gives the pin capacitance
TUNE_PINS = ("T0", "T1", "T2", "T3")
BIAS_CELL = "sprit_dco_bias"
# The bias cell that feeds VBN and VBP of a cell with bias pins, as signoff's `fixture` setting writes it: nodes
# are named as the cell's ports, so its T0..T3 are the cell's own.
FIXTURE = f"XBIAS T0 T1 T2 T3 VBN VBP VDD VSS {BIAS_CELL}"


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    inverting: bool
    state: dict = field(default_factory=dict, hash=False)   # side inputs held during the arc
    when: str = ""

    @property
    def name(self):
        side = "".join(f"_{k}{v}" for k, v in self.state.items())
        return f"{self.related}_{self.pin}{side}"


def loads(max_load):
    """POINTS loads from MIN_LOAD to max_load, geometric, rounded to three significant digits."""
    if not max_load > MIN_LOAD:
        raise spice.SimError(f"maximum load {max_load:g} F is not above {MIN_LOAD:g} F")
    values = [float(f"{x:.3g}") for x in np.geomspace(MIN_LOAD, max_load, POINTS)]
    if len(set(values)) != POINTS:
        raise spice.SimError(f"maximum load {max_load:g} F gives repeated loads {values}")
    return values


def legal(spec):
    """The expression that every simulated input state meets: the thermometer code where a cell has tune pins."""
    return LEGAL_TUNE if set(TUNE_PINS) <= set(spec["inputs"]) else "1"


def legal_states(spec):
    """Every legal input state, in binary order."""
    tree = parse_function(legal(spec), spec["inputs"])
    states = [dict(zip(spec["inputs"], bits)) for bits in itertools.product((0, 1), repeat=len(spec["inputs"]))]
    return [state for state in states if evaluate(tree, state)]


def arcs(spec):
    """One arc per input, output and legal side-input state in which the output follows the input; a `when`
    names the state where more than one state sensitises the arc."""
    states = legal_states(spec)
    result = []
    for pin, function in spec["outputs"].items():
        tree = parse_function(function, spec["inputs"])
        for related in spec["inputs"]:
            found = []
            for low in states:
                high = {**low, related: 1}
                if low[related] or high not in states:
                    continue
                state = {k: v for k, v in low.items() if k != related}
                if evaluate(tree, low) != evaluate(tree, high):
                    found.append((state, evaluate(tree, high) < evaluate(tree, low)))
            for state, inverting in found:
                when = " & ".join(k if v else f"!{k}" for k, v in state.items()) if len(found) > 1 else ""
                result.append(Arc(related, pin, inverting, state, when))
    return result


def pin_steps(spec, cell_arcs):
    """(pin, state before, state after) for each input that no arc times, each step between two legal states
    that moves that pin alone, rising and then falling."""
    states = legal_states(spec)
    timed = {arc.related for arc in cell_arcs}
    steps = []
    for pin in spec["inputs"]:
        if pin in timed:
            continue
        for low in states:
            high = {**low, pin: 1}
            if not low[pin] and high in states:
                steps += [(pin, low, high), (pin, high, low)]
    return steps


# DECKS

def node(port):
    return "0" if port == "VSS" else port.lower()


def header(title, corner, subckt):
    return (f"* {title}\n{spice.models(corner, subckt)}{subckt}.temp {corner.temp:g}\n"
            f"VDD vdd 0 {corner.vdd:g}\n")


def instances(cell, spec):
    """The cell under test and, for a cell with bias pins, the bias cell of FIXTURE on the same nodes."""
    text = f"XDUT {' '.join(node(p) for p in spec['ports'])} {cell}\n"
    if spec.get("bias"):
        text += "".join(" ".join(node(word) if word in spec["ports"] else word for word in line.split()) + "\n"
                        for line in FIXTURE.splitlines())
    return text


def table_deck(cell, spec, subckt, corner, arc, out_rising, cell_loads):
    """One deck that runs the whole slew by load table of one arc and output edge."""
    vdd = corner.vdd
    in_rising = out_rising != arc.inverting
    v0, v1 = (0, vdd) if in_rising else (vdd, 0)
    edge = "rise" if out_rising else "fall"
    text = header(f"sprit.characterise {cell} {corner.name} {arc.name} {edge}", corner, subckt)
    text += f".param slew={SLEWS[0]:g} load={cell_loads[0]:g} start={LEAD_STEPS * SLEWS[0] / STEP_DIVISOR:g}\n"
    text += "".join(f"V{s} {node(s)} 0 {vdd * v:g}\n" for s, v in arc.state.items())
    text += f"V{arc.related} {node(arc.related)} 0 PWL(0 {v0:g} {{start}} {v0:g} {{start+slew/0.8}} {v1:g})\n"
    text += instances(cell, spec)
    text += "".join(f"CL{p} {node(p)} 0 {{load}}\n" if p == arc.pin else f"CL{p} {node(p)} 0 {cell_loads[0]:g}\n"
                    for p in spec["outputs"])
    probes = f"v({node(arc.related)}) v({node(arc.pin)}) i(vdd) i(v{arc.related.lower()})"
    text += f".option {OPTIONS}\n.control\nset wr_singlescale\nset wr_vecnames\n"
    for i, s in enumerate(SLEWS):
        step = s / STEP_DIVISOR
        for j, c in enumerate(cell_loads):
            text += (f"alterparam slew={s:g}\nalterparam load={c:g}\nalterparam start={LEAD_STEPS * step:g}\n"
                     f"reset\ntran {step:g} {WINDOW_STEPS * step:g} 0 {step:g}\n"
                     f"wrdata r{i}_{j}.txt {probes}\ndestroy all\n")
    return text + ".endc\n.end\n"


def leakage_deck(cell, spec, subckt, corner, states):
    vdd = corner.vdd
    text = header(f"sprit.characterise {cell} {corner.name} leakage", corner, subckt)
    text += "".join(f"V{p} {node(p)} 0 0\n" for p in spec["inputs"])
    text += instances(cell, spec) + ".control\n"
    for state in states:
        text += "".join(f"alter V{p} dc={vdd * v:g}\n" for p, v in state.items()) + "op\nprint i(VDD)\n"
        text += "".join(f"print i(V{p})\n" for p in spec["inputs"])
    return text + ".endc\n.end\n"


def pin_deck(cell, spec, subckt, corner, steps):
    """One deck that steps each input of steps (from pin_steps) at the pin point's slew, one run a step."""
    vdd, slew = corner.vdd, SLEWS[PIN_POINT[0]]
    step = slew / STEP_DIVISOR
    text = header(f"sprit.characterise {cell} {corner.name} pins", corner, subckt)
    text += f".param slew={slew:g} start={LEAD_STEPS * step:g}\n"
    text += "".join(f".param lo_{node(p)}=0 hi_{node(p)}=0\n" for p in spec["inputs"])
    text += "".join(f"V{p} {node(p)} 0 PWL(0 {{lo_{node(p)}}} {{start}} {{lo_{node(p)}}} {{start+slew/0.8}} "
                    f"{{hi_{node(p)}}})\n" for p in spec["inputs"])
    text += instances(cell, spec)
    text += f".option {OPTIONS}\n.control\nset wr_singlescale\nset wr_vecnames\n"
    for k, (pin, before, after) in enumerate(steps):
        text += "".join(f"alterparam lo_{node(p)}={vdd * before[p]:g}\nalterparam hi_{node(p)}={vdd * after[p]:g}\n"
                        for p in spec["inputs"])
        text += (f"reset\ntran {step:g} {WINDOW_STEPS * step:g} 0 {step:g}\n"
                 f"wrdata p{k}.txt v({node(pin)}) i(v{pin.lower()})\ndestroy all\n")
    return text + ".endc\n.end\n"


# MEASUREMENT

def measure_run(data, corner, slew, load, in_rising, out_rising, where):
    """Delay, output transition, internal energy and input charge of one run."""
    vdd = corner.vdd
    t, vin, vout = data["time"], data["v(" + where["in"] + ")"], data["v(" + where["out"] + ")"]
    stop = WINDOW_STEPS * slew / STEP_DIVISOR
    if not spice.settled(vout, vdd if out_rising else 0.0, vdd, SETTLE):
        raise spice.SimError(f"{where['deck']}: output at {vout[-1]:.4g} V, not settled within {WINDOW_STEPS}"
                             f" steps of {slew / STEP_DIVISOR:g} s (slew {slew:g} s, load {load:g} F)")
    supply, source = data["i(vdd)"], data[where["source"]]
    leak = -supply[0] * stop              # the initial state's supply current over the whole window
    supply_charge = -spice.charge(t, supply, 0, stop) - leak
    energy = vdd * supply_charge - (load * vdd * vdd if out_rising else 0.0)
    input_charge = abs(spice.charge(t, source, 0, stop) - source[0] * stop)
    return {"delay": spice.delay(t, vin, vout, vdd, in_rising, out_rising, 0, stop),
            "transition": spice.slew(t, vout, vdd, out_rising, 0, stop),
            "energy": energy, "pin_cap": input_charge / vdd, "points": len(t)}


def run_table(folder, cell, spec, subckt, corner, arc, out_rising, cell_loads):
    """Run one table deck in folder and measure every run; returns 7 by 7 arrays, time points and wall time."""
    folder = Path(folder)
    wall = spice.run(folder, table_deck(cell, spec, subckt, corner, arc, out_rising, cell_loads))
    in_rising = out_rising != arc.inverting
    where = {"in": node(arc.related), "out": node(arc.pin), "source": f"i(v{arc.related.lower()})"}
    names = ["time", f"v({where['in']})", f"v({where['out']})", "i(vdd)", where["source"]]
    table = {k: np.zeros((len(SLEWS), len(cell_loads))) for k in ("delay", "transition", "energy", "pin_cap")}
    points = 0
    for (i, s), (j, c) in itertools.product(enumerate(SLEWS), enumerate(cell_loads)):
        data = spice.read_table(folder / f"r{i}_{j}.txt", names)
        m = measure_run(data, corner, s, c, in_rising, out_rising, {**where, "deck": f"{folder}/deck.cir r{i}_{j}"})
        for k in table:
            table[k][i, j] = m[k]
        points += m["points"]
    return {"tables": table, "points": points, "wall": wall}


def measure_pin(data, corner, slew, source, where):
    """Charge over swing of one step of an input. The run has settled when the source's current at the end,
    carried over another whole window, would add less than SETTLE to the charge."""
    t, current = data["time"], data[source]
    stop = WINDOW_STEPS * slew / STEP_DIVISOR
    charge = abs(spice.charge(t, current, 0, stop) - current[0] * stop)
    if not abs(current[-1] - current[0]) * stop < SETTLE * charge:
        raise spice.SimError(f"{where}: input current {current[-1]:.4g} A at the end, not settled within"
                             f" {WINDOW_STEPS} steps of {slew / STEP_DIVISOR:g} s")
    return charge / corner.vdd


def run_pins(folder, cell, spec, subckt, corner, steps):
    """Capacitance of each input of steps: {pin: {"rise": [F], "fall": [F]}} in the order of steps."""
    folder = Path(folder)
    wall = spice.run(folder, pin_deck(cell, spec, subckt, corner, steps))
    caps = {}
    for k, (pin, before, after) in enumerate(steps):
        source = f"i(v{pin.lower()})"
        data = spice.read_table(folder / f"p{k}.txt", ["time", source])
        edge = "rise" if after[pin] else "fall"
        value = measure_pin(data, corner, SLEWS[PIN_POINT[0]], source, f"{folder}/deck.cir p{k}")
        caps.setdefault(pin, {"rise": [], "fall": []})[edge].append(value)
    return {"caps": caps, "runs": len(steps), "wall": wall}


PRINTED = re.compile(r"^i\((v\w+)\) = (\S+)$", re.M | re.I)


def leakage(log, states, vdd, deck):
    """[(state, leakage power in W)] from the source currents that a leakage deck printed: the supply's and
    then each input's, one group per state. An input held high feeds its gate leakage into the cell, so its
    power counts too."""
    printed = [(name.lower(), spice.number(value)) for name, value in PRINTED.findall(log)]
    order = ["vdd"] + [f"v{p.lower()}" for p in states[0]] if states else []
    if [name for name, _ in printed] != order * len(states):
        raise spice.SimError(f"{deck}: printed currents {[n for n, _ in printed]} do not follow {order}"
                             f" for {len(states)} states")
    result = []
    for i, state in enumerate(states):
        currents = dict(printed[i * len(order):(i + 1) * len(order)])
        power = -vdd * currents["vdd"] - sum(vdd * v * currents[f"v{p.lower()}"] for p, v in state.items())
        result.append((state, power))
    return result


def run_leakage(folder, cell, spec, subckt, corner):
    """Leakage power in every input state."""
    states = legal_states(spec)
    folder = Path(folder)
    wall = spice.run(folder, leakage_deck(cell, spec, subckt, corner, states))
    return {"states": leakage((folder / "ngspice.log").read_text(), states, corner.vdd, folder / "deck.cir"),
            "wall": wall}
