"""Process facts for the kits argsizer knows"""

KITS = ("ihp-sg13g2",)

# Process corners of the kit's cornerMOShv.lib, each a mos_<name> section
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# GDS layer and datatype of each drawing layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# Model range of the hv devices, in um
MODEL_RANGE = {
    "sg13_hv_nmos": {"w": (0.30, 10.0), "l": (0.45, 10.0)},
    "sg13_hv_pmos": {"w": (0.30, 10.0), "l": (0.40, 10.0)},
}

# Design rules used by the generators, in nm (SG13G2 layout rules)
RULES = {
    "grid": 5,
    "activ_space": 210,          # Act.b
    "activ_extension": 230,      # Act.c
    "gate_endcap": 180,          # Gat.c
    "poly_space": 180,           # Gat.b
    "hv_gate_space": 250,        # Gat.b1
    "poly_to_activ": 70,         # Gat.d
    "cont": 160,                 # Cnt.a
    "cont_space": 180,           # Cnt.b
    "activ_encl_cont": 70,       # Cnt.c
    "poly_encl_cont": 70,        # Cnt.d
    "poly_cont_to_activ": 140,   # Cnt.e
    "cont_to_gate": 110,         # Cnt.f
    "metal1_width": 160,         # M1.a
    "metal1_space": 180,         # M1.b
    "metal1_endcap": 50,         # M1.c1
    "metal1_area": 90000,        # M1.d, nm2
    "via1": 190,                 # V1.a
    "metal2_width": 200,         # Mn.a
    "metal2_space": 210,         # Mn.b
    "psd_encl_tie": 30,          # pSD.c1
    "psd_to_hv_gate": 400,       # pSD.j1
    "thick_oxide_margin": 600,   # beyond TGO.a and TGO.c, so abutted cells merge
}


class KitError(ValueError):
    """A kit that argsizer does not know"""


def check_kit(name):
    """Return the kit name, or raise KitError for one argsizer does not know."""
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': argsizer builds for {', '.join(KITS)}")
    return name
