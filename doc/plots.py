#!/usr/bin/env python3
"""Datasheet plots of budboost runs."""

import argparse
import io
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import stress  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100
RISE_ZOOM = 300e-9
RECORD_ZOOM = (-1e-6, 5e-6)
LANE = 1.5
COLORS = {"rail": "tab:blue", "load": "tab:orange", "limit": "tab:red", "band": "tab:green", "logic": "0.2"}


class PlotError(Exception):
    pass


# Benches that run their transistors inside a command, in a folder of their own
COMMAND_RUNS = {"startup": "startup"}


def load_run(runs, bench, corner):
    """Vectors of one whole-circuit run, and the folder that names it."""
    folder = os.path.normpath(os.path.join(runs, f"{bench}_{corner}"))
    raw = os.path.join(folder, "spec", bench, corner, COMMAND_RUNS.get(bench, ""), "run.raw")
    if not os.path.isfile(raw):
        raise PlotError(f"missing run {raw} (make it with signoff sim signoff/budboost.toml {bench} "
                        f"--corner {corner} --out {folder})")
    try:
        vectors = stress.read_raw(raw)
    except stress.StressError as error:
        raise PlotError(str(error)) from None
    return vectors, folder, raw


def pick(vectors, raw, *names):
    result = []
    for name in names:
        if name not in vectors:
            raise PlotError(f"{raw}: vector {name} is missing")
        result.append(np.asarray(vectors[name], dtype=float))
    return result


def window(time, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PlotError(f"{what}: no samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return inside


def title(bench, corner, folder):
    return f"{bench}, {corner} ({folder})"


def figure(rows=1, ratios=None):
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=DPI, squeeze=False,
                             gridspec_kw={"height_ratios": ratios} if ratios else None)
    return fig, axes[:, 0]


def logic_strip(axis, time, lanes, level):
    """Logic nets as stacked lanes, each scaled to its own supply so that high reads 1."""
    for index, (name, value) in enumerate(lanes):
        offset = (len(lanes) - 1 - index) * LANE
        axis.plot(time, value / level + offset, color=COLORS["logic"], linewidth=0.6)
    axis.set_yticks([(len(lanes) - 1 - index) * LANE + 0.5 for index in range(len(lanes))])
    axis.set_yticklabels([name for name, _ in lanes])
    axis.set_ylim(-0.3, (len(lanes) - 1) * LANE + 1.3)
    axis.tick_params(axis="y", length=0)
    for side in ("top", "right", "left"):
        axis.spines[side].set_visible(False)


def tidy(axis):
    for side in ("top", "right"):
        axis.spines[side].set_visible(False)
    axis.grid(True, color="0.9", linewidth=0.6)


def save(fig, path):
    fig.tight_layout(pad=0.4)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def read_compare(folder, corner):
    """Model and transistor rails against the time since en, as the startup bench wrote them."""
    path = os.path.join(folder, "spec", "startup", corner, "compare.txt")
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}, which the startup bench writes")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: garbled ({error})") from None
    if table.shape[0] < 3 or table.shape[1] != 3:
        raise PlotError(f"{path}: short or garbled")
    return table[:, 0], table[:, 1]


def plot_startup(runs, out):
    vectors, folder, raw = load_run(runs, "startup", "tt")
    time, rail, load, en, pgood, pump_clk, vdd = pick(vectors, raw, "time", "v(rail)", "v(load0)", "v(en)",
                                                      "v(pgood)", "v(xdut.pump_clk)", "v(vdd)")
    window(time, time[0], time[-1], raw)
    after_en, model_rail = read_compare(folder, "tt")
    t_en = measure.first_crossing(time, en, 0.5 * float(np.max(en)), True, what="en")
    us = time * 1e6

    # Draw the rail, the model's rail from the same start and output 0's load against the lower limit
    fig, (top, strip) = figure(2, [3, 1])
    top.plot(us, rail, color=COLORS["rail"], linewidth=1.0, label="rail")
    top.plot((t_en + after_en) * 1e6, model_rail, color="0.3", linewidth=0.8, linestyle="--", label="model rail")
    top.plot(us, load, color=COLORS["load"], linewidth=0.8, label="load0")
    top.axhline(measure.RAIL_MIN, color=COLORS["limit"], linestyle="--", linewidth=0.8,
                label=f"{measure.RAIL_MIN:.2f} V")
    top.set_ylabel("V")
    top.set_ylim(bottom=0)
    top.legend(loc="lower right", frameon=False, fontsize=8, ncol=2)
    top.set_title(title("startup", "tt", folder), fontsize=10)
    tidy(top)

    # Draw pgood and the pump clock beneath
    logic_strip(strip, us, [("pgood", pgood), ("pump_clk", pump_clk)], float(np.max(vdd)))
    strip.set_xlabel("time (us)")
    strip.set_xlim(us[0], us[-1])
    save(fig, os.path.join(out, "plot_startup.png"))
    return folder


