"""Draw the documentation plots from the wrdata files of a chan run and a lane run.

Usage: python3 doc/plots.py CHAN_RUN_FOLDER LANE_RUN_FOLDER [CORNER]
Writes doc/channel_loss.png, doc/write_eye.png and doc/read_eye.png.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 500e-12
HERE = Path(__file__).resolve().parent


def read_wrdata(path):
    with open(path) as file:
        names = file.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return names, data


def column(names, data, name, imaginary=False):
    indices = [i for i, n in enumerate(names) if n == name]
    if not indices:
        raise SystemExit(f"{name} not in the data")
    return data[:, indices[1] if imaginary else indices[0]]


def channel_loss(chan_folder):
    fig, axis = plt.subplots(figsize=(5, 3.2))
    for line in ("short", "long"):
        names, data = read_wrdata(Path(chan_folder) / f"chan_loss_{line}.txt")
        frequency = data[:, 0]
        src = column(names, data, f"v(src_{line})") + 1j * column(names, data, f"v(src_{line})", True)
        out = column(names, data, f"v(out_{line})") + 1j * column(names, data, f"v(out_{line})", True)
        keep = frequency > 0
        s21 = 2 * np.abs(out[keep]) / np.abs(src[keep])
        axis.plot(frequency[keep] / 1e9, 20 * np.log10(s21), label=f"{line} trace")
    axis.axvline(1.0, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S21| (dB)")
    axis.set_xlim(0, 10)
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title("Trace loss, own impedance (chan bench, tt)")
    fig.tight_layout()
    fig.savefig(HERE / "channel_loss.png", dpi=100)


def fold(time, value, start, stop, phase_origin):
    keep = (time >= start) & (time <= stop)
    time, value = time[keep], value[keep]
    cycle = np.floor((time - phase_origin) / (2 * UI))
    segments = []
    for index in np.unique(cycle):
        mask = cycle == index
        segments.append(((time[mask] - phase_origin - index * 2 * UI) / UI, value[mask]))
    return segments


def eye(path, signal, clock, threshold, start, stop, title, output):
    names, data = read_wrdata(path)
    time = data[:, 0]
    value = column(names, data, signal)
    clock_value = column(names, data, clock)
    after = np.nonzero((time > start) & (clock_value > threshold))[0]
    if len(after) == 0:
        raise SystemExit(f"no {clock} edge after {start}")
    origin = time[after[0]] - UI / 2
    fig, axis = plt.subplots(figsize=(5, 3.2))
    for phase, level in fold(time, value, start, stop, origin):
        axis.plot(phase, level, color="tab:blue", linewidth=0.4, alpha=0.5)
    axis.axhline(threshold, color="grey", linewidth=0.5)
    axis.set_xlim(0, 2)
    axis.set_xlabel("time (UI, 500 ps)")
    axis.set_ylabel("V")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(HERE / output, dpi=100)


SUPPLY = {"tt": 1.2, "slow": 1.14, "fast": 1.26}


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    chan_folder, lane_folder = sys.argv[1:3]
    corner = sys.argv[3] if len(sys.argv) == 4 else "tt"
    half = SUPPLY[corner] / 2
    channel_loss(chan_folder)
    eye(Path(lane_folder) / "write.dat", "v(dq_dram4)", "v(dqs_dram4)", half, 14e-9, 76e-9,
        f"Write eye at the last DRAM pin (lane_long, {corner})", "write_eye.png")
    eye(Path(lane_folder) / "read.dat", "v(dq)", "v(dqs)", half, 19e-9, 82e-9,
        f"Read eye at the slicer input (lane_long, {corner})", "read_eye.png")


if __name__ == "__main__":
    main()
