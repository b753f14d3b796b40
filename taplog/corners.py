# Corners and model cards
import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = [
    {"name": "tt", "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "vdd": 1.2, "temp": 27},
    {"name": "slow", "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "vdd": 1.08, "temp": 0},
    {"name": "fast", "mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "vdd": 1.32, "temp": 70},
]


def corner(name):
    """The corner of that name."""
    for entry in CORNERS:
        if entry["name"] == name:
            return entry
    raise KeyError(f"no corner named {name!r}")


def model_lines(entry):
    """Library lines for one corner."""
    return [
        f".lib {MODELS}/cornerMOSlv.lib {entry['mos']}",
        f".lib {MODELS}/cornerRES.lib {entry['res']}",
        f".lib {MODELS}/cornerCAP.lib {entry['cap']}",
        f".lib {MODELS}/cornerHBT.lib {entry['hbt']}",
    ]


def ngspice_env():
    """Environment in which ngspice finds the kit's OSDI models."""
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", PDK_ROOT)
    env["PDK"] = "ihp-sg13g2"
    env["SPICE_NO_DATASEEDS"] = env.get("SPICE_NO_DATASEEDS", "1")
    return env


def write_spiceinit(folder):
    """Put the kit's OSDI loads beside a deck, where ngspice looks for them."""
    osdi = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi}/{name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