def plot_ripple(runs, out):
    vectors, folder, raw = load_run(runs, "regulate", "ff_hot")
    time, rail, below, pump_clk, vdd = pick(vectors, raw, "time", "v(rail)", "v(xdut.below)", "v(xdut.pump_clk)",
                                            "v(vdd)")
    window(time, time[0], time[-1], raw)
    try:
        figures = measure.measure("regulate", vectors)
    except measure.MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    us = time * 1e6

    # Draw the rail with its mean over whole skip periods
    fig, (top, strip) = figure(2, [3, 1])
    top.plot(us, rail, color=COLORS["rail"], linewidth=0.8, label="rail")
    top.axhline(figures["rail_mean"], color="0.4", linestyle=":", linewidth=0.8,
                label=f"mean {figures['rail_mean']:.3f} V, {figures['ripple_pp'] * 1e3:.0f} mV p-p")
    top.set_ylabel("V")
    top.legend(loc="upper right", frameon=False)
    top.set_title(title("regulate", "ff_hot", folder), fontsize=10)
    tidy(top)

    # Draw the comparator and the pump clock beneath
    logic_strip(strip, us, [("below", below), ("pump_clk", pump_clk)], float(np.max(vdd)))
    strip.set_xlabel("time (us)")
    strip.set_xlim(us[0], us[-1])
    save(fig, os.path.join(out, "plot_ripple.png"))
    return folder


def plot_switchon(runs, out):
    vectors, folder, raw = load_run(runs, "switchon", "tt")
    time, rail, load, sw, en = pick(vectors, raw, "time", "v(rail)", "v(load0)", "v(sw0)", "v(en)")

    # Take the band and the times from the bench's own figures
    try:
        figures = measure.measure("switchon", vectors)
        logic = 0.5 * float(np.max(en))
        t_sw = measure.first_crossing(time, sw, logic, True, what="sw")
    except measure.MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    prior = figures["prior_mean"]
    t_back = t_sw + figures["t_recover"] * 1e-6
    rise = window(time, t_sw, t_sw + RISE_ZOOM, f"{raw}: load rise")
    us = time * 1e6

    # Draw the rail in its band, and the load
    fig, (axis,) = figure()
    band = measure.RECOVER_BAND * prior
    stays = " (rail stays inside)" if figures["t_recover"] == 0 else ""
    axis.axhspan(prior - band, prior + band, color=COLORS["band"], alpha=0.2, linewidth=0,
                 label=f"prior mean {prior:.2f} V ±3%{stays}")
    axis.plot(us, rail, color=COLORS["rail"], linewidth=0.8, label="rail")
    axis.plot(us, load, color=COLORS["load"], linewidth=1.0, label="load")
    if figures["t_recover"] > 0:
        axis.axvline(t_back * 1e6, color="0.4", linestyle=":", linewidth=0.8,
                     label=f"t_recover {figures['t_recover']:.2f} us")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_xlim(us[0], us[-1])
    axis.set_ylim(-0.2, 1.15 * max(float(np.max(rail)), float(np.max(load))))
    axis.legend(loc="upper left", bbox_to_anchor=(0.0, 0.82), frameon=False, fontsize=8)
    axis.set_title(title("switchon", "tt", folder), fontsize=10)
    tidy(axis)

    # Load rise in the empty space under the traces
    inset = axis.inset_axes([0.42, 0.17, 0.34, 0.42])
    inset.plot((time[rise] - t_sw) * 1e9, load[rise], color=COLORS["load"], linewidth=1.0)
    inset.set_xlim(0, RISE_ZOOM * 1e9)
    inset.set_xlabel("ns after switch-on", fontsize=7)
    inset.set_ylabel("load (V)", fontsize=7)
    inset.tick_params(labelsize=7)
    inset.set_title(f"t_rise {figures['t_rise']:.1f} ns (10 to 90%)", fontsize=7)
    inset.grid(True, color="0.9", linewidth=0.6)
    save(fig, os.path.join(out, "plot_switchon.png"))
    return folder


