import os
import sys
from pathlib import Path

CONTRIBUTIONS = "noise_contributions.raw"
TOTAL = "onoise_total"

# instance paths inside the bench, first match wins
AMPLIFIERS = (
    ("op1", ("xdut", "xop1", "xamp")),
    ("op2", ("xdut", "xop2")),
    ("op3", ("xdut", "xop3")),
    ("op4", ("xdut", "xop4")),
)
GROUPS = tuple(name for name, _ in AMPLIFIERS) + ("resistor", "fixture", "other")

# the per-device sums must rebuild the total within this fraction of its power
CLOSURE = 0.01


def read_points(path):
    """Vectors of a real ASCII raw file, by name, each a list over its points."""
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise ValueError(f"{path.name} is not an ASCII raw file") from None
    counts = [line.split(":", 1)[1] for line in lines[:start] if line.startswith("No. Points:")]
    try:
        points = int(counts[0])
    except (IndexError, ValueError):
        raise ValueError(f"{path.name} gives no point count") from None
    names = []
    for line in lines[start + 1 : end]:
        fields = line.split()
        if len(fields) < 2:
            raise ValueError(f"unparsed variable line in {path.name}: {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    # each point is its index followed by one value of every vector
    fields = " ".join(lines[end + 1 :]).split()
    width = len(names) + 1
    if len(fields) != points * width:
        raise ValueError(f"{path.name} holds {len(fields)} fields for {points} points of {len(names)} vectors")
    try:
        values = [float(field) for number, field in enumerate(fields) if number % width]
    except ValueError as error:
        raise ValueError(f"unparsed value in {path.name}: {error}") from None
    return {name: values[index :: len(names)] for index, name in enumerate(names)}


def read_raw(path):
    """Vectors of a one-point ASCII raw file, by name."""
    vectors = read_points(path)
    if any(len(values) != 1 for values in vectors.values()):
        raise ValueError(f"{path.name} holds more than one point")
    return {name: values[0] for name, values in vectors.items()}


def is_part(name, names, total=TOTAL):
    """True for a partial source (flicker, thermal, channel) of a device listed as a whole."""
    for cut, character in enumerate(name):
        if character in "._" and cut > len(total) + 1 and name[:cut] in names:
            return True
    return False


def device(name, total=TOTAL):
    """Element kind and instance path of a whole device's noise vector."""
    tokens = name[len(total) + 1 :].split(".")
    if len(tokens) > 1 and len(tokens[0]) == 1:
        return tokens[0], tuple(tokens[1:])
    return tokens[0][0], tuple(tokens)


# The drawn OP1 is flat, so its amplifier's transistors are counted by kind. Its array's
# resistors are counted with the resistors, and its trim switches, whose noise is small,
# fall with the amplifier.
DRAWN_OP1 = ("xdut", "xop1")


def group(kind, path):
    for amplifier, prefix in AMPLIFIERS:
        if path[: len(prefix)] == prefix:
            return amplifier
    if kind == "m" and path[: len(DRAWN_OP1)] == DRAWN_OP1:
        return "op1"
    if path[0] != "xdut":
        return "fixture"
    return "resistor" if kind == "r" else "other"


def powers(vectors, total=TOTAL):
    """Noise power of each group and of all flicker sources, from the vectors named after total.

    The values may be numbers (integrated noise) or arrays over frequency (densities).
    """
    names = {name for name in vectors if name.startswith(total + ".") or name.startswith(total + "_")}
    if not names:
        raise ValueError("no device contributions; .noise needs its points-per-summary argument")
    power = dict.fromkeys(GROUPS, 0.0)
    flicker = 0.0
    for name in names:
        if is_part(name, names, total):
            if name.endswith("1overf"):
                flicker += vectors[name] ** 2
            continue
        power[group(*device(name, total))] += vectors[name] ** 2
    return power, flicker


def shares(vectors):
    if TOTAL not in vectors:
        raise ValueError(f"{TOTAL} missing from the contributions")
    total = vectors[TOTAL] ** 2
    if not total > 0:
        raise ValueError(f"{TOTAL} is {vectors[TOTAL]}")

    power, flicker = powers(vectors)
    rebuilt = sum(power.values())
    if abs(rebuilt - total) > CLOSURE * total:
        raise ValueError(f"device contributions add up to {rebuilt**0.5:.4g} V against a total of {total**0.5:.4g} V")
    figures = {f"{name}_share_pct": 100 * value / total for name, value in power.items()}
    figures["flicker_share_pct"] = 100 * flicker / total
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in shares(read_raw(folder / CONTRIBUTIONS)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"noise shares failed: {error}", file=sys.stderr)
        sys.exit(1)
