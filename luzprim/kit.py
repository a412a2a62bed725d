"""The one place that knows the IHP SG13G2 kit."""

import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(ValueError):
    pass


# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PolyRes": (128, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
}

# Rule values in nm, named as in the SG13G2 layout rules
RULES = {
    "Act.b": 210,      # Activ space
    "Cnt.a": 160,      # Cont size
    "Cnt.b": 180,      # Cont space
    "Cnt.c": 70,       # Activ enclosure of Cont
    "Cnt.d": 70,       # GatPoly enclosure of Cont
    "Cnt.e": 140,      # Cont on GatPoly space to Activ
    "Cnt.f": 110,      # Cont on Activ space to GatPoly
    "Gat.b": 180,      # GatPoly space
    "Gat.d": 70,       # GatPoly space to Activ
    "M1.b": 180,       # Metal1 space
    "M1.e": 220,       # Metal1 space where one line is wider than 0.3 um over a run of 1 um
    "M1.c1": 50,       # Metal1 end enclosure of Cont
    "V1.a": 190,       # Via1 size
    "V1.c1": 50,       # Metal1 end enclosure of Via1
    "Vn.a": 190,       # Via2 size
    "Vn.c1": 50,       # Metaln end enclosure of Vian
    "Mn.b": 210,       # Metal2 and Metal3 space
    "NW.c": 310,       # NWell enclosure of p+ Activ
    "NW.d": 310,       # NWell space to n+ Activ outside it
    "NW.d1": 620,      # NWell space to n+ Activ outside it, inside ThickGateOx
    "NW.e": 240,       # NWell enclosure of n+ Activ
    "NW.f": 240,       # NWell space to a p+ substrate tie
    "NW.f1": 620,      # NWell space to a p+ substrate tie inside ThickGateOx
    "TGO.b": 270,      # ThickGateOx space to Activ outside it
    "pSD.b": 310,      # pSD space
    "pSD.c": 180,      # pSD enclosure of p+ Activ
    "pSD.d": 180,      # pSD space to n+ Activ
    "pSD.d1": 30,      # pSD space to n+ Activ in NWell
    "pSD.j": 300,      # pSD space to an NMOS gate
    "pSD.j1": 400,     # pSD space to an NMOS gate inside ThickGateOx
    "EXTB.c": 310,     # EXTBlock space to pSD
    "Sal.d": 200,      # SalBlock space to unrelated Activ or GatPoly
    "LU.a": 20000,     # p+ Activ in NWell to its nearest n+ tie
    "LU.b": 20000,     # n+ Activ in substrate to its nearest p+ tie
    "LU.d": 6000,      # NWell tie Activ beyond its nearest Cont
    "MIM.a": 1140,     # MIM width
    "MIM.b": 600,      # MIM space
    "MIM.c": 600,      # Metal5 enclosure of MIM
    "MIM.d": 360,      # MIM enclosure of TopVia1
    "MIM.e": 600,      # TopMetal1 space to MIM
    "MIM.f": 1300000,  # MIM area per device, least (nm^2)
    "MIM.g": 5625000000,   # MIM area per device, most (nm^2)
    "TV1.a": 420,      # TopVia1 size
    "TV1.b": 420,      # TopVia1 space
    "TV1.c": 100,      # Metal5 enclosure of TopVia1
    "TV1.d": 420,      # TopMetal1 enclosure of TopVia1
    "TM1.a": 1640,     # TopMetal1 width
    "TM1.b": 1640,     # TopMetal1 space or notch
    "Rppd.a": 500,     # rppd GatPoly width
    "Rppd.e": 500,     # rppd SalBlock length
}
# substrate ties have the same bound as NWell ties
RULES["LU.d1"] = RULES["LU.d"]

# Source and drain geometry of the SG13_dev MOS PCells, read off the drawn cells
SD_EXTENSION = 340     # Activ edge to gate edge
CONTACT_INSET = 70     # Activ edge to contact edge


@dataclass(frozen=True)
class Device:
    model: str
    pcell: str
    well: str          # "nwell" for PMOS, "psub" for NMOS
    w_min: int         # nm
    l_min: int         # nm


DEVICES = {
    "sg13_hv_pmos": Device("sg13_hv_pmos", "pmosHV", "nwell", 300, 400),
    "sg13_hv_nmos": Device("sg13_hv_nmos", "nmosHV", "psub", 300, 450),
}


def kit_root(name=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / name
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; luzprim draws on {KIT} only")
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit {name!r} is not installed under $PDK_ROOT ({pdk_root})")
    return root


def load(name=KIT):
    """Register the SG13_dev PCell library once and return it."""
    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is not None:
        return library
    klayout_dir = kit_root(name) / "libs.tech" / "klayout"
    for path in (klayout_dir / "python", klayout_dir / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The kit's PCell code imports pya, which the klayout wheel provides. It also writes a
    # preprocessed module under a fixed name in the temp folder and deletes it after the
    # import, so two processes loading it at once collide. Each load gets a folder of its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="luzprim-kit-")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared

    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"the kit under {klayout_dir} did not register {PCELL_LIBRARY}")
    return library


def new_layout():
    load()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(model):
    if model not in DEVICES:
        raise ValueError(f"device: {model!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[model]


def mos_pcell(layout, model, w_nm, l_nm):
    """One SG13_dev MOS finger of width w and length l, both in nm."""
    spec = device(model)
    cell = layout.create_cell(spec.pcell, PCELL_LIBRARY, {
        "w": f"{w_nm / 1000:g}u", "l": f"{l_nm / 1000:g}u", "ng": "1", "m": "1"})
    if cell is None:
        raise KitError(f"{PCELL_LIBRARY} has no PCell {spec.pcell}")
    return cell
