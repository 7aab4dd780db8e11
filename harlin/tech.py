# ----------------------------------------------------------------------------
# tech.py    ihp-sg13g2 layer table, grid and rule values
# ----------------------------------------------------------------------------

import math
import numbers

import klayout.db as kdb

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

DBU       = 0.001
GRID      = 0.005
BBOX_GRID = 0.01

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "Substrate":   (40, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "TEXT":        (63, 0),
    "Metal1.pin":  (8, 2),
    "Metal2.pin":  (10, 2),
    "Metal3.pin":  (30, 2),
    "Metal4.pin":  (50, 2),
    "Metal1.text": (8, 25),
    "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
}

# label layers under either name
for _metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
    LAYERS[_metal + ".label"] = LAYERS[_metal + ".text"]

# ----------------------------------------------------------------------------
# Rule values in um (kit tech parameters, layout rules)
# ----------------------------------------------------------------------------

RULES = {
    # Activ
    "Act_a":   0.15,   # width
    "Act_b":   0.21,   # space
    "Act_c":   0.23,   # drain/source extension
    # ThickGateOx
    "TGO_a":   0.27,   # extension over Activ
    "TGO_b":   0.27,   # space to Activ outside
    "TGO_c":   0.34,   # extension over gate
    "TGO_e":   0.86,   # space
    "TGO_f":   0.86,   # width
    # GatPoly
    "Gat_a":   0.13,   # width
    "Gat_a3":  0.45,   # hv nmos length
    "Gat_a4":  0.40,   # hv pmos length
    "Gat_b":   0.18,   # space
    "Gat_b1":  0.25,   # space of unrelated hv gates
    "Gat_c":   0.18,   # endcap over Activ
    "Gat_d":   0.07,   # space to Activ
    # pSD
    "pSD_a":   0.31,   # width
    "pSD_b":   0.31,   # space
    "pSD_c":   0.18,   # enclosure of P+Activ in NWell
    "pSD_c1":  0.03,   # enclosure of P+Activ in PWell
    "pSD_d":   0.18,   # space to N+Activ in PWell
    "pSD_d1":  0.03,   # space to N+Activ in NWell
    "pSD_i1":  0.40,   # enclosure of hv PFET gate
    "pSD_j1":  0.40,   # space to hv NFET gate
    # NWell
    "NW_a":    0.62,   # width
    "NW_b":    0.62,   # space
    "NW_b1":   1.80,   # PWell width between wells
    "NW_c1":   0.62,   # enclosure of hv P+Activ
    "NW_d1":   0.62,   # space to hv N+Activ
    "NW_e":    0.24,   # enclosure of N+ tie
    "NW_f":    0.24,   # space to P+ tie
    "NW_f1":   0.62,   # space to hv P+ tie
    # Cont
    "Cnt_a":   0.16,   # size
    "Cnt_b":   0.18,   # space
    "Cnt_c":   0.07,   # Activ enclosure
    "Cnt_d":   0.07,   # GatPoly enclosure
    "Cnt_e":   0.14,   # on GatPoly, space to Activ
    "Cnt_f":   0.11,   # on Activ, space to GatPoly
    "Cnt_g2":  0.09,   # pSD overlap of Cont on P+Activ
    # Metal1
    "M1_a":    0.16,   # width
    "M1_b":    0.18,   # space
    "M1_c":    0.0,    # Cont enclosure
    "M1_c1":   0.05,   # Cont endcap
    "M1_d":    0.09,   # area
    "M1_e":    0.22,   # space beside a wide line
    # Via1 and above
    "V1_a":    0.19,   # size
    "V1_b":    0.22,   # space
    "V1_c":    0.01,   # Metal1 enclosure
    "V1_c1":   0.05,   # Metal1 endcap
    "Vn_a":    0.19,   # size
    "Vn_b":    0.22,   # space
    "Vn_c":    0.005,  # Metal2 to Metal5 enclosure
    "Vn_c1":   0.05,   # Metal2 to Metal5 endcap
    # Metal2 to Metal5
    "Mn_a":    0.20,   # width
    "Mn_b":    0.21,   # space
    "Mn_d":    0.144,  # area
    "Mn_e":    0.24,   # space beside a wide line
    # latch-up
    "LU_b":    20.0,   # N+Activ to substrate tie
    "LU_d":    6.0,    # tie Activ beyond Cont
}

# ----------------------------------------------------------------------------
# Device limits in um
# ----------------------------------------------------------------------------

DEVICES = {
    "sg13_hv_nmos": {"min_w": 0.30, "min_l": 0.45, "max_w": 10.0, "max_l": 10.0},
    "sg13_hv_pmos": {"min_w": 0.30, "min_l": 0.40, "max_w": 10.0, "max_l": 10.0},
}

MAX_FINGERS = 100


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def layer(layout, name):
    if name not in LAYERS:
        raise ValueError(f"unknown layer name {name!r}")
    number, datatype = LAYERS[name]
    return layout.layer(kdb.LayerInfo(number, datatype))


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def to_dbu(value):
    return int(round(value / DBU))


def on_grid(value, grid=GRID):
    steps = value / grid
    return math.isfinite(steps) and abs(steps - round(steps)) < 1e-6


def check_size(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number in um, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if value < low - 1e-9 or value > high + 1e-9:
        raise ValueError(f"{name} = {value} um is outside {low} to {high} um")
    if not on_grid(value):
        raise ValueError(f"{name} = {value} um is not on the 0.005 um grid")
    return to_dbu(value)
