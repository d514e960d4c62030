"""Runs of the real-number model in Icarus: one flip, the steady preset and the harvest sweep."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import conditions

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/cessa_ctrl.sv", ROOT / "model/cessa_model.sv"]
BUILD = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")

CHIP_POWER = 400e-9
LOSSLESS = (0.712, 0.475, 0.237)
CONDUCTING_DEGREES = 100.0
WORKERS = 2


class ModelError(RuntimeError):
    pass


def read_params(path):
    """A parameter file, a line each: name value (SI units)."""
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            if len(words) != 2:
                raise ValueError(f"{path}: expected 'name value', got {line!r}")
            params[words[0]] = float(words[1])
    return params


def compile_bench(bench="tb_run", sources=()):
    """Compile the model with a bench once, again only when a source is newer."""
    inputs = [*SOURCES, *map(Path, sources), ROOT / f"model/{bench}.sv"]
    image = BUILD / f"{bench}.vvp"
    if not image.exists() or image.stat().st_mtime < max(p.stat().st_mtime for p in inputs):
        BUILD.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, inputs)],
                                capture_output=True, text=True)
        if result.returncode:
            raise ModelError(f"iverilog failed:\n{result.stderr}")
    return image


def pmos_ron(params, vrect):
    """The rectifier PMOS's resistance at vrect, log-linear between the extracted levels, held beyond them."""
    table = sorted((float(match[1].replace("v", ".")), value) for name, value in params.items()
                   if (match := re.fullmatch(r"pmos_ron_(\d+v\d+)", name)))
    if len(table) < 2 or any(value <= 0 for _, value in table):
        raise ModelError("the parameters hold no table of the rectifier PMOS's resistance over vrect")
    levels, values = zip(*table)
    return float(np.exp(np.interp(vrect, levels, np.log(values))))


def plusargs(params, vrect, **extra):
    bench = {
        "cp": conditions.HARVESTER_CAPACITANCE,
        "rp": conditions.HARVESTER_RESISTANCE,
        "ip": conditions.SOURCE_AMPLITUDE,
        "freq": conditions.FREQUENCY,
        "cf": conditions.FLIP_CAPACITANCE,
        "esr": conditions.FLIP_RESISTANCE,
        "vrect": vrect,
        "pmos_ron": pmos_ron(params, vrect),
    }
    values = {**params, **bench, **extra}
    return [f"+{name}={value:.10g}" if isinstance(value, float) else f"+{name}={value}"
            for name, value in values.items()]


def parse(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def run(params, vrect, **extra):
    """One run of tb_run; its figures as a dict."""
    image = compile_bench()
    result = subprocess.run(["vvp", "-n", str(image), *plusargs(params, vrect, **extra)],
                            capture_output=True, text=True)
    if result.returncode or "FATAL" in result.stdout:
        raise ModelError(f"vvp failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return parse(result.stdout)


def caps(preset):
    return {f"cf{n}": float(preset[f"cf{n}"]) for n in (1, 2, 3)}


def flip_coefficient(params, vrect, preset):
    """-v_after/v_before of one flip from a preset, with sel set by the sign of v.

    The flip starts at the source phase preset["phase"] (degrees) where given, else at the zero crossing.
    """
    extra = {"degrees": float(preset["phase"])} if "phase" in preset else {}
    figures = run(params, vrect, mode="flip", v=float(preset["v"]), **caps(preset), **extra)
    return figures["flip_coefficient"]


def end_of_conduction(params, vrect):
    """Harvester voltage as the low terminal reaches the operating threshold."""
    return vrect - params["zcd_threshold"]


def steady_preset(params, vrect, delta=0.01, tolerance=1e-5):
    """Harvester at the end of conduction and the flip capacitors at their fixed point.

    Over a flip the capacitors map affinely, x' = M x + c (the switch resistance moves a little with
    the voltages, hence one correction). Four flips give M and c, and the fixed point solves
    (I - M) x = c.
    """
    voltage = end_of_conduction(params, vrect)
    base = np.array(LOSSLESS) * voltage
    for _ in range(3):
        figures = run(params, vrect, mode="chain", v=voltage, delta=delta,
                      **{f"cf{n + 1}": float(base[n]) for n in range(3)})
        after = np.array([[figures[f"chain_{k}_cf{n}"] for n in (1, 2, 3)] for k in range(4)])
        matrix = (after[1:] - after[0]).T / delta
        offset = after[0] - matrix @ base
        fixed = np.linalg.solve(np.eye(3) - matrix, offset)
        if np.max(np.abs(fixed - base)) < tolerance * voltage:
            break
        base = fixed
    return {"v": voltage, **{f"cf{n + 1}": float(fixed[n]) for n in range(3)}}


def harvest_power(params, vrect, bridge=False, fire_zero=False, settle=1, measure=1):
    """Mean power into vrect at steady state, from the harvester conducting at 100 degrees."""
    extra = {"mode": "harvest", "degrees": CONDUCTING_DEGREES, "settle_periods": float(settle),
             "measure_periods": float(measure)}
    if bridge:
        extra.update(bridge=1, v=vrect + conditions.DIODE_DROP)
    else:
        preset = steady_preset(params, vrect)
        extra.update(v=vrect + conditions.DIODE_DROP, **caps(preset))
        if fire_zero:
            extra["fire_zero"] = 1
    return run(params, vrect, **extra)["power_nw"]


def sweep(power, low, high, step):
    """Place the optimum of power(vrect): a grid, a finer grid about its best point, and a parabola."""
    with ThreadPoolExecutor(WORKERS) as pool:
        grid = list(np.arange(low, high + step / 2, step))
        powers = list(pool.map(power, grid))
        best = grid[int(np.argmax(powers))]
        fine = [best + k * step / 4 for k in (-2, -1, 1, 2) if low <= best + k * step / 4 <= high]
        grid += fine
        powers += list(pool.map(power, fine))
    points = sorted(zip(grid, powers))
    index = max(range(len(points)), key=lambda k: points[k][1])
    near = points[max(index - 2, 0):index + 3]
    x, y = np.array(near).T
    a, b, _ = np.polyfit(x, y, 2)
    vertex = -b / (2 * a) if a < 0 else points[index][0]
    vertex = float(min(max(vertex, x.min()), x.max()))
    return vertex, power(vertex), points


def harvest(params):
    """Harvest gain of the flipping circuit over a full bridge of the same rectifier, each at its optimum."""
    vrect_flip, power_flip, _ = sweep(lambda vrect: harvest_power(params, vrect), 1.0, 6.0, 0.5)
    vrect_bridge, power_bridge, _ = sweep(lambda vrect: harvest_power(params, vrect, bridge=True),
                                          0.1, 1.5, 0.1)
    # The timing loss takes both runs a period later, since firing at the crossing moves the fixed point
    power_timed = harvest_power(params, vrect_flip, settle=2)
    power_zero = harvest_power(params, vrect_flip, fire_zero=True, settle=2)
    return {
        "harvest_gain": power_flip / power_bridge,
        "harvest_gain_net": (power_flip - CHIP_POWER * 1e9) / power_bridge,
        "vrect_opt_flip": vrect_flip,
        "vrect_opt_bridge": vrect_bridge,
        "power_flip_nw": power_flip,
        "power_bridge_nw": power_bridge,
        "timing_loss_nw": power_zero - power_timed,
    }
