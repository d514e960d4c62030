"""PNG of a harvest run: the harvester voltage over the run and one flip close up."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import flips, waves  # noqa: E402
from .circuit import DONE, START  # noqa: E402


def plot(record, level, output, title):
    time = record.time
    harvester = record["vp"] - record["vn"]
    found = flips.find_flips(record, level, START, DONE)
    if not found:
        raise waves.WaveError("the run holds no flip to plot")
    last = found[-1]
    figure, (whole, close) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=110)
    whole.plot(time * 1e3, harvester, lw=0.8, label="vp - vn")
    whole.plot(time * 1e3, record["vrect"], lw=0.8, label="vrect")
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("V")
    whole.legend(loc="lower left", fontsize=7)
    whole.grid(alpha=0.3)
    inside = (time > last.start - 100e-6) & (time < last.end + 100e-6)
    close.plot((time[inside] - last.start) * 1e6, harvester[inside], lw=1.0, label="vp - vn")
    for n in flips.CAPACITORS:
        close.plot((time[inside] - last.start) * 1e6, (record[f"cf{n}t"] - record[f"cf{n}b"])[inside], lw=0.8, label=f"cf{n}")
    close.set_xlabel("time from start of flip (us)")
    close.set_title(f"flip coefficient {last.coefficient:.3f}", fontsize=9)
    close.legend(loc="lower left", fontsize=7)
    close.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    folder, output = Path(argv[1]), Path(argv[2])
    runs = sorted(folder.glob("**/harvest.txt"))
    if not runs:
        raise waves.WaveError(f"no harvest.txt under {folder}")
    vdd = float(argv[3]) if len(argv) > 3 else 1.8
    plot(waves.read(runs[0]), vdd / 2, output, f"harvest bench, measured run, extracted switch network and drivers, {runs[0].parent.name}")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
