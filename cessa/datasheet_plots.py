"""Curves of the datasheet, from the folder that `signoff run` or `signoff sim` leaves (build/signoff/cessa/spec)."""

import argparse
import csv
import re
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
WHERE = re.compile(r"^(\w+) vrect=([\d.]+)$")


class DataError(Exception):
    pass


def printed(log):
    """Every 'name = number' line of a bench's log, a list of values under each name."""
    figures = defaultdict(list)
    for line in Path(log).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match[1]].append(float(match[2]))
    return figures


def rows(spec_dir, name):
    with open(Path(spec_dir) / "values.csv") as handle:
        return [row for row in csv.DictReader(handle) if row["row"] == name]


def coefficient_by_corner(spec_dir):
    curves = defaultdict(list)
    for row in rows(spec_dir, "flip_coefficient"):
        match = WHERE.match(row["where"])
        if not match:
            raise DataError(f"unread place of a flip_coefficient value: {row['where']!r}")
        curves[match[1]].append((float(match[2]), float(row["value"])))
    missing = [corner for corner in CORNERS if len(curves[corner]) != 3]
    if missing:
        raise DataError(f"flip_coefficient lacks vrect points at {', '.join(missing)}")
    return {corner: sorted(points) for corner, points in curves.items()}


def offsets(spec_dir):
    """Worst offset of each mismatch draw, before and after trim, over both selections."""
    draws = []
    for log in sorted(Path(spec_dir, "offset").glob("*/command.log")):
        figures = printed(log)
        if not figures["offset_untrimmed_mv"] or not figures["offset_trimmed_mv"]:
            raise DataError(f"{log} prints no offset")
        draws.append((max(figures["offset_untrimmed_mv"], key=abs), max(figures["offset_trimmed_mv"], key=abs)))
    if not draws:
        raise DataError(f"no offset run under {spec_dir}")
    return draws


def power(spec_dir):
    logs = list(Path(spec_dir, "power").glob("*/command.log"))
    if len(logs) != 1:
        raise DataError(f"expected one power run under {spec_dir}, found {len(logs)}")
    figures = printed(logs[0])
    names = ["power_vdd_nw", "power_vhv_nw", "idle_power_nw", "flip_energy_nj", "power_nw"]
    if any(len(figures[name]) != 1 for name in names):
        raise DataError(f"{logs[0]} lacks one of {', '.join(names)}")
    return {name: figures[name][0] for name in names}


def plot_coefficient(curves, output, run):
    figure, axis = plt.subplots(figsize=(4.6, 3.2), dpi=110)
    for corner in CORNERS:
        vrect, value = zip(*curves[corner])
        axis.plot(vrect, value, marker="o", lw=1.0, label=corner)
    axis.axhline(0.60, color="grey", ls="--", lw=0.8, label="limit")
    axis.set_xlabel("vrect (V)")
    axis.set_ylabel("flipping coefficient")
    axis.set_ylim(0.58, 0.73)
    axis.set_title(f"Extracted switch network and drivers, {run}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_offsets(draws, output, run):
    before, after = zip(*draws)
    figure, axis = plt.subplots(figsize=(4.6, 3.2), dpi=110)
    index = range(1, len(draws) + 1)
    axis.plot(index, before, "o", ms=3, label="before trim")
    axis.plot(index, after, "s", ms=3, label="after trim")
    for limit in (-3, 3):
        axis.axhline(limit, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("mismatch draw (ss, 0 and 70 C)")
    axis.set_ylabel("worst offset over both selections (mV)")
    axis.set_title(f"Schematic, {run}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_power(figures, output, run, flips_per_second):
    flips = figures["flip_energy_nj"] * 1e-9 * flips_per_second * 1e9
    figure, (rails, parts) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=110)
    rails.bar(["vdd", "vhv"], [figures["power_vdd_nw"], figures["power_vhv_nw"]], color=["C0", "C1"])
    rails.set_ylabel("nW")
    rails.set_title("by rail", fontsize=8)
    parts.bar(["idle", "flips"], [figures["idle_power_nw"], flips], color=["C2", "C3"])
    parts.set_title(f"idle and {flips_per_second:.0f} flips/s", fontsize=8)
    for axis in (rails, parts):
        axis.axhline(400, color="grey", ls="--", lw=0.8)
        axis.grid(alpha=0.3, axis="y")
    figure.suptitle(f"tt, 1.8 V, vrect 3.3 V, 25 C, schematic with extracted core, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec_dir")
    parser.add_argument("out_dir")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the plots name it")
    arguments = parser.parse_args()
    out = Path(arguments.out_dir)
    plot_coefficient(coefficient_by_corner(arguments.spec_dir), out / "coefficient.png", arguments.run)
    plot_offsets(offsets(arguments.spec_dir), out / "offset.png", arguments.run)
    plot_power(power(arguments.spec_dir), out / "power.png", arguments.run, flips_per_second=44)


if __name__ == "__main__":
    main()
