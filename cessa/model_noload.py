"""vrect with no load: the controller keeps flipping while rst_n is high and pumps the storage capacitor above its range."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import conditions, model_params, model_run
from .report import children_cpu, figure

START = 5.0
MARKS = (5.5, 6.0)
PERIODS = 1800
RATE_PERIODS = 20
TAIL_PERIODS = 200
COLUMNS = ("seconds", "vrect", "flips", "armed", "restarted")


def climb(params, start=START, periods=PERIODS, load=0.0):
    """Period-end columns seconds, vrect, flips, armed and restarted, from the steady fixed point at start."""
    preset = model_run.steady_preset(params, start)
    image = model_run.compile_bench("tb_climb")
    args = model_run.plusargs(params, start, storage=conditions.STORAGE_CAPACITANCE, load=float(load),
                              periods=float(periods), v=start + conditions.DIODE_DROP,
                              degrees=model_run.CONDUCTING_DEGREES, **model_run.caps(preset))
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True)
    if result.returncode or "FATAL" in result.stdout:
        raise model_run.ModelError(f"vvp failed ({result.returncode}):\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return trajectory(result.stdout, periods)


def trajectory(text, periods):
    rows = [line.split()[2:] for line in text.splitlines() if line.startswith("climb ")]
    if len(rows) != periods or any(len(row) != len(COLUMNS) for row in rows):
        raise model_run.ModelError(f"the climb printed {len(rows)} of {periods} periods")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def time_to(seconds, vrect, level):
    """First time vrect reaches level, interpolated between period ends; None if it never does."""
    above = np.nonzero(vrect >= level)[0]
    if not above.size:
        return None
    index = int(above[0])
    if index == 0:
        return float(seconds[0])
    share = (level - vrect[index - 1]) / (vrect[index] - vrect[index - 1])
    return float(seconds[index - 1] + share * (seconds[index] - seconds[index - 1]))


def figures(run):
    """The climb's figures from its period-end columns."""
    seconds, vrect = run["seconds"], run["vrect"]
    periods = len(seconds)
    if periods <= max(RATE_PERIODS, TAIL_PERIODS):
        raise model_run.ModelError(f"a climb of {periods} periods is too short to read")
    values = {"noload_rate_v_per_s": (vrect[RATE_PERIODS] - vrect[0]) / (seconds[RATE_PERIODS] - seconds[0])}
    for level in MARKS:
        reached = time_to(seconds, vrect, level)
        if reached is None:
            raise model_run.ModelError(f"vrect did not reach {level:g} V in {periods} periods")
        values[f"noload_seconds_to_{model_params.level_name(level)}"] = reached

    # The controller keeps arming until the rectifier's conduction gets too weak to trip the comparator
    restarted = np.nonzero(np.diff(run["restarted"]) > 0)[0]
    if restarted.size:
        values["noload_first_restart_v"] = float(vrect[restarted[0] + 1])
    else:
        print("no restart flip in the climb")
    peak = int(np.argmax(vrect))
    values["noload_peak_v"] = float(vrect[peak])
    values["noload_peak_seconds"] = float(seconds[peak])
    values["noload_seconds"] = float(seconds[-1])
    values["noload_end_v"] = float(vrect[-1])
    tail = slice(periods - TAIL_PERIODS - 1, periods)
    flips = run["flips"][tail]
    values["noload_tail_flips_per_period"] = float(flips[-1] - flips[0]) / TAIL_PERIODS
    values["noload_tail_restart_share"] = float(run["restarted"][tail][-1] - run["restarted"][tail][0]) / max(
        flips[-1] - flips[0], 1.0)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, help="a params.txt of a model or logic bench run, in place of the extraction")
    parser.add_argument("--periods", type=int, default=PERIODS, help="source periods to run the climb for")
    parser.add_argument("--trajectory", type=Path, help="write vrect and the flip counts at each period's end here")
    arguments = parser.parse_args()
    if arguments.params:
        params = model_params.read(arguments.params)
    else:
        params = model_params.extract_at_corner(Path(os.environ["SIGNOFF_DIR"]))[0]

    before = children_cpu()
    run = climb(params, periods=arguments.periods)
    trajectory_path = arguments.trajectory or (Path(os.environ["SIGNOFF_DIR"]) / "climb.txt" if "SIGNOFF_DIR" in os.environ else None)
    if trajectory_path:
        np.savetxt(trajectory_path, np.column_stack([run[name] for name in COLUMNS]), fmt="%.9g",
                   header=" ".join(COLUMNS))
    for name, value in figures(run).items():
        figure(name, value)
    print(f"cpu of the model runs {children_cpu() - before:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, model_params.WaveError, KeyError, OSError, ValueError) as error:
        sys.exit(f"noload: {error}")
