import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cmrr as cmrr_bench
import loop
import ngspice
import noise_shares
from corners import bench_deck, header, netlist
from corners import configuration as corner_configuration

CORNER = "tt"
SOURCE = "OP1 extracted, tt"
FIGURES = ROOT / "doc" / "plots_tt.txt"

# the specification's CMRR limit at 20 kHz, its stretch goal on the mean bandwidth ratio and the
# project's row on the tail capacitance ratio
CMRR_LIMIT_DB = 60
CMRR_FREQUENCY = 20e3
BANDWIDTH_RATIO_GOAL = 2.5
TAIL_RATIO_LIMIT = 2.5

# mismatch seeds of the cmrr and neutral runs, the same draw of OP1 in both benches
SEEDS = range(1, 7)
CMRR_RUN = f"cmrr and neutral benches, OP1 extracted, {CORNER}, seeds {SEEDS[0]} to {SEEDS[-1]}"
NEUTRAL_FIGURES = ("tail_cap_ik_off_ff", "tail_cap_ik_on_ff", "tail_cap_ratio", "return_factor", "latch_ratio")


def configuration():
    """The models configuration and its tt corner, as signoff reads them."""
    config, corners = corner_configuration()
    matching = [corner for corner in corners if corner["name"] == CORNER]
    if len(matching) != 1:
        raise RuntimeError(f"expected one corner {CORNER} in {config['include']}, found {len(matching)}")
    return config, matching[0]


def after(deck, anchor, addition):
    """The deck with lines added after the one line that reads anchor."""
    lines = deck.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines) if line.strip() == anchor]
    if len(found) != 1:
        raise RuntimeError(f"expected one line {anchor!r} in the deck, found {len(found)}")
    lines.insert(found[0] + 1, addition)
    return "".join(lines)


def run(deck, folder, name, outputs):
    """Runs a deck and returns what it printed as name = number, failing on any error or missing output."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    ngspice.prepare(folder)
    log = ngspice.simulate(folder, name, deck)
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise RuntimeError(f"ngspice wrote no {output} for {name}")
    return {name: values[-1] for name, values in logged_figures(log).items()}


def logged_figures(log):
    """Each name that a log prints as name = number, with every number printed for it."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            figures.setdefault(match[1], []).append(value)
    return figures


