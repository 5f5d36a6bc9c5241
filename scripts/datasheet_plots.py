#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  datasheet curves from the tt runs
# ==============================================================================
import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import column, testmode  # noqa: E402

STYLE = {"figure.figsize": (6.4, 4.0), "figure.dpi": 100, "font.size": 9,
         "axes.grid": True, "grid.alpha": 0.3}


def run_folder(root, bench):
    folder = Path(root) / bench / "spec" / bench / "tt"
    if not folder.is_dir():
        sys.exit("no tt run of %s under %s" % (bench, root))
    return folder


def columns(path):
    if not path.is_file():
        sys.exit("missing %s" % path)
    return np.loadtxt(path, ndmin=2).T


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    size = path.stat().st_size
    if size > 200e3:
        sys.exit("%s is %d bytes, over 200 kB" % (path, size))
    print("wrote %s (%d kB)" % (path, size//1000))


# ------------------------------------------------------------------------------
# Transfer and INL
# ------------------------------------------------------------------------------
def transfer(model_run, out):
    swing, chain, model, error = np.loadtxt(model_run / "agreement.csv", delimiter=",", skiprows=1).T
    slope, offset = np.polyfit(swing, chain, 1)
    inl = 100*(chain - (slope*swing + offset))/(slope*0.8)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    top.plot(1e3*swing, 1e3*chain, "o", label="transistors, extracted core")
    top.plot(1e3*swing, 1e3*model, "-", label="model")
    top.set_ylabel("CDS output (mV)")
    top.legend()
    bottom.plot(1e3*swing, inl, "o-", label="INL, transistors (% of full scale)")
    bottom.plot(1e3*swing, error/1e3/(slope*0.8)*100, "s--", label="model minus transistors (% of full scale)")
    bottom.set_xlabel("swing at the SF gate (mV)")
    bottom.set_ylabel("%")
    bottom.legend()
    save(figure, out / "transfer_inl.png")


# ------------------------------------------------------------------------------
# Noise at the SF gate
# ------------------------------------------------------------------------------
def noise(model_run, out):
    gain = float(re.search(r"^gain_fd_cds_s = (\S+)", (model_run / "noise.log").read_text(), re.M).group(1))
    frequency, density = [], []
    for band in (1, 2, 3):
        f, d = columns(model_run / ("noise_band%d.dat" % band))[:2]
        frequency.append(f)
        density.append(d)
    frequency = np.concatenate(frequency)
    density = np.concatenate(density)/gain**2
    order = np.argsort(frequency)
    frequency, density = frequency[order], density[order]
    keep = (frequency >= 100) & (frequency <= 1e9)
    frequency, density = frequency[keep], density[keep]
    p = testmode.load(model_run / "params.json")
    fitted = (p.white_v2_hz + p.flicker_v2/frequency)/(1 + (frequency/p.corner_hz)**2)
    weight = column.cds_weight(frequency, p.tcds)
    weighted = density*np.where(frequency > 101e6, 2, weight)
    cumulative = np.sqrt(np.concatenate([[0], np.cumsum(np.diff(frequency)*(weighted[1:] + weighted[:-1])/2)]))
    figure, left = plt.subplots()
    left.loglog(frequency, 1e9*np.sqrt(density), label="noise at the SF gate (.noise)")
    left.loglog(frequency, 1e9*np.sqrt(fitted), "--", label="model fit")
    left.loglog(frequency, 1e9*np.sqrt(weighted), alpha=0.6, label="with the CDS weighting")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("nV/rtHz")
    left.set_ylim(1e-1, 1e4)
    right = left.twinx()
    right.semilogx(frequency, 1e6*cumulative, "k:", label="integrated, CDS weighted")
    right.set_ylabel("integrated noise (uV rms)")
    right.grid(False)
    lines = left.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    left.legend(lines[0] + more[0], lines[1] + more[1], loc="lower left")
    save(figure, out / "noise.png")


# ------------------------------------------------------------------------------
# Wake after 10 ms of power-down
# ------------------------------------------------------------------------------
def wake(wake_run, out):
    time, aout, _, vbn = columns(wake_run / "wake_warm.dat")[:4]
    release = 1e-6 + 10e-3
    keep = (time > release - 0.5e-6) & (time < release + 3e-6)
    final = aout[-1]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    top.plot(1e6*(time[keep] - release), aout[keep])
    top.set_ylabel("aout (V)")
    bottom.plot(1e6*(time[keep] - release), 1e3*(aout[keep] - final))
    bottom.axhline(1.2, color="k", lw=0.6)
    bottom.axhline(-1.2, color="k", lw=0.6)
    bottom.set_ylim(-10, 10)
    bottom.set_ylabel("aout error (mV)")
    bottom.set_xlabel("time from power-down release (us)")
    save(figure, out / "wake.png")


# ------------------------------------------------------------------------------
# Read waveforms of a frame
# ------------------------------------------------------------------------------
def read(frame_run, out):
    data = columns(frame_run / "frame_read.dat")
    names = ["fd", "col", "aout", "cds_s", "cds_r", "sel", "rst", "az", "shs", "shr"]
    time = data[0]
    trace = {name: data[2*index + 1] for index, name in enumerate(names)}
    start = 12.55e-6
    keep = (time > start - 0.3e-6) & (time < start + 5e-6)
    t = 1e6*(time[keep] - start)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.5),
                                         gridspec_kw={"height_ratios": [3, 2]})
    for name in names[:5]:
        top.plot(t, trace[name][keep], label=name)
    top.set_ylabel("V")
    top.legend(ncol=5, loc="lower left")
    for offset, name in enumerate(names[5:]):
        level = trace[name][keep]
        bottom.plot(t, level/max(level.max(), 1e-3)*0.8 + 1.2*offset, label=name)
        bottom.text(-0.28, 1.2*offset + 0.2, name)
    bottom.set_yticks([])
    bottom.set_xlabel("time from the start of the pixel read (us)")
    save(figure, out / "read.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the tt runs of make datasheet")
    parser.add_argument("runs")
    parser.add_argument("out")
    args = parser.parse_args()
    plt.rcParams.update(STYLE)
    out = Path(args.out)
    transfer(run_folder(args.runs, "model"), out)
    noise(run_folder(args.runs, "model"), out)
    wake(run_folder(args.runs, "wake"), out)
    read(run_folder(args.runs, "frame"), out)


if __name__ == "__main__":
    main()
