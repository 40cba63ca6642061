import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice

# the interlock bench's fixture, up to its control block
FIXTURE = Path(__file__).resolve().parent / "interlock.sp"

# the filter node, and the tail device by its gate and its two ends
FILTER = "vf"
TAIL = ("nslow", {"filter_tail", "tail_1"})

FIGURE = re.compile(r"^(filter_\w+) = (\S+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def transistors(netlist, cell="interlock"):
    """The cell's transistors in a netlist as (name, drain, gate, source, model).

    The names are those of the netlist given, which for a drawn cell are the extraction's.
    """
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() == cell
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x") and len(words) > 5 and "fet_" in words[5]:
            name, drain, gate, source, _, model = words[:6]
            found.append((name.lower(), drain.lower(), gate.lower(), source.lower(), model.lower()))
    if not found:
        raise BenchError(f"no transistors of {cell} in {netlist}")
    return found


def probes(devices):
    """Vector expressions of the junction current into the filter node and of the tail current."""
    def probe(name, model, quantity):
        return f"@m.xdut.{name}.m{model}[{quantity}]"

    junctions = []
    tail = []
    for name, drain, gate, source, model in devices:
        if drain == FILTER:
            junctions.append(f"abs({probe(name, model, 'ibd')})")
        if source == FILTER:
            junctions.append(f"abs({probe(name, model, 'ibs')})")
        if gate == TAIL[0] and {drain, source} == TAIL[1]:
            tail.append(probe(name, model, "id"))
    if not junctions:
        raise BenchError(f"no device has a drain or source on {FILTER}")
    if len(tail) != 1:
        raise BenchError(f"expected one filter tail device, found {len(tail)}")
    return " + ".join(junctions), f"abs({tail[0]})"


def deck(header, netlist):
    lines = FIXTURE.read_text().splitlines()
    end = lines.index(".control")
    fixture = [line for line in lines[1:end] if not line.lower().startswith(".include")]
    leakage, tail = probes(transistors(netlist))
    return "\n".join([
        "junction leakage into the interlock's filter node",
        f".include {header}",
        f".include {netlist}",
        *fixture,
        ".control",
        "op",
        f"let filter_leakage = {leakage}",
        f"let filter_tail = {tail}",
        "let filter_leakage_pa = filter_leakage*1e12",
        "let filter_tail_pa = filter_tail*1e12",
        "let filter_leakage_pct = filter_leakage/filter_tail*100",
        "print filter_leakage_pa filter_tail_pa filter_leakage_pct",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    log = ngspice.simulate(folder, "interlock_leakage", deck(header, netlist))
    figures = dict(FIGURE.findall(log))
    for name in ("filter_leakage_pa", "filter_tail_pa", "filter_leakage_pct"):
        if name not in figures:
            raise BenchError(f"{name} not printed")
        print(f"{name} = {float(figures[name]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"interlock leakage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
