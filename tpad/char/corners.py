# ------------------------------------------------------------------
# corners.py    corners and model header of a characterisation
# ------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tpad import spice
from tpad.wave import MeasureError


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    options: str = ""


def substitute(text, variables):
    def value(match):
        name = match.group(1) or match.group(2)
        if name not in variables:
            raise MeasureError(f"${name} is not a variable of the configuration")
        return variables[name]
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", value, text)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_corners(config, root=None):
    """The corners of a signoff configuration and its includes, with its spice options."""
    config = Path(config)
    root = Path(root) if root else config.resolve().parents[1]
    top = read_toml(config)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [top] + [read_toml(root / include) for include in includes]

    variables = {}
    for part in parts:
        variables.update({key: str(value) for key, value in part.get("vars", {}).items()})
    options = " ".join(substitute(part.get("spice", {}).get("options", ""), variables) for part in parts).strip()

    # a corner's keys may come from several files, the locked part and the lib paths
    entries = {}
    for part in parts:
        for entry in part.get("corner", []):
            if "name" not in entry:
                raise MeasureError(f"a corner of {config} has no name")
            entries.setdefault(entry["name"], {}).update(entry)
    corners = {}
    for name, entry in entries.items():
        try:
            corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), options)
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"corner {name} lacks a process, vdd or temp") from None
    if not corners:
        raise MeasureError(f"{config} names no corner")
    return corners


def header_text(corner):
    """Model libraries of the corner, as signoff's header gives them."""
    models = spice.kit_path("libs.tech", "ngspice", "models")
    process = corner.process
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise MeasureError(f"process {process!r} is not one of the kit's")
    return "\n".join([
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {corner.options}".rstrip(),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])
