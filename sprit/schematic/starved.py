from sprit.library import CELLS

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
LENGTH = 0.13


class SchematicError(ValueError):
    pass


def mos(name, drain, gate, source, model, width, fingers=1, length=LENGTH):
    bulk = "VSS" if model == NMOS else "VDD"
    if width <= 0 or fingers < 1:
        raise SchematicError(f"{name}: width {width!r} um in {fingers!r} fingers")
    return (f"{name} {drain} {gate} {source} {bulk} {model} m=1 w={width:.2f}u l={length * 1000:.2f}n"
            f" ng={fingers}")


def switch(p, bit, control, control_b):
    """The two leg-gate switches of one tune bit: a transmission gate from VBN (VBP) and a clamp to VSS
    (VDD). control turns the pull-down leg on and control_b is its complement; the pull-up transmission gate's
    nMOS and its clamp take T of the bit."""
    i = bit
    n, pw = p["switch_nmos"], p["switch_pmos"]
    return [
        mos(f"MNGN{i}", f"gn{i}", control, "VBN", NMOS, n),
        mos(f"MPGN{i}", f"gn{i}", control_b, "VBN", PMOS, pw),
        mos(f"MNCN{i}", f"gn{i}", control_b, "VSS", NMOS, n),
        mos(f"MNGP{i}", f"gp{i}", f"T{i}", "VBP", NMOS, n),
        mos(f"MPGP{i}", f"gp{i}", control_b, "VBP", PMOS, pw),
        mos(f"MPCP{i}", f"gp{i}", f"T{i}", "VDD", PMOS, pw),
    ]


def legs(p, source_n, source_p, tag=""):
    """Base and unit starving legs between the core sources and the rails."""
    lines = []
    if source_n:
        lines.append(mos(f"MNL0{tag}", source_n, "VBN", "VSS", NMOS, p["leg_nmos"], p["leg_fingers"]))
        lines += [mos(f"MNL{i + 1}{tag}", source_n, f"gn{i}", "VSS", NMOS, p["leg_nmos"], p["leg_fingers"])
                  for i in range(p["bits"])]
    if source_p:
        lines.append(mos(f"MPL0{tag}", source_p, "VBP", "VDD", PMOS, p["leg_pmos"], p["leg_fingers"]))
        lines += [mos(f"MPL{i + 1}{tag}", source_p, f"gp{i}", "VDD", PMOS, p["leg_pmos"], p["leg_fingers"])
                  for i in range(p["bits"])]
    return lines


def inverter(name, output, gate, p):
    return [mos(f"MN{name}", output, gate, "VSS", NMOS, p["switch_nmos"]),
            mos(f"MP{name}", output, gate, "VDD", PMOS, p["switch_pmos"])]


def delay_stage(name, p, ports):
    """Starved inverter Y = !A (start variant Y = !(A & EN)): core, base and unit legs, leg switches."""
    lines = [mos("MNA", "Y", "A", "ns", NMOS, p["core_nmos"], p["core_fingers"]),
             mos("MPA", "Y", "A", "ps", PMOS, p["core_pmos"], p["core_fingers"])]
    lines += legs(p, "ns", "ps")
    # The base pull-down leg sits behind a transmission gate in both variants: the leg's drain lifts its small
    # gate node as Y falls, and a stage whose base gate sat on VBN itself fell 13% slower than the start.
    lines = [ln.replace(" VBN VSS VSS ", " gnb VSS VSS ") if ln.startswith("MNL0 ") else ln for ln in lines]
    if not p["start"]:
        lines.append(mos("MPH", "Y", "VDD", "VDD", PMOS, p["hold_pmos"]))
        lines += [mos("MNGNB", "gnb", "VDD", "VBN", NMOS, p["switch_nmos"]),
                  mos("MPGNB", "gnb", "VSS", "VBN", PMOS, p["switch_pmos"]),
                  mos("MNCNB", "gnb", "VSS", "VSS", NMOS, p["switch_nmos"])]
        for i in range(p["bits"]):
            lines += inverter(f"I{i}", f"tb{i}", f"T{i}", p)
            lines += switch(p, i, f"T{i}", f"tb{i}")
        return lines

    # EN gates the pull-down leg gates and the hold pMOS, never the signal path
    lines.append(mos("MPH", "Y", "EN", "VDD", PMOS, p["hold_pmos"]))
    lines += inverter("E", "enb", "EN", p)
    lines += [mos("MNGNB", "gnb", "EN", "VBN", NMOS, p["switch_nmos"]),
              mos("MPGNB", "gnb", "enb", "VBN", PMOS, p["switch_pmos"]),
              mos("MNCNB", "gnb", "enb", "VSS", NMOS, p["switch_nmos"])]
    for i in range(p["bits"]):
        # tb = !(T & EN) from a NAND, on = T & EN from an inverter
        lines += [mos(f"MNN{i}", f"tb{i}", f"T{i}", f"nx{i}", NMOS, p["switch_nmos"]),
                  mos(f"MNM{i}", f"nx{i}", "EN", "VSS", NMOS, p["switch_nmos"]),
                  mos(f"MPN{i}", f"tb{i}", f"T{i}", "VDD", PMOS, p["switch_pmos"]),
                  mos(f"MPM{i}", f"tb{i}", "EN", "VDD", PMOS, p["switch_pmos"])]
        lines += inverter(f"I{i}", f"on{i}", f"tb{i}", p)
        lines += switch(p, i, f"on{i}", f"tb{i}")
    return lines


