# IHP SG13G2 layers and rule values, in um.
# Rule names and values are those of "SG13G2 Layout Rules", chapter 5.

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# section 5.5 Activ
ACT_WIDTH = 0.15        # Act.a
ACT_SPACE = 0.21        # Act.b
ACT_EXTENSION = 0.23    # Act.c

# section 5.8 GatPoly
GATE_LENGTH = 0.13      # Gat.a1, Gat.a2
POLY_SPACE = 0.18       # Gat.b
POLY_ENDCAP = 0.18      # Gat.c
POLY_ACT_SPACE = 0.07   # Gat.d

# section 5.14 Cont
CONT_SIZE = 0.16        # Cnt.a
CONT_SPACE = 0.18       # Cnt.b
CONT_ACT_ENCLOSURE = 0.07   # Cnt.c
CONT_POLY_ENCLOSURE = 0.07  # Cnt.d
CONT_POLY_ACT_SPACE = 0.14  # Cnt.e
CONT_GATE_SPACE = 0.11      # Cnt.f

# section 5.16 Metal1
M1_WIDTH = 0.16         # M1.a
M1_SPACE = 0.18         # M1.b
M1_ENDCAP = 0.05        # M1.c1
M1_AREA = 0.09          # M1.d

# section 5.17 Metal2 and 5.19 Via1
M2_WIDTH = 0.20         # Mn.a
VIA1_SIZE = 0.19        # V1.a

# section 5.1 NWell and 5.10 pSD
NWELL_PACT_ENCLOSURE = 0.31     # NW.c
NWELL_NACT_SPACE = 0.31         # NW.d
NWELL_TIE_ENCLOSURE = 0.24      # NW.e
PSD_PGATE_ENCLOSURE = 0.30      # pSD.i
PSD_NGATE_SPACE = 0.30          # pSD.j
PSD_NACT_NWELL_SPACE = 0.03     # pSD.d1

# SalBlock, EXTBlock and the rppd resistor; pSD from section 5.10
SAL_WIDTH = 0.42            # Sal.a
SAL_SPACE = 0.42            # Sal.b
SAL_EXTENSION = 0.20        # Sal.c
SAL_SPACE_UNRELATED = 0.20  # Sal.d
EXTB_WIDTH = 0.31           # EXTB.a
EXTB_SPACE = 0.31           # EXTB.b
PSD_WIDTH = 0.31            # pSD.a
PSD_SPACE = 0.31            # pSD.b
RPPD_WIDTH = 0.50           # Rppd.a
RPPD_PSD_ENCLOSURE = 0.18   # Rppd.b
RPPD_SAL_CONT = 0.20        # Rppd.c, exact
RPPD_EXTB_ENCLOSURE = 0.18  # Rppd.d
RPPD_LENGTH = 0.50          # Rppd.e

# sections 5.16, 5.17 and 5.19
M1_WIDE_SPACE = 0.22        # M1.e, beside a line wider than 0.3 um over more than 1 um
VIA1_SPACE = 0.22           # V1.b
VIA1_M1_ENCLOSURE = 0.01    # V1.c
VIA1_M1_ENDCAP = 0.05       # V1.c1
VIA1_M2_ENCLOSURE = 0.005   # M2.c
VIA1_M2_ENDCAP = 0.05       # M2.c1
M2_SPACE = 0.21             # Mn.b
M2_AREA = 0.144             # M2.d

# smallest contacted finger: one contact with its Activ enclosure
MIN_FINGER = CONT_SIZE + 2 * CONT_ACT_ENCLOSURE


def on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)
