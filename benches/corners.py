import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CONFIG = ROOT / "signoff" / "mamdera.toml"


class DeckError(RuntimeError):
    pass


def configuration():
    """The models configuration and the limits' corners."""
    with open(CONFIG, "rb") as file:
        config = tomllib.load(file)
    with open(ROOT / config["include"], "rb") as file:
        limits = tomllib.load(file)
    corners = limits.get("corner", [])
    if not corners:
        raise DeckError(f"{config['include']} holds no corner")
    return config, corners


def kit_section(name):
    """The cards of one section of the kit's library, with the sections it calls written out."""
    text = KIT.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise DeckError(f"section {name} not found in {KIT}")
    lines = []
    for line in match[1].splitlines():
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {KIT.parent / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith(".lib "):
            raise DeckError(f"section {name} calls another section, which this driver does not expand")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(config, corner, folder):
    """Models, temperature and supply of a corner.

    The kit pairs its resistor and capacitor corners with typical transistors only, so for a
    corner that sets them the passive files of the process's section are swapped for them.
    """
    lines = kit_section(corner["process"])
    passives = corner.get("res", "typ"), corner.get("cap", "typ")
    if passives != ("typ", "typ"):
        if "typ" in passives:
            raise DeckError(f"corner {corner['name']} moves resistors and capacitors apart, which the kit does not")
        text = "\n".join(lines)
        for old in ("res_nom", "cap_nom", "res_typical__cap_typical"):
            if old not in text:
                raise DeckError(f"section {corner['process']} names no {old} to replace")
        text = text.replace("res_nom", f"res_{passives[0]}").replace("cap_nom", f"cap_{passives[1]}")
        text = text.replace("res_typical__cap_typical", f"res_{passives[0]}__cap_{passives[1]}")
        lines = text.splitlines()
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for include in config["spice"]["include"]:
        lines.append(f'.include "{ROOT / include.replace("$PDK_ROOT", str(PDK_ROOT))}"')
    for line in lines:
        if line.startswith(".include"):
            path = Path(line.split(None, 1)[1].strip('"'))
            if not path.is_file():
                raise DeckError(f"model file {path} is missing")
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(config, extracted, folder):
    """The library's cells, each drawn one from its extracted netlist and the rest from their schematics."""
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    cells = config["library"]["cells"]
    parts = []
    for cell in cells:
        if cell in drawn:
            path = extracted / f"{cell}.spice"
            if not path.is_file():
                raise DeckError(f"{path} is missing; extract it with signoff extract signoff/op1.toml op1")
        else:
            path = ROOT / config["library"]["schematic"].format(cell=cell)
        parts.append(f"* {cell}\n" + path.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path, set(cells)


def bench_deck(name, cells, header_path, netlist_path, parameters=None):
    """A deck of benches/ with the corner's header and the cells' netlist in place of its own includes."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    lines = [title, f".include {header_path}", f".include {netlist_path}"]
    found = set()
    for line in body.splitlines():
        fields = line.split()
        if fields[:1] == [".include"]:
            if Path(fields[1]).stem in cells:
                continue
            line = f".include {ROOT / fields[1]}"
        if fields[:1] == [".param"] and parameters:
            name_value = fields[1].split("=")[0]
            if name_value in parameters:
                line = f".param {name_value}={parameters[name_value]}"
                found.add(name_value)
        lines.append(line)
    missing = set(parameters or {}) - found
    if missing:
        raise DeckError(f"{name}.sp has no .param {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"