def replica_bias(name, p, ports):
    """Replica of one stage's starving network. Branch 1 sets VBN: the reference (one rppd unit for the base
    and one per bit that is on) feeds the replica core nMOS and legs, diode-connected at VBN. Branch 2 sets
    VBP: the replica pull-up legs, diode-connected at VBP, feed a second replica pull-down at VBN, so the
    pull-up current equals the pull-down current."""
    bits = p["bits"]
    resistor = f"rppd w={p['res_width']:.2f}u l={p['res_length']:.2f}u m=1 b=0"
    lines = [f"XR0 VDD VBN VSS {resistor}"]
    for i in range(bits):
        lines.append(mos(f"MPS{i}", f"r{i}", f"tb{i}", "VDD", PMOS, p["ref_switch_pmos"]))
        lines.append(f"XR{i + 1} r{i} VBN VSS {resistor}")

    # branch 1: diode at VBN
    lines.append(mos("MNA1", "VBN", "VDD", "ns1", NMOS, p["core_nmos"], p["core_fingers"]))
    lines += legs(p, "ns1", None, "A")
    # branch 2: pull-up diode at VBP over a second pull-down replica
    lines.append(mos("MPA2", "VBP", "VSS", "ps2", PMOS, p["core_pmos"], p["core_fingers"]))
    lines.append(mos("MNA2", "VBP", "VDD", "ns2", NMOS, p["core_nmos"], p["core_fingers"]))
    lines += legs(p, "ns2", "ps2", "B")

    for i in range(bits):
        lines += inverter(f"I{i}", f"tb{i}", f"T{i}", p)
        lines += switch(p, i, f"T{i}", f"tb{i}")

    # decoupling, gate on the bias line
    if p["decap_nmos"] > 0:
        lines.append(mos("MNDC", "VSS", "VBN", "VSS", NMOS, p["decap_nmos"], 1, p["decap_length"]))
    if p["decap_pmos"] > 0:
        lines.append(mos("MPDC", "VDD", "VBP", "VDD", PMOS, p["decap_pmos"], 1, p["decap_length"]))
    return lines


GENERATORS = {"DelayStage": delay_stage, "ReplicaBias": replica_bias}


def cdl(name, spec=None):
    """CDL text of a released cell whose PCell has a generator here."""
    spec = spec or CELLS[name]
    generator = GENERATORS.get(spec["pcell"])
    if generator is None:
        raise SchematicError(f"{name}: no schematic generator for PCell {spec['pcell']!r}")
    pins = " ".join(f"{p}:{'I' if p in spec['inputs'] else 'O' if p in spec['outputs'] else 'B'}"
                    for p in spec["ports"])
    body = generator(name, spec["params"], spec["ports"])
    return "\n".join([f"* Written by `python -m sprit.schematic` from sprit/library.py; do not edit.",
                      f".SUBCKT {name} {' '.join(spec['ports'])}", f"*.PININFO {pins}", *body, ".ENDS", ""])
