import importlib.util
import os
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"


def header(folder):
    text = f"""* tt, 1.8 V, 27 C
.lib {KIT}/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include {KIT}/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice
.include {ROOT}/ip/well_diode.spice
"""
    path = folder / "header.spice"
    path.write_text(text)
    return path


def load_loop_bench():
    spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    return loop


# chain at tt, last two periods of both tissues
def chain_plot(loop, folder, header_path):
    deck = (ROOT / "benches" / "chain.sp").read_text()
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".include ip/", f".include {ROOT}/ip/")
    write = "linearize v(outa) v(outb) v(vmid) i(vsa) i(vsb)\nwrdata chain.txt v(outa)-v(vmid) v(outb)-v(vmid)\nquit\n"
    rest = rest.replace("linearize v(outa) v(outb) v(vmid) i(vsa) i(vsb)\n", write)
    loop.simulate(f"{title}\n.include {header_path}\n{rest}", folder, "chain")

    data = numpy.loadtxt(folder / "chain.txt")
    time, deviation_1500, deviation_3500 = data[:, 0], data[:, 1], data[:, 3]
    window = time >= time[-1] - 200e-6
    shown_us = (time[window] - time[window][0]) * 1e6
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(shown_us, deviation_1500[window] * 1e3, label="CM 1500 pF")
    axes.plot(shown_us, deviation_3500[window] * 1e3, label="CM 3500 pF")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout - vmid (mV)")
    axes.set_title("chain at tt, schematic", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "chain_tt.png", dpi=100)


# loop gain of op2 at tt, on skin and lifted
def loop_plot(loop, folder, header_path):
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT}/ip/{cell}.spice\n" for cell in ("op1", "ota", "ota_summer", "ota_neutralized", "bias", "ratio_array")))
    os.environ["SIGNOFF_HEADER"] = str(header_path)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    for tissue, label in (("normal", "on skin, CM 3500 pF"), ("open", "electrodes lifted")):
        deck = loop.deck("op2", tissue, ROOT).replace(loop.LOOP_GAIN, f"loop_{tissue}.txt")
        loop.simulate(deck, folder, f"loop_{tissue}")
        data = numpy.loadtxt(folder / f"loop_{tissue}.txt")
        frequency = data[:, 0]
        magnitude.semilogx(frequency, data[:, 1], label=label)
        phase.semilogx(frequency, data[:, 3])
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("OP2 loop at tt, schematic", fontsize=10)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_op2_tt.png", dpi=100)


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        header_path = header(folder)
        loop = load_loop_bench()
        chain_plot(loop, folder, header_path)
        loop_plot(loop, folder, header_path)


if __name__ == "__main__":
    main()
