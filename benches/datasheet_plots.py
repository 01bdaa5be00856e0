#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TAU_CDS = 550e-9     # reset sample to signal sample, as the noise bench weights it
SIZE = (5.0, 3.2)


# READING
def values(log):
    """Every "name = number" line of an ngspice run log; a name seen twice keeps its last value."""
    found = {}
    for line in Path(log).read_text().splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return found


def need(found, name, log):
    if name not in found:
        sys.exit(f"datasheet_plots: {log} has no value {name}")
    return found[name]


def columns(path, count):
    """wrdata text: for each vector a (time or frequency, value) pair of columns."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            sys.exit(f"datasheet_plots: {path} line {number}: {len(fields)} columns, {2 * count} expected")
        rows.append([float(f) for f in fields])
    if len(rows) < 10:
        sys.exit(f"datasheet_plots: {path} holds {len(rows)} lines")
    return rows


# NOISE SPECTRUM
def noise(run, out):
    log = run / "run.log"
    found = values(log)
    gain = need(found, "uv_per_e_col", log) * 1e-6
    rows = columns(run / "noise_col_s.txt", 1)
    freq = [r[0] for r in rows]
    density = [r[1] / gain for r in rows]
    weighted = [d * 2.0 * abs(math.sin(math.pi * f * TAU_CDS)) for f, d in zip(freq, density)]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(freq, density, label="at col, input-referred")
    ax.loglog(freq, weighted, label="CDS-weighted, 550 ns")
    ax.set_ylim(1e-5, 3.0)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise (e- rms/sqrt(Hz))")
    ax.set_title("Pixel and column noise, tt (.noise, estimate)", fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "noise_spectrum.png", dpi=100)


# SETTLING
# tx closes at 5.45 us in the settle bench's measured row; the plot runs from 100 ns before it.
# The waves are the run with the charge 8 ns after tx rises, scaled to a 500 mV step.
def settling(run, out):
    rows = columns(run / "settle_wave.txt", 4)
    t_close = 5.45e-6
    picked = [r for r in rows if r[0] >= t_close - 100e-9]
    if not picked:
        sys.exit(f"datasheet_plots: {run} settle_wave.txt ends before tx closes")
    final = picked[-1][7]
    time_ns = [(r[0] - t_close) * 1e9 for r in picked]
    error_mv = [(r[7] - final) * 1e3 for r in picked]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    top.plot(time_ns, [r[3] for r in picked], label="fd")
    top.plot(time_ns, [r[7] for r in picked], label="hs (signal hold)")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.set_title("Signal sample after tx closes, 500 mV step, tt", fontsize=9)
    bottom.plot(time_ns, error_mv)
    bottom.axvline(400, color="grey", linewidth=0.5)
    bottom.axhline(0.5, color="grey", linewidth=0.5, linestyle="--")
    bottom.axhline(-0.5, color="grey", linewidth=0.5, linestyle="--")
    bottom.set_ylim(-5, 5)
    bottom.set_xlabel("time after tx closes (ns)")
    bottom.set_ylabel("hs - final (mV)")
    for ax in (top, bottom):
        ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out / "settling.png", dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="signoff sim --out folder of the tt runs")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    spec = args.runs / "spec"
    noise(spec / "noise" / "tt", args.out)
    settling(spec / "settle" / "tt", args.out)


if __name__ == "__main__":
    main()
