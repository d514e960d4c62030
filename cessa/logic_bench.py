"""Bench logic: the self-checking bench around the model at its corner, and the reset test of the RTL."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model_params, model_run
from .report import children_cpu, figure
from .waves import WaveError

ROOT = model_run.ROOT
VRECTS = (2.0, 3.3, 5.0)
FREQUENCIES = (15.0, 22.0, 30.0)


class BenchError(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench"))


def compile_image(name, sources):
    image = folder() / f"{name}.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"iverilog failed for {name}:\n{result.stderr}")
    return image


def simulate(image, args, summary):
    """One vvp run; its output and the figure named by summary, which must be there."""
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True)
    found = re.search(rf"^{summary} = (\d+)$", result.stdout, re.M)
    if result.returncode or "FATAL" in result.stdout or not found:
        raise BenchError(f"{image.name} {' '.join(args[-3:])} ended without '{summary} = N' "
                         f"(exit {result.returncode}):\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout, int(found[1])


# Restart and recovery cases, by the project's own rows that count their misses
GROUPS = {
    "restart_charged_misses": r"^restart, capacitors charged, .*, 22 Hz",
    "restart_empty_misses": r"^restart, capacitors empty, .*, 22 Hz",
    "recovery_misses": r"^(unarmed half cycle|wrong polarity), .*, 22 Hz",
    "other_frequency_misses": r"^(restart|unarmed half cycle|wrong polarity), .*, (15|30) Hz",
}


def restart_misses(verdicts):
    """FAIL lines of each group; a group with no case at all is an error, not a zero."""
    counts = {}
    for name, pattern in GROUPS.items():
        cases = [line.split(" ", 1) for line in verdicts if re.search(pattern, line.split(" ", 1)[1])]
        if not cases:
            raise BenchError(f"no case of {name} was run")
        counts[name] = sum(1 for verdict, _ in cases if verdict == "FAIL")
    return counts


def corner_params():
    """The model's parameters from the block decks at the corner that signoff gives."""
    return model_params.extract_at_corner(folder())[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, help="a params.txt of the model bench, in place of the extraction")
    arguments = parser.parse_args()
    if arguments.params:
        params = model_params.read(arguments.params)
        print(f"parameters from {arguments.params}, not extracted")
    else:
        params = corner_params()

    before = children_cpu()
    logic = compile_image("tb_logic", [*model_run.SOURCES, ROOT / "model/tb_logic.sv"])
    reset = compile_image("tb_reset", [ROOT / "rtl/cessa_ctrl.sv", ROOT / "model/tb_reset.sv"])

    runs = [model_run.plusargs(params, 3.3, calibration=1)]
    for vrect in VRECTS:
        preset = model_run.steady_preset(params, vrect)
        for frequency in FREQUENCIES:
            steady = {f"steady_{name}": preset[name] for name in ("cf1", "cf2", "cf3")}
            runs.append(model_run.plusargs(params, vrect, calibration=0, freq=frequency, **steady))
    with ThreadPoolExecutor(model_run.WORKERS) as pool:
        results = list(pool.map(lambda args: simulate(logic, args, "failures"), runs))

    failures = steady_failures = 0
    verdicts = []
    for output, count in results:
        for line in output.splitlines():
            if line.startswith(("PASS ", "FAIL ")):
                print(line)
                verdicts.append(line)
        failures += count
        steady = re.search(r"^steady_failures = (\d+)$", output, re.M)
        if not steady:
            raise BenchError(f"a run of tb_logic ended without 'steady_failures = N':\n{output[-2000:]}")
        steady_failures += int(steady[1])
    reset_output, unknown = simulate(reset, [], "unknown_outputs")
    print(reset_output.strip())
    figure("failures", failures)
    figure("steady_failures", steady_failures)
    for name, count in restart_misses(verdicts).items():
        figure(name, count)
    figure("unknown_outputs", unknown)
    print(f"cpu of the model runs {children_cpu() - before:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, WaveError, KeyError, OSError, ValueError) as error:
        sys.exit(f"logic: {error}")
