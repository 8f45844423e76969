#!/usr/bin/env python3
"""Generates the datasheet's plots (doc/plots/*.png) from one sign-off run and its record."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402
from macro_check import WaveformError, read_waveforms  # noqa: E402
from snm import ButterflyError, read_butterfly  # noqa: E402

WIDTH, HEIGHT, DPI = 6.0, 3.6, 110


def worst_run(figures, bench, name):
    """The run folder whose figure is least, with its value."""
    found = [(value, where) for run_bench, where, figure, value in figures if run_bench == bench and figure == name]
    if not found:
        raise datasheet.DatasheetError(f"the record holds no {bench}.{name}")
    value, where = min(found)
    return where, value


def leakage_series(figures):
    """(corner, [(temperature, footer on nA, footer off nA)]) for every corner with leak runs at set temperatures."""
    runs = {}
    for bench, where, name, value in figures:
        if bench == "leak" and "_temp_" in where:
            corner, rest = where.split("_temp_", 1)
            temperature = int(rest.split("_")[0])
            runs.setdefault(corner, {}).setdefault(temperature, {})[name] = value
    series = []
    for corner in datasheet.CORNERS:
        points = [(temperature, found["active_na"], found["sleep_na"])
                  for temperature, found in sorted(runs.get(corner, {}).items())
                  if "active_na" in found and "sleep_na" in found]
        if points:
            series.append((corner, points))
    if not series:
        raise datasheet.DatasheetError("the record holds no leak run at a set temperature")
    return series


def figure(plt):
    fig, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axis.grid(True, alpha=0.3)
    return fig, axis


def plot_butterfly(plt, run_dir, figures, out):
    where, value = worst_run(figures, "snm", "hold_mv")
    sweep, out_a, out_b = read_butterfly(os.path.join(run_dir, "spec", "snm", where, "butterfly.txt"))
    fig, axis = figure(plt)
    axis.plot(sweep, out_a, label="half A")
    axis.plot(out_b, sweep, label="half B, mirrored")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title(f"Hold butterfly, {where.replace('_', ' ')}: {value:.0f} mV", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def plot_leakage(plt, figures, out):
    fig, axis = figure(plt)
    for corner, points in leakage_series(figures):
        temperatures = [point[0] for point in points]
        line, = axis.semilogy(temperatures, [point[1] for point in points], marker="o", label=f"{corner}, footer on")
        axis.semilogy(temperatures, [point[2] for point in points], marker="s", linestyle="--",
                      color=line.get_color(), label=f"{corner}, footer off")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Array leakage (nA)")
    axis.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


def plot_waves(plt, path, names, title, out):
    waves = read_waveforms(path)
    missing = [name for name in names if name not in waves]
    if missing:
        raise datasheet.DatasheetError(f"{path} lacks {', '.join(missing)}")
    fig, axis = figure(plt)
    times = [time * 1e9 for time in waves["time"]]
    for name in names:
        axis.plot(times, waves[name], label=name[2:-1].upper())
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the sign-off run's sram16x16 folder under build/signoff")
    parser.add_argument("--record", default="doc/record")
    parser.add_argument("-o", "--out", default="doc/plots")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        _, figures, _ = datasheet.read_record(args.record)
        os.makedirs(args.out, exist_ok=True)
        plot_butterfly(plt, args.run, figures, os.path.join(args.out, "hold_butterfly.png"))
        plot_leakage(plt, figures, os.path.join(args.out, "leakage.png"))
        plot_waves(plt, os.path.join(args.run, "spec", "read", "tt", "read.txt"),
                   ["v(pre_n)", "v(wl0)", "v(sae)", "v(bl0)", "v(blb0)", "v(so0)", "v(so1)"],
                   "Read of words 0 and 1 at tt", os.path.join(args.out, "read.png"))
        plot_waves(plt, os.path.join(args.run, "spec", "wake", "tt", "wake.txt"),
                   ["v(sleep)", "v(foot_en)", "v(vssv)", "v(wl0)", "v(sae)", "v(so0)"],
                   "Wake-up and first read at tt", os.path.join(args.out, "wake.png"))
    except (datasheet.DatasheetError, WaveformError, ButterflyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
