import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "khobridge.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

LIBRARIES = {
    "process": ("cornerMOShv.lib", "mos_{}"),
    "process_lv": ("cornerMOSlv.lib", "mos_{}"),
    "res": ("cornerRES.lib", "res_{}"),
    "cap": ("cornerCAP.lib", "cap_{}"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$")


class SpiceError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner_name):
    """Model and corner lines; under signoff the header it supplies is used instead."""
    supplied = os.environ.get("SIGNOFF_HEADER")
    if supplied:
        return f".include {supplied}\n"
    table = corners()
    if corner_name not in table:
        raise SpiceError(f"unknown corner {corner_name!r}; the limits define {sorted(table)}")
    corner = table[corner_name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    models = MODELS.replace("$PDK_ROOT", pdk)
    process = corner["process"]
    res = {"wcs": "wcs", "bcs": "bcs"}.get(corner.get("res", "typ"), "typ")
    cap = {"wcs": "wcs", "bcs": "bcs"}.get(corner.get("cap", "typ"), "typ")
    lines = [
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def corner_values(corner_name):
    """Supply and temperature of a corner, from the signoff environment when it is set."""
    if os.environ.get("SIGNOFF_VDD") and os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corner = corners()[corner_name]
    return float(corner["vdd"]), float(corner["temp"])


def spiceinit(folder):
    """ngspice finds the kit's OSDI models through a .spiceinit beside the deck."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=1800):
    """Run one deck in batch mode and return its stdout. Any ngspice error is fatal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log, re.M):
        raise SpiceError(f"ngspice failed on {deck} (see {folder / (name + '.log')})")
    return log


def figures(text):
    """Every `name = number` line of a log, as floats; a name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if match.group(1) in found:
            raise SpiceError(f"figure {match.group(1)} printed twice")
        found[match.group(1)] = value
    return found
