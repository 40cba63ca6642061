import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
LIMIT_PCT = 0.2


def rows(path, width):
    if not path.is_file():
        raise RuntimeError(f"{path} is missing, run make records")
    table = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not table or any(len(row) != width for row in table):
        raise RuntimeError(f"{path} does not hold rows of {width} fields")
    return table


def style(axes, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)


# model curve, its straight line and the transistor points at tt
def output_plot(folder):
    curve = [(float(c), float(a)) for c, a, _ in rows(folder / "output_fit.txt", 3)]
    points = [(float(c), float(v)) for c, v in rows(folder / "transistor_points.txt", 2)]
    line = [tuple(map(float, row)) for row in rows(folder / "output_line.txt", 2)]
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(*zip(*curve), label="model")
    axes.plot(*zip(*line), "--", linewidth=0.8, label="best straight line")
    axes.plot(*zip(*points), "o", markersize=4, label="transistors, OP1 extracted")
    axes.set_xlabel("CM (pF)")
    axes.set_ylabel("vout amplitude (mV)")
    axes.legend(fontsize=8)
    style(axes, "vout at 10 kHz against CM, tt")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vout_cm_tt.png", dpi=100)


# trimmed gain error of every draw at tt
def yield_plot(folder):
    errors = [float(error) for _, _, error, _ in rows(folder / "trim_yield_tt.txt", 4) if error != "inf"]
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.hist(errors, bins=60)
    axes.axvline(LIMIT_PCT, color="red", linestyle="--", linewidth=0.8, label="specification, at most 0.2 %")
    axes.set_xlabel("OP1 gain error after trim, worst of four supply and temperature points (%)")
    axes.set_ylabel("draws")
    axes.xaxis.label.set_size(8)
    axes.legend(fontsize=8)
    style(axes, f"trim yield, model, tt, {len(errors)} draws")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_yield_tt.png", dpi=100)


def main():
    folder = Path(sys.argv[1])
    output_plot(folder)
    yield_plot(folder)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"record plots: {error}", file=sys.stderr)
        sys.exit(1)
