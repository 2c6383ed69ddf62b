# Released cells: PCell, parameters, ports in subcircuit order, function, largest load in the Liberty tables.
# Strengths are in multiples of sg13g2_inv_1's nMOS (0.74 um); widths are totals in um.

# devices that a starved stage and its replica in the bias cell share
STARVED = {
    "bits": 4,
    "core_nmos": 1.48, "core_pmos": 2.24, "core_fingers": 2,       # 2x sg13g2_inv_1
    "leg_nmos": 2.0, "leg_pmos": 3.0, "leg_fingers": 3,            # one unit leg; the base leg is one unit too
    "switch_nmos": 0.3, "switch_pmos": 0.3,                        # leg switches, clamps and local inverters
}

CELLS = {
    "sprit_tdc_delay": {
        "pcell": "DelayElement",
        "params": {"strength": 3.0, "pn_ratio": 1.43, "fingers": 3, "width_sites": 0},
        "ports": ["A", "Y", "VDD", "VSS"],
        "inputs": ["A"],
        "outputs": {"Y": "!A"},
        "max_load_ff": 30,
    },
    "sprit_clkdrv_8": {
        "pcell": "TaperedDriver",
        "params": {"stages": 2, "strength": 8.0, "taper": 2.74, "fingers": 8, "pn_ratio": [1.444, 1.608]},
        "ports": ["A", "X", "VDD", "VSS"],
        "inputs": ["A"],
        "outputs": {"X": "A"},
        "max_load_ff": 120,
    },
    "sprit_dco_stage": {
        "pcell": "DelayStage",
        "params": {**STARVED, "start": False, "hold_pmos": 0.3, "width_sites": 0},
        "ports": ["A", "T0", "T1", "T2", "T3", "Y", "VBN", "VBP", "VDD", "VSS"],
        "inputs": ["A", "T0", "T1", "T2", "T3"],
        "outputs": {"Y": "!A"},
        "bias": ["VBN", "VBP"],
        "max_load_ff": 20,
    },
    "sprit_dco_start": {
        "pcell": "DelayStage",
        "params": {**STARVED, "start": True, "hold_pmos": 0.3, "width_sites": 0},
        "ports": ["A", "EN", "T0", "T1", "T2", "T3", "Y", "VBN", "VBP", "VDD", "VSS"],
        "inputs": ["A", "EN", "T0", "T1", "T2", "T3"],
        "outputs": {"Y": "!(A & EN)"},
        "bias": ["VBN", "VBP"],
        "max_load_ff": 20,
    },
    "sprit_dco_bias": {
        "pcell": "ReplicaBias",
        "params": {**STARVED, "res_width": 0.5, "res_length": 26.0, "ref_switch_pmos": 1.0,
                   "decap_nmos": 25.0, "decap_pmos": 40.0, "decap_length": 1.0, "width_sites": 0},
        "ports": ["T0", "T1", "T2", "T3", "VBN", "VBP", "VDD", "VSS"],
        "inputs": ["T0", "T1", "T2", "T3"],
        "outputs": {},
        "bias_outputs": ["VBN", "VBP"],
    },
}

# thermometer tune codes 0 to 4 as (T0, T1, T2, T3)
TUNE_CODES = [tuple(int(bit < code) for bit in range(4)) for code in range(5)]
LEGAL_TUNE = "(T0 | !T1) & (T1 | !T2) & (T2 | !T3)"
