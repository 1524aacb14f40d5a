"""Model headers for plain ngspice runs of the sizing tables.

The corners are read from the locked limits file (signoff/pump5v.limits.toml), and the header
includes the same files of the kit's combined library that signoff's decks include for a corner,
so the tables and the benches see one model set.
"""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pump5v.limits.toml"
RES_CAP = {None: "nom", "low": "low", "high": "high"}
RESCAP_FILE = {None: "typical", "low": "low", "high": "high"}


class KitError(RuntimeError):
    pass


def corners(path=LIMITS):
    """The [[corner]] tables of the locked limits file, by name."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    out = {c["name"]: c for c in data.get("corner", [])}
    if not out:
        raise KitError(f"no [[corner]] in {path}")
    return out


def combined_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    d = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (d / "continuous" / "models_fet.spice").is_file():
        raise KitError(f"no combined sky130 models under {d}")
    return d


def header(corner):
    """ngspice lines that load the models at one corner (a dict from corners())."""
    d = combined_dir()
    p = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    lines = [
        f"* models at {corner['name']}: {p}, {corner['vdd']} V, {corner['temp']} C",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {d}/continuous/parameters_fet_{p}.spice",
        f".include {d}/continuous/parameters_res_{RES_CAP[res]}.spice",
        f".include {d}/continuous/parameters_cap_{RES_CAP[cap]}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {d}/continuous/models_{m}.spice")
    rc = f"res_{RESCAP_FILE[res]}__cap_{RESCAP_FILE[cap]}"
    lines += [
        f".include {d}/corners/{p}.spice",
        f".include {d}/corners/{p}/specialized_cells.spice",
        f".include {d}/rescap/{rc}.spice",
        f".include {d}/rescap/{rc}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"
