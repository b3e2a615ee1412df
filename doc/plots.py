"""Datasheet plots (doc/*.png) from the run folders of the recorded sweeps in build/sweeps."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "records"))

import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.butterfly import read_noise_margin  # noqa: E402
from measure.wrdata import read_vectors, require  # noqa: E402
from sweep_table import SweepError, post_figures, read_values  # noqa: E402

SIZE = (5, 3.2)
DPI = 100
LIMITS = ROOT / "signoff" / "hagstone.limits.toml"
RUN_LINE = re.compile(r"\* run at (\w+), ([-0-9.]+) V, ([-0-9.]+) C")


class PlotError(Exception):
    pass


def folder(path, target):
    if not path.is_dir():
        raise PlotError(f"{shown(path)}: no run folder (make {target})")
    return path


def conditions(run):
    """Corner, supply and temperature of a run folder, from the header signoff wrote in its deck."""
    deck = run / "run.sp"
    match = RUN_LINE.match(deck.read_text().split("\n", 1)[0]) if deck.is_file() else None
    if not match:
        raise PlotError(f"{shown(deck)}: no '* run at' header")
    return match[1], float(match[2]), float(match[3])


def limit(row):
    specs = tomllib.loads(LIMITS.read_text()).get("spec", [])
    found = next((spec for spec in specs if spec["name"] == row), None)
    if found is None or "max" not in found:
        raise PlotError(f"{LIMITS}: no maximum for {row}")
    return found["max"]


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def save(plot, path, target, source, top=1.0):
    plot.text(0.01, 0.01, f"make {target}, {shown(source)}", fontsize=6, color="0.4", ha="left", va="bottom")
    plot.tight_layout(rect=(0, 0.04, 1, top))
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    print(f"{path}")


def butterfly(sweeps, out):
    runs = folder(sweeps / "butterfly" / "spec" / "rnm", "butterfly")
    plot, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    supplies = set()
    for corner, colour in (("tt", "tab:blue"), ("fs", "tab:red")):
        run = folder(runs / f"{corner}_vdd_1.08", "butterfly")
        q_forced = read_vectors(run / "rnm_q.dat")
        q1, qb1 = require(q_forced, "v(xcell.q)"), require(q_forced, "v(xcell.qb)")
        qb_forced = read_vectors(run / "rnm_qb.dat")
        qb2, q2 = require(qb_forced, "v(xcell.qb)"), require(qb_forced, "v(xcell.q)")
        margin = read_noise_margin(q1, qb1, qb2, q2) * 1e3
        _, vdd, temp = conditions(run)
        supplies.add(vdd)
        axes.plot(q1, qb1, color=colour, label=f"{corner}, {temp:g} C, RNM {margin:.1f} mV")
        axes.plot(q2, qb2, color=colour)
    if len(supplies) != 1:
        raise PlotError(f"{shown(runs)}: the runs were at {sorted(supplies)} V, not at one supply")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal", adjustable="box")
    axes.grid(color="0.9")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.03, 1), frameon=False)
    plot.suptitle(f"Read butterfly at {vdd:.2f} V, tt and fs, schematic cell, no mismatch", fontsize=9)
    save(plot, out / "butterfly.png", "butterfly", runs)


def read_ss(sweeps, out):
    runs = folder(sweeps / "sensestep" / "spec" / "access", "sensestep")
    run = folder(runs / "ss_sense_step_2.0_temp_100.0", "sensestep")
    corner, vdd, temp = conditions(run)
    vectors = read_vectors(run / "access.dat")
    time = require(vectors, "time")
    traces = [
        ("CLK", require(vectors, "v(clk)"), "0.6"),
        ("sense_en at the array", require(vectors, "v(xsram.sense_eni)"), "tab:green"),
        ("dl7", require(vectors, "v(xsram.xio.dl7)"), "tab:blue"),
        ("dlb7", require(vectors, "v(xsram.xio.dlb7)"), "tab:orange"),
        ("dout7", require(vectors, "v(dout7)"), "tab:red"),
    ]

    cycles = stimulus.access_cycles()
    reads = [(index, cycle) for index, cycle in enumerate(cycles)
             if cycle.operation == "read" and cycle.word == stimulus.ACCESS_FAR]
    plot, panels = plt.subplots(1, len(reads), figsize=SIZE, dpi=DPI, sharey=True)
    for axes, (index, cycle) in zip(panels, reads):
        start = cycle.start(index)
        shown = (time >= start - 0.5e-9) & (time <= start + stimulus.PERIOD)
        if not shown.any() or time[-1] < start + stimulus.PERIOD:
            raise PlotError(f"{shown(run)}/access.dat ends at {time[-1] * 1e9:.2f} ns, before read {index} does")
        for name, values, colour in traces:
            axes.plot((time[shown] - start) * 1e9, values[shown], color=colour, label=name, linewidth=1)
        axes.set_xlabel("time from CLK (ns)")
        before = [earlier for earlier in cycles[:index] if earlier.operation == "read"][-1]
        axes.set_title(f"word {cycle.word} reads {cycle.data:#04x} after {before.data:#04x}", fontsize=8)
        axes.grid(color="0.9")
    panels[0].set_ylabel("V")
    plot.legend(*panels[0].get_legend_handles_labels(), loc="upper center", bbox_to_anchor=(0.5, 0.93),
                ncol=len(traces), fontsize=7, frameon=False)
    plot.suptitle(f"Far-cell reads of bit 7, {corner}, {vdd:.2f} V, {temp:g} C, k = 2, extracted core", fontsize=9)
    save(plot, out / "read_ss.png", "sensestep", run, top=0.88)


def sweep_values(sweeps, name):
    path = folder(sweeps / name / "spec", name) / "values.csv"
    try:
        return read_values(path), path
    except SweepError as error:
        raise PlotError(str(error)) from None


def point(values, path, row, corner, **changes):
    key = (row, corner, tuple(sorted((name, float(value)) for name, value in changes.items())))
    if key not in values:
        where = " ".join([corner] + [f"{name}={value}" for name, value in sorted(changes.items())])
        raise PlotError(f"{path}: no {row} at {where}")
    return values[key]


def sense_step(sweeps, out):
    values, path = sweep_values(sweeps, "sensestep")
    corner, vdd, temp = conditions(folder(path.parent / "access" / "ss_sense_step_2.0_temp_100.0", "sensestep"))
    steps = [2, 3, 4, 5]
    split = [point(values, path, "bitline_split", corner, sense_step=k, temp=temp) for k in steps]
    hot = [point(values, path, "read_access", corner, sense_step=k, temp=temp) for k in steps]
    cold = [point(values, path, "read_access", corner, sense_step=k, temp=-20) for k in steps]

    plot, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.plot(steps, split, "o-", color="tab:blue")
    left.set_ylabel("split at sense_en (mV)")
    left.set_title(f"Bitline split, {temp:g} C", fontsize=8)
    right.plot(steps, hot, "o-", color="tab:red", label=f"{temp:g} C")
    right.plot(steps, cold, "s--", color="tab:purple", label="-20 C")
    bar = limit("read_access")
    right.axhline(bar, color="0.3", linestyle=":", linewidth=1, label=f"limit, {bar:g} ns")
    right.set_ylabel("read access (ns)")
    right.set_title("Read access, CLK to dout", fontsize=8)
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.set_xlabel("sense step k")
        axes.set_xticks(steps)
        axes.grid(color="0.9")
    plot.suptitle(f"Sense step at {corner}, {vdd:.2f} V, extracted core", fontsize=9)
    save(plot, out / "sense_step.png", "sensestep", path)


def post_figure(run, name, target):
    """A figure that only the run's post.log holds, as its post script printed it."""
    try:
        figures, _ = post_figures(folder(run, target))
    except SweepError as error:
        raise PlotError(str(error)) from None
    if not figures or name not in figures:
        raise PlotError(f"{shown(run / 'post.log')}: no {name}")
    return figures[name]


