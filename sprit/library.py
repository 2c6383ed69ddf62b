# Released cells: PCell, parameters, ports in subcircuit order, function, largest load in the Liberty tables.
# Strengths are in multiples of sg13g2_inv_1's nMOS (0.74 um).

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
}