def plot_outputs(runs, out):
    vectors, folder, raw = load_run(runs, "outputs", "tt")
    time, rail, below, pump_clk, vdd = pick(vectors, raw, "time", "v(rail)", "v(xdut.below)", "v(xdut.pump_clk)",
                                            "v(vdd)")
    loads = pick(vectors, raw, *(f"v(load{index})" for index in range(measure.OUTPUTS)))
    try:
        figures = measure.measure("outputs", vectors)
    except measure.MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    us = time * 1e6

    # Draw the rail in its band and every load
    fig, (top, strip) = figure(2, [3, 1])
    prior = figures["prior_mean5"]
    band = measure.RECOVER_BAND * prior
    top.axhspan(prior - band, prior + band, color=COLORS["band"], alpha=0.2, linewidth=0,
                label=f"prior mean {prior:.2f} V ±3%")
    for index, load in enumerate(loads):
        top.plot(us, load, color=COLORS["load"], linewidth=0.8, alpha=0.4 + 0.15 * index,
                 label="load0 to load4" if index == 0 else None)
    top.plot(us, rail, color=COLORS["rail"], linewidth=0.9, label="rail")
    top.set_ylabel("V")
    top.set_ylim(-0.2, 1.2 * float(np.max(rail)))
    top.legend(loc="lower right", frameon=False, fontsize=8, ncol=3)
    top.set_title(f"{title('outputs', 'tt', folder)}\nall five on at once: t_recover5 "
                  f"{figures['t_recover5']:.2f} us, slowest load to 90% {figures['t_rise5_max']:.0f} ns", fontsize=9)
    tidy(top)

    # Draw the comparator and the pump clock beneath
    logic_strip(strip, us, [("below", below), ("pump_clk", pump_clk)], float(np.max(vdd)))
    strip.set_xlabel("time (us)")
    strip.set_xlim(us[0], us[-1])
    save(fig, os.path.join(out, "plot_outputs.png"))
    return folder


def plot_modes(runs, out):
    vectors, folder, raw = load_run(runs, "modes", "tt")
    time, rail, below, pump_clk, discharge, sel0, sel1, vdd = pick(
        vectors, raw, "time", "v(rail)", "v(xdut.below)", "v(xdut.pump_clk)", "v(xdut.discharge)", "v(sel0)",
        "v(sel1)", "v(vdd)")
    try:
        figures = measure.measure("modes", vectors)
    except measure.MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    us = time * 1e6

    # Draw the rail with both levels and their 5% bands
    fig, (top, strip) = figure(2, [3, 2])
    for code in (0b00, 0b11):
        level = measure.LEVELS[code]
        top.axhspan(0.95 * level, 1.05 * level, color=COLORS["band"], alpha=0.08, linewidth=0)
        top.axhline(level, color=COLORS["band"], linewidth=0.6, linestyle="--")
        top.text(us[-1], level, f" {code:02b}", va="center", fontsize=7)
    top.plot(us, rail, color=COLORS["rail"], linewidth=0.9, label="rail")
    top.set_ylabel("V")
    top.set_ylim(3.0, 5.4)
    top.set_title(f"{title('modes', 'tt', folder)}\nfive outputs on: t_down {figures['t_down']:.2f} us, "
                  f"t_up {figures['t_up']:.2f} us", fontsize=9)
    tidy(top)

    # Draw the code, the sink and the pump beneath
    lanes = [("sel1", sel1), ("sel0", sel0), ("discharge", discharge), ("below", below), ("pump_clk", pump_clk)]
    logic_strip(strip, us, lanes, float(np.max(vdd)))
    strip.set_xlabel("time (us)")
    strip.set_xlim(us[0], us[-1])
    save(fig, os.path.join(out, "plot_modes.png"))
    return folder


