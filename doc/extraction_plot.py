import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.colors import LogNorm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamdera.extract import STATED_GAIN_RECORDED_R1, phase_error_gain

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
MAP_FILE = "extraction_map.txt"


def read_map(path):
    if not path.is_file():
        raise RuntimeError(f"{path} is missing, run make extraction_map")
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = [float(value) for value in line.split()]
        if len(fields) != 8:
            raise RuntimeError(f"{path}: expected 8 fields, read {line!r}")
        rows.append(fields)
    if not rows:
        raise RuntimeError(f"{path} holds no tissue")
    return rows


# the worst CM error, R1 recorded, at each point of R1/RE and CM
def corner_points(rows):
    points = {}
    for series, parallel, capacitance, cm_error, *_ in rows:
        key = (series / parallel, capacitance)
        inside = abs(phase_error_gain(series, parallel, capacitance)) <= STATED_GAIN_RECORDED_R1
        error = math.inf if math.isnan(cm_error) else abs(cm_error)
        worst, all_inside = points.get(key, (0.0, True))
        points[key] = (max(worst, error), all_inside and inside)
    return points


def main():
    folder = Path(sys.argv[1])
    figure, grid = plt.subplots(2, 2, figsize=(8, 6.4), sharex=True, sharey=True)
    norm = LogNorm(vmin=0.01, vmax=30)
    for axes, corner in zip(grid.flat, CORNERS):
        points = corner_points(read_map(folder / corner / MAP_FILE))
        for inside, marker in ((True, "o"), (False, "X")):
            chosen = [(ratio, capacitance * 1e9, min(error, 30)) for (ratio, capacitance), (error, all_inside)
                      in points.items() if all_inside == inside]
            if chosen:
                ratios, capacitances, errors = zip(*chosen)
                scatter = axes.scatter(ratios, capacitances, c=[max(error, 0.01) for error in errors], norm=norm,
                                       cmap="viridis", marker=marker, s=36, edgecolors="black", linewidths=0.3)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_title(corner, fontsize=10)
        axes.grid(True, alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("R1/RE")
    for axes in grid[:, 0]:
        axes.set_ylabel("CM (nF)")
    bar = figure.colorbar(scatter, ax=grid, shrink=0.8)
    bar.set_label("worst |CM error| with R1 recorded (%)")
    figure.suptitle("extraction bench, OP1 extracted: circles inside the stated range, crosses outside", fontsize=10)
    figure.savefig(ROOT / "doc" / "extraction_accuracy.png", dpi=72)


if __name__ == "__main__":
    main()