def printed(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def columns(path, count):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != count or data.shape[0] < 2:
        raise RuntimeError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {count} columns")
    return data


def style(axes, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.tick_params(labelsize=8)


# common-mode rejection of op1's amplifier over mismatch seeds, ik on and off
def cmrr_plot(output):
    cmrr_runs = simulate_seeds("cmrr", output / "cmrr")
    neutral_runs = simulate_seeds("neutral", output / "neutral")
    tail_ratios = [neutral_figures(folder / "run.log")["tail_cap_ratio"] for folder in neutral_runs]

    figure, (rejection_axes, ratio_axes) = plt.subplots(1, 2, figsize=(10, 4.4), gridspec_kw={"width_ratios": (3, 2)})
    rows, rejections_20k, bandwidth_ratios = [], [], []
    for seed, folder, tail_ratio in zip(SEEDS, cmrr_runs, tail_ratios):
        colour = f"C{seed - 1}"
        for state, line in (("on", "-"), ("off", "--")):
            frequencies, gains = cmrr_bench.norton(folder, state)
            rejection_axes.semilogx(frequencies, cmrr_bench.rejection_db(gains), color=colour, linestyle=line, linewidth=1.2)
        rejection_axes.plot([], [], color=colour, label=f"seed {seed}")

        figures = cmrr_bench.figures(folder)
        bandwidth_ratio = figures["bw_ik_on_hz"] / figures["bw_ik_off_hz"]
        bandwidth_ratios.append(bandwidth_ratio)
        rejections_20k.append(figures["cmrr20k_ik_on_db"])
        ratio_axes.plot(bandwidth_ratio, tail_ratio, "o", color=colour)
        ratio_axes.annotate(str(seed), (bandwidth_ratio, tail_ratio), xytext=(4, 3), textcoords="offset points", fontsize=7)
        rows += [
            (f"cmrr_20k_ik_on_seed_{seed}", figures["cmrr20k_ik_on_db"], "dB"),
            (f"cmrr_20k_ik_off_seed_{seed}", figures["cmrr20k_ik_off_db"], "dB"),
            (f"cmrr_corner_ik_on_seed_{seed}", figures["bw_ik_on_hz"], "Hz"),
            (f"cmrr_corner_ik_off_seed_{seed}", figures["bw_ik_off_hz"], "Hz"),
            (f"cmrr_bandwidth_ratio_seed_{seed}", bandwidth_ratio, ""),
            (f"tail_capacitance_ratio_seed_{seed}", tail_ratio, ""),
        ]
    worst_db = min(rejections_20k)
    mean_bandwidth_ratio = numpy.mean(bandwidth_ratios)
    mean_tail_ratio = numpy.mean(tail_ratios)

    rejection_axes.plot([], [], color="black", linestyle="-", label="I_K on")
    rejection_axes.plot([], [], color="black", linestyle="--", label="I_K off")
    rejection_axes.axhline(CMRR_LIMIT_DB, color="red", linewidth=0.8, linestyle=":", label=f"at least {CMRR_LIMIT_DB} dB at 20 kHz")
    rejection_axes.axvline(CMRR_FREQUENCY, color="grey", linewidth=0.8, linestyle=":")
    rejection_axes.set_xlim(100, 100e6)
    rejection_axes.set_xlabel("frequency (Hz)", fontsize=9)
    rejection_axes.set_ylabel("CMRR (dB)", fontsize=9)
    style(rejection_axes, f"CMRR at the amplifier's pins, worst {worst_db:.1f} dB at 20 kHz")
    rejection_axes.legend(fontsize=7, ncol=2)

    ratio_axes.plot(mean_bandwidth_ratio, mean_tail_ratio, "x", color="black", markersize=9, label=f"mean, {mean_bandwidth_ratio:.2f} and {mean_tail_ratio:.2f}")
    ratio_axes.axvline(BANDWIDTH_RATIO_GOAL, color="red", linewidth=0.8, linestyle=":", label=f"bandwidth goal, mean at least {BANDWIDTH_RATIO_GOAL}")
    ratio_axes.axhline(TAIL_RATIO_LIMIT, color="grey", linewidth=0.8, linestyle=":", label=f"tail row, at least {TAIL_RATIO_LIMIT}")
    ratio_axes.set_xlabel("CMRR bandwidth ratio, I_K on over off", fontsize=9)
    ratio_axes.set_ylabel("tail capacitance ratio", fontsize=9)
    style(ratio_axes, "tail capacitance ratio at 500 kHz")
    # below the axes, where no seed can fall under it
    ratio_axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2)

    figure.suptitle(f"CMRR and tail capacitance of OP1's amplifier, {CMRR_RUN}", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "cmrr_tt.png", dpi=100)
    plt.close(figure)

    return rows + [
        ("cmrr_20k_ik_on_worst", worst_db, "dB"),
        ("cmrr_bandwidth_ratio_mean", mean_bandwidth_ratio, ""),
        ("tail_capacitance_ratio_mean", mean_tail_ratio, ""),
    ]


def simulate_seeds(bench, folder):
    """Runs a bench of the models configuration over the seeds at tt and returns each seed's run folder."""
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "signoff/mamdera.toml", bench, "--corner", CORNER, "--samples", str(len(SEEDS)), "-j", "2", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise RuntimeError(f"signoff sim {bench} ended with status {result.returncode}: {lines[-1] if lines else 'no output'}")

    # signoff names each run CORNER_sample_SEED, with seeds counted from 1
    runs = [folder / "spec" / bench / f"{CORNER}_sample_{seed}" for seed in SEEDS]
    missing = [run.name for run in runs if not run.is_dir()]
    if missing:
        raise RuntimeError(f"signoff sim {bench} wrote no {', '.join(missing)} in {folder}")
    return runs


def neutral_figures(log):
    """The neutral bench's figures from one run's log, every one of them printed once."""
    if not log.is_file():
        raise RuntimeError(f"{log} was not written")
    figures = logged_figures(log.read_text())
    repeated = [name for name in NEUTRAL_FIGURES if len(figures.get(name, ())) > 1]
    if repeated:
        raise RuntimeError(f"{log} prints {repeated[0]} twice")
    values = printed({name: values[0] for name, values in figures.items()}, NEUTRAL_FIGURES, str(log))
    return dict(zip(NEUTRAL_FIGURES, values))


# output noise density at vout, cm 3500 pf, by amplifier
def noise_plot(cells, header_path, netlist_path, folder):
    deck = bench_deck("noise", cells, header_path, netlist_path)
    deck = after(deck, f"write {noise_shares.CONTRIBUTIONS} all", "setplot noise1\nwrite noise_spectrum.raw all\n")
    figures = run(deck, folder, "noise", (noise_shares.CONTRIBUTIONS, "noise_spectrum.raw"))
    noise_uv, dr_db = printed(figures, ("noise_uv", "dr_db"), "noise")
    shares = noise_shares.shares(noise_shares.read_raw(folder / noise_shares.CONTRIBUTIONS))

    spectra = {name: numpy.array(values) for name, values in noise_shares.read_points(folder / "noise_spectrum.raw").items()}
    for name in ("frequency", "onoise_spectrum"):
        if name not in spectra:
            raise RuntimeError(f"{name} missing from noise_spectrum.raw")
    # the total would otherwise count as a device of the prefix onoise
    frequency, total = spectra.pop("frequency"), spectra.pop("onoise_spectrum")
    power, _ = noise_shares.powers(spectra, "onoise")
    rebuilt = sum(power.values())
    if numpy.max(numpy.abs(rebuilt - total**2) / total**2) > noise_shares.CLOSURE:
        raise RuntimeError("the device densities do not rebuild the output noise density")

    figure, axes = plt.subplots(figsize=(5, 3))
    axes.loglog(frequency, total, color="black", label="total")
    for name, label in (("op1", "OP1"), ("op2", "OP2"), ("op3", "OP3"), ("op4", "OP4"), ("resistor", "resistors")):
        axes.loglog(frequency, numpy.sqrt(power[name]), label=f"{label}, {shares[f'{name}_share_pct']:.1f} %")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz)", fontsize=9)
    axes.set_ylabel("noise at vout (V/sqrt(Hz))", fontsize=9)
    style(axes, f"noise at vout, CM 3500 pF, {SOURCE}\n{noise_uv:.1f} uV rms over 100 Hz to 100 kHz, dynamic range {dr_db:.1f} dB")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise_tt.png", dpi=100)
    plt.close(figure)

    rows = [("output_noise_27c", noise_uv, "uV rms"), ("dynamic_range_27c", dr_db, "dB")]
    rows += [(f"noise_share_{name}", shares[f"{name}_share_pct"], "%") for name in noise_shares.GROUPS]
    return rows