def leakage_temperature(sweeps, out):
    values, path = sweep_values(sweeps, "leakagetemp")
    temps = [-20, 27, 100]
    leakage = [point(values, path, "leakage_per_bit", "ff", temp=temp) for temp in temps]
    awake = [post_figure(path.parent / "leakage" / f"ff_temp_{temp:.1f}", "awake_per_bit_na", "leakagetemp")
             for temp in temps]

    plot, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogy(temps, leakage, "o-", color="tab:blue", label="asleep")
    axes.semilogy(temps, awake, "s--", color="tab:orange", label="awake, clocks stopped")
    bar = limit("leakage_per_bit")
    axes.axhline(bar, color="0.3", linestyle=":", linewidth=1, label=f"limit, {bar:g} nA")
    axes.set_ylim(top=2 * max(bar, *leakage, *awake))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("leakage per bit (nA)")
    axes.set_xticks(temps)
    axes.grid(color="0.9", which="both")
    axes.legend(fontsize=7, loc="upper left")
    corner, vdd, _ = conditions(folder(path.parent / "leakage" / "ff_temp_27.0", "leakagetemp"))
    plot.suptitle(f"Standby leakage per bit, {corner}, {vdd:.2f} V, extracted core", fontsize=9)
    save(plot, out / "leakage_temperature.png", "leakagetemp", path)


PLOTS = {"butterfly": butterfly, "read_ss": read_ss, "sense_step": sense_step,
         "leakage_temperature": leakage_temperature}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the recorded sweeps.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; default: all")
    parser.add_argument("--sweeps", type=Path, default=Path("build/sweeps"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for name in args.plots or PLOTS:
            PLOTS[name](args.sweeps.resolve(), args.out)
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
