import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return path


def klayout_path():
    return pdk_root() / "libs.tech" / "klayout"


def tech_params():
    path = klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the kit's technology parameters from {path}: {error}") from None


# DEVICES
# model name -> PCell of the SG13_dev library
PCELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "cap_cmim": "cmim",
}

TAPS = {"ptap": "ptap1", "ntap": "ntap1"}


def micron(text):
    text = str(text).strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def limits(device):
    """Width and length range of a kit device in um, from the PCell's own parameters."""
    if device not in PCELLS:
        known = ", ".join(sorted(PCELLS))
        raise KitError(f"unknown device {device!r}; the kit devices here are {known}")
    params, pcell = tech_params(), PCELLS[device]
    if device == "cap_cmim":
        span = (micron(params["cmim_minLW"]), micron(params["cmim_maxLW"]))
        return {"w": span, "l": span}
    return {
        "w": (micron(params[f"{pcell}_minW"]), micron(params[f"{pcell}_maxW"])),
        "l": (micron(params[f"{pcell}_minL"]), micron(params[f"{pcell}_maxL"])),
    }


# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

# pin and text purposes of the metals
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# RULES
# um, from the SG13G2 Layout Rules (sections Cont, Metal1, Metal2-5, Via1-4, TopVia1, TopMetal1)
GRID = 0.005
RULES = {
    "cont_size": 0.16,
    "cont_space": 0.18,
    "cont_poly_enclosure": 0.07,
    "cont_active_space": 0.11,
    "m1_width": 0.16,
    "m1_space": 0.18,
    "m1_cont_endcap": 0.05,
    "mx_width": 0.20,
    "mx_space": 0.21,
    "via_size": 0.19,
    "via_space": 0.22,
    "via_enclosure": 0.01,
    "via_endcap": 0.05,
    "topvia1_size": 0.42,
    "topvia1_space": 0.42,
    "topvia1_m5_enclosure": 0.10,
    "topvia1_tm1_enclosure": 0.42,
    "tm1_width": 1.64,
    "tm1_space": 1.64,
    "gate_endcap": 0.18,
    "tgo_gate_enclosure": 0.34,
    "tgo_active_enclosure": 0.27,
    "psd_active_enclosure": 0.18,
    "nwell_enclosure_hv": 0.62,
}