def read_record(path):
    """Columns of a model record, with X and Z in the logic columns read as NaN."""
    if not os.path.isfile(path):
        raise PlotError(f"missing model record {path} (make it with make record)")
    with open(path, "rb") as handle:
        names = handle.readline().decode("ascii", errors="replace").split()
        data = handle.read()
    for name in ("time", "rail", "load", "sw", "en"):
        if name not in names:
            raise PlotError(f"{path}: column {name} is missing")
    for unknown in (b"x", b"X", b"z", b"Z"):
        data = data.replace(unknown, b"nan")
    try:
        table = np.loadtxt(io.BytesIO(data), ndmin=2, encoding="ascii")
    except ValueError as error:
        raise PlotError(f"{path}: garbled record ({error})") from None
    if table.shape[0] < 3 or table.shape[1] != len(names):
        raise PlotError(f"{path}: short or garbled record")
    return {name: table[:, index] for index, name in enumerate(names)}


def plot_record(path, out):
    record = read_record(path)
    time, rail, load, sw, en = (record[name] for name in ("time", "rail", "load", "sw", "en"))

    # Check the time order
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time runs backwards")

    # Zoom on the switch-on nearest the middle of the record
    ons = measure.crossings(time, np.nan_to_num(sw), 0.5, rising=True)
    ons = ons[(ons + RECORD_ZOOM[0] >= time[0]) & (ons + RECORD_ZOOM[1] <= time[-1])]
    ons = ons[np.interp(ons, time, np.nan_to_num(en)) > 0.5]
    if ons.size == 0:
        raise PlotError(f"{path}: no switch-on with en high and room for {RECORD_ZOOM[0] * 1e6:.0f} to "
                        f"{RECORD_ZOOM[1] * 1e6:.0f} us around it")
    t_on = float(ons[np.argmin(np.abs(ons - 0.5 * (time[0] + time[-1])))])
    zoom = window(time, t_on + RECORD_ZOOM[0], t_on + RECORD_ZOOM[1], f"{path}: switch-on zoom")

    # Draw the whole record and the zoom side by side
    fig, (whole, detail) = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=DPI,
                                        gridspec_kw={"width_ratios": [3, 2]})
    for axis, x, mask in ((whole, time * 1e3, slice(None)), (detail, (time - t_on) * 1e6, zoom)):
        axis.plot(x[mask], rail[mask], color=COLORS["rail"], linewidth=0.6, label="rail")
        axis.plot(x[mask], load[mask], color=COLORS["load"], linewidth=0.6, label="load0")
        tidy(axis)
    whole.axvspan((t_on + RECORD_ZOOM[0]) * 1e3, (t_on + RECORD_ZOOM[1]) * 1e3, color="0.85", linewidth=0)
    whole.set_xlim(time[0] * 1e3, time[-1] * 1e3)
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("V")
    whole.set_ylim(-0.2, 1.3 * max(float(np.nanmax(rail)), float(np.nanmax(load))))
    whole.legend(loc="upper left", ncol=2, frameon=False, fontsize=8)
    detail.set_xlim(RECORD_ZOOM[0] * 1e6, RECORD_ZOOM[1] * 1e6)
    detail.set_xlabel(f"us after switch-on at {t_on * 1e6:.1f} us")
    name = "model record"
    if ons.size > 1:
        name += f", switch at {1e-3 / float(np.median(np.diff(ons))):.3g} kHz"
    fig.suptitle(f"{name} ({os.path.normpath(path)})", fontsize=10)
    save(fig, os.path.join(out, "plot_record.png"))
    return path


PLOTS = ("startup", "ripple", "switchon", "outputs", "modes", "record")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from whole-circuit runs and the model record")
    parser.add_argument("--runs", default="build/plots", help="folder of the run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--record", help="model record (default RUNS/record/spec/record/tt/model/record.txt)")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"{', '.join(PLOTS)} (default all)")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.plots) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    record = args.record or os.path.join(args.runs, "record", "spec", "record", "tt", "model", "record.txt")
    os.makedirs(args.out, exist_ok=True)

    makers = {
        "startup": lambda: plot_startup(args.runs, args.out),
        "ripple": lambda: plot_ripple(args.runs, args.out),
        "switchon": lambda: plot_switchon(args.runs, args.out),
        "outputs": lambda: plot_outputs(args.runs, args.out),
        "modes": lambda: plot_modes(args.runs, args.out),
        "record": lambda: plot_record(record, args.out),
    }
    # Make each plot, and go on past a failed one
    failed = 0
    for name in args.plots or PLOTS:
        path = os.path.join(args.out, f"plot_{name}.png")
        try:
            source = makers[name]()
        except PlotError as error:
            print(f"plots: {path} not made: {error}", file=sys.stderr, flush=True)
            failed += 1
            continue
        print(f"plots: wrote {path} from {source}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