# loop gain of op2 and op4 on skin, tian's method
def loop_plot(header_path, netlist_path, folder):
    os.environ["SIGNOFF_HEADER"] = str(header_path)
    os.environ["SIGNOFF_NETLIST"] = str(netlist_path)

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    rows = []
    for amplifier in ("op2", "op4"):
        result = f"loop_{amplifier}.txt"
        deck = loop.deck(amplifier, "normal", ROOT).replace(loop.LOOP_GAIN, result)
        run(deck, folder, f"loop_{amplifier}", (result,))
        gain = loop.read_loop_gain(folder / result)
        figures = loop.loop_figures(gain)
        gain = loop.referred(gain)
        unity = loop.crossings(gain, 0, 1)[-1][0]
        frequency, decibels, degrees = numpy.array(gain).T
        label = f"{amplifier.upper()}, {unity / 1e6:.2f} MHz, margin {figures['pm_deg']:.1f} degrees"
        magnitude.semilogx(frequency, decibels, label=label)
        phase.semilogx(frequency, degrees)
        rows += [
            (f"{amplifier}_loop_gain_10k", figures["lg10k_db"], "dB"),
            (f"{amplifier}_unity_gain_frequency", unity / 1e6, "MHz"),
            (f"{amplifier}_phase_margin", figures["pm_deg"], "degrees"),
        ]
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)", fontsize=9)
    magnitude.legend(fontsize=7)
    style(magnitude, f"loop gain on skin, CM 3500 pF, {SOURCE}")
    phase.set_ylabel("phase (degrees)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    style(phase, "")
    phase.set_xlim(1, 1e9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_tt.png", dpi=100)
    plt.close(figure)
    return rows


# chain at tt, last two periods of both tissues
def chain_plot(cells, header_path, netlist_path, folder):
    deck = bench_deck("chain", cells, header_path, netlist_path)
    deck = after(deck, "linearize v(outa) v(outb) v(vmid) i(vsa) i(vsb)", "wrdata chain.txt v(outa)-v(vmid) v(outb)-v(vmid)\nquit\n")
    run(deck, folder, "chain", ("chain.txt",))

    data = columns(folder / "chain.txt", 4)
    time, deviation_1500, deviation_3500 = data[:, 0], data[:, 1], data[:, 3]
    window = time >= time[-1] - 200e-6
    shown_us = (time[window] - time[window][0]) * 1e6
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(shown_us, deviation_1500[window] * 1e3, label="CM 1500 pF")
    axes.plot(shown_us, deviation_3500[window] * 1e3, label="CM 3500 pF")
    axes.set_xlabel("time (us)", fontsize=9)
    axes.set_ylabel("vout - vmid (mV)", fontsize=9)
    style(axes, f"chain output, {SOURCE}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "chain_tt.png", dpi=100)
    plt.close(figure)


def write_figures(rows):
    lines = [
        "Generated by doc/plots.py (make plots) at tt (1.8 V, 27 C) with OP1 extracted.",
        f"The cmrr and tail capacitance rows come from signoff sim of the {CMRR_RUN}.",
        "The noise and loop rows come from those benches' decks.",
    ]
    lines += [f"{name} = {value:.4g} {unit}".rstrip() for name, value, unit in rows]
    FIGURES.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path, help="folder of the drawn cells' extracted netlists")
    args = parser.parse_args()

    config, corner = configuration()
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        header_path = header(config, corner, folder)
        netlist_path, cells = netlist(config, args.extracted.resolve(), folder)
        rows = cmrr_plot(args.extracted.resolve())
        rows += noise_plot(cells, header_path, netlist_path, folder)
        rows += loop_plot(header_path, netlist_path, folder)
        chain_plot(cells, header_path, netlist_path, folder)
    write_figures(rows)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
