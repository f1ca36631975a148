"""Process kit paths and layers."""

import os
from dataclasses import dataclass
from pathlib import Path

SUPPORTED = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


# GDS layer and datatype of each drawing layer used by the generators
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "SalBlock": (28, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 4),
}

# Design rules the generators rely on, in um (SG13G2 Layout Rules)
RULES = {
    "cont_size": 0.16,
    "cont_space": 0.18,
    "cont_activ_enclosure": 0.07,
    "cont_poly_enclosure": 0.07,
    "metal1_cont_endcap": 0.05,
    "poly_activ_space": 0.07,
    "metal1_space": 0.18,
    "metal_space": 0.21,
    "via_size": 0.19,
    "via_enclosure": 0.05,
    "nwell_ptap_space": 0.31,
    "nwell_pactiv_enclosure": 0.31,
    "nwell_ntap_enclosure": 0.24,
    "psd_activ_enclosure": 0.18,
}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def klayout_path(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def ngspice_models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def drc_deck(self):
        return self.klayout_path / "tech" / "drc" / "run_drc.py"


def kit(name=SUPPORTED):
    """The kit of this name, after checking that it is the supported one and is installed."""
    if name != SUPPORTED:
        raise KitError(f"kit {name!r} is not supported: Putra draws for {SUPPORTED} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    for needed in (root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyt",
                   root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"):
        if not needed.is_file():
            raise KitError(f"kit {name} is incomplete: {needed} is missing")
    return Kit(name, root)
