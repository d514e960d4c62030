"""How one figure's mismatch spread follows another's, over the samples of a signoff sim run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
SAMPLE = re.compile(r"^(?P<group>.+)_sample_(?P<number>\d+)$")

# what each kind of bench prints into its run folder
PRINTOUTS = ("post.log", "command.log")


class SpreadError(ValueError):
    """A sample's printout is missing, or lacks or garbles a figure."""


def figures(folder):
    """name: [values] from the printout in one run folder."""
    for name in PRINTOUTS:
        path = folder / name
        if path.is_file():
            break
    else:
        raise SpreadError(f"{folder} holds no printout")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise SpreadError(f"{path}: {match['name']} reads {match['value']!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path}: {match['name']} is not finite")
        found.setdefault(match["name"], []).append(value)
    return found


def samples(bench_folder):
    """group: {sample number: figures} for every sample folder of a bench."""
    groups = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match:
            groups.setdefault(match["group"], {})[int(match["number"])] = figures(folder)
    if not groups:
        raise SpreadError(f"{bench_folder} holds no sample folders")
    return groups


def single(found, name, where):
    values = found.get(name)
    if not values:
        raise SpreadError(f"{where} printed no {name}")
    if len(values) != 1:
        raise SpreadError(f"{where} printed {len(values)} values of {name}, not one")
    return values[0]


def spread(group, x_name, y_name):
    """Mean and relative sigma of x and y, the slope of ln y against ln x, and their correlation."""
    if len(group) < 3:
        raise SpreadError(f"{len(group)} samples are too few for a fit")
    x = np.array([single(found, x_name, f"sample {number}") for number, found in sorted(group.items())])
    y = np.array([single(found, y_name, f"sample {number}") for number, found in sorted(group.items())])
    if np.any(x <= 0):
        raise SpreadError(f"{x_name} must be positive for a fit in ratios")
    # A figure that can be negative (a threshold) is fitted in its own unit against ln x.
    positive = bool(np.all(y > 0))
    slope = float(np.polyfit(np.log(x), np.log(y), 1)[0]) if positive else math.nan
    per_tenth = float(np.polyfit(np.log(x), y, 1)[0] * math.log(1.1))
    # a figure that does not move has no correlation
    correlation = float(np.corrcoef(x, y)[0, 1]) if np.std(x) > 0 and np.std(y) > 0 else math.nan
    return {
        "samples": len(x),
        "x_mean": float(np.mean(x)),
        "x_sigma_pct": float(100 * np.std(x, ddof=1) / np.mean(x)),
        "y_mean": float(np.mean(y)),
        "y_sigma_pct": float(100 * np.std(y, ddof=1) / abs(np.mean(y))),
        "y_sigma": float(np.std(y, ddof=1)),
        "slope": slope,
        "per_tenth": per_tenth,
        "correlation": correlation,
        "y_range": (float(np.min(y)), float(np.max(y))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_folder", help="build/signoff/.../spec/BENCH of a run with samples")
    parser.add_argument("x", help="the figure that spreads first, e.g. iphase_na")
    parser.add_argument("y", nargs="+", help="figures that follow it, e.g. phase_mean_us")
    args = parser.parse_args(argv)
    try:
        groups = samples(args.bench_folder)
        print(f"| Conditions | Samples | Figure | Mean | Sigma | Slope of ln figure on ln {args.x} | Change for 10% more {args.x} | Correlation | Range |")
        print("|---|---|---|---|---|---|---|---|---|")
        for name, group in groups.items():
            for y_name in args.y:
                result = spread(group, args.x, y_name)
                if y_name == args.y[0]:
                    print(f"| {name} | {result['samples']} | {args.x} | {result['x_mean']:.4g} | "
                          f"{result['x_sigma_pct']:.1f}% | | | | |")
                low, high = result["y_range"]
                slope = "" if math.isnan(result["slope"]) else f"{result['slope']:.2f}"
                print(f"| {name} | {result['samples']} | {y_name} | {result['y_mean']:.4g} | {result['y_sigma']:.3g} | "
                      f"{slope} | {result['per_tenth']:.3g} | {result['correlation']:.2f} | {low:.4g} to {high:.4g} |")
    except (SpreadError, OSError) as error:
        sys.exit(f"mismatch_spread: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
