"""Model header for the block benches at one of Rigtap's corners.

Prints the SKY130 continuous-model includes for a corner of the locked
specification, with its temperature and supply, on standard output.
"""

import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rigtap.limits.toml"
RESCAP = {None: ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
          "low": ("low", "res_low__cap_low")}


def locked_corners(path=LIMITS):
    """{name: (process, vdd, temp, res and cap, rescap file)} of the locked limits file's corners,
    in its order: the corners are defined there once."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise SystemExit(f"{path}: no [[corner]]")
    found = {}
    for corner in corners:
        if corner.get("res") != corner.get("cap"):
            raise SystemExit(f"{path}: corner {corner['name']} has res {corner.get('res')} and cap {corner.get('cap')}")
        found[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"], *RESCAP[corner.get("res")])
    return found


CORNERS = locked_corners()

# Crossings the specification's ranges allow but the locked corners leave out: the block
# benches run at them once, outside CI (design notes, "Crossed corners").
CROSSED = {
    "ss_cold_hv": ("ss", 1.98, -20, "high", "res_high__cap_high"),
    "ss_hot_hv": ("ss", 1.98, 85, "high", "res_high__cap_high"),
    "ff_hot_lv": ("ff", 1.62, 85, "low", "res_low__cap_low"),
    "ff_cold_lv": ("ff", 1.62, -20, "low", "res_low__cap_low"),
    "ss_cold_rclow": ("ss", 1.62, -20, "low", "res_low__cap_low"),
    "ss_hot_rclow": ("ss", 1.62, 85, "low", "res_low__cap_low"),
    "ff_cold_rchigh": ("ff", 1.98, -20, "high", "res_high__cap_high"),
    "ff_hot_rchigh": ("ff", 1.98, 85, "high", "res_high__cap_high"),
    "sf_cold": ("sf", 1.62, -20, "nom", "res_typical__cap_typical"),
    "fs_cold": ("fs", 1.62, -20, "nom", "res_typical__cap_typical"),
    "sf_hot": ("sf", 1.98, 85, "nom", "res_typical__cap_typical"),
    "fs_hot": ("fs", 1.98, 85, "nom", "res_typical__cap_typical"),
}

MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]


def header(corner, pdk_root):
    process, vdd, temp, rescap, rescap_file = {**CORNERS, **CROSSED}[corner]
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    lines = [f"* SKY130 models at {corner}: {process}, {vdd} V, {temp} C, res and cap {rescap}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined}/continuous/parameters_{kind}_{value}.spice"
              for kind, value in (("fet", process), ("res", rescap), ("cap", rescap))]
    lines += [f".include {combined}/continuous/{name}.spice" for name in MODELS]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap_file}.spice",
              f".include {combined}/rescap/{rescap_file}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2 or argv[1] not in {**CORNERS, **CROSSED}:
        raise SystemExit(f"usage: python3 -m rigtap.models {'|'.join({**CORNERS, **CROSSED})}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    sys.stdout.write(header(argv[1], os.environ["PDK_ROOT"]))


if __name__ == "__main__":
    main(sys.argv)
