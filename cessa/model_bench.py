"""Model bench: block extraction, flips on transistors from a preset, and the real-number model from the same preset."""

import importlib
import math
import os
import sys
from pathlib import Path

from . import conditions as bench
from . import model_flip, model_params
from .report import children_cpu, figure

MODEL = "cessa.model_run"
MODEL_FIGURES = ("harvest_gain", "harvest_gain_net", "vrect_opt_flip", "vrect_opt_bridge", "power_flip_nw",
                 "power_bridge_nw", "timing_loss_nw")


def load_model():
    """The model's runner, or None with the reason."""
    try:
        return importlib.import_module(MODEL), None
    except ImportError as error:
        return None, f"{MODEL} can't be imported ({error})"


def presets_for(model, params):
    """(vrect, Preset) for each agreement point, from the model's steady state where it offers one.

    Otherwise the lossless flip's fixed point stands in. The harvest bench measures 0.710 to
    0.715 on transistors at every corner, so scaling it to the measured coefficient changes it
    by less than 0.4%, and it is used unscaled. Either way the source phase is where the logic
    would fire.
    """
    helper = getattr(model, "steady_preset", None) if model else None
    presets = []
    for vrect in model_flip.VRECTS:
        if helper:
            steady = helper(params, vrect)
            lossless = model_flip.lossless_preset(vrect, params)
            preset = model_flip.Preset(float(steady["v"]), tuple(float(steady[f"cf{n}"]) for n in (1, 2, 3)),
                                       lossless.phase)
            source = "the model's steady state"
        else:
            preset = model_flip.lossless_preset(vrect, params)
            source = "the lossless fixed point"
        print(f"preset at vrect {vrect:g} V from {source}: harvester {preset.harvester:.4f} V, capacitors "
              f"{', '.join(f'{value:.4f}' for value in preset.capacitors)} V, source phase {preset.phase:.2f} deg")
        presets.append((vrect, preset))
    return presets


def label(vrect):
    return f"{vrect:.1f}".replace(".", "v")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Block extraction
    params = model_params.extract_at_corner(folder)[0]

    # Flips on transistors
    model, missing = load_model()
    presets = presets_for(model, params)
    before = children_cpu()
    flips = model_flip.run_each(folder, params, presets, vdd / 2)
    flips_cpu = children_cpu() - before
    for point, flip in flips.items():
        print(f"transistors at vrect {point:g} V: {flip.before:.4f} V to {flip.after:.4f} V, capacitors after "
              f"{', '.join(f'{value:.4f}' for value in flip.capacitors)} V")
        figure(f"coefficient_transistors_{label(point)}", flip.coefficient)
    print(f"cpu of the transistor flips {flips_cpu:.1f} s")
    if model is None:
        print(f"model bench: {missing}, so the model's flips and harvest sweep can't run", file=sys.stderr)
        return 1

    # The model from the same presets
    before = children_cpu()
    result = model_figures(model, params, presets, flips)
    print(f"cpu of the model {children_cpu() - before:.1f} s")
    return result


def model_preset(preset):
    """The transistors' preset as the model takes it: the harvester, the capacitors and the phase at start."""
    start = math.degrees(2 * math.pi * bench.FREQUENCY * model_flip.START_AT)
    return {"v": preset.harvester, **{f"cf{n + 1}": value for n, value in enumerate(preset.capacitors)},
            "phase": preset.phase + start}


def model_figures(model, params, presets, flips):
    """The model's flips from the transistors' presets, its harvest sweep, and their figures."""
    errors = []
    for point, preset in presets:
        value = float(model.flip_coefficient(params, point, model_preset(preset)))
        figure(f"coefficient_model_{label(point)}", value)
        errors.append(abs(value - flips[point].coefficient))
    figure("flip_error", max(errors))
    harvest = model.harvest(params)
    absent = [name for name in MODEL_FIGURES if name not in harvest]
    if absent:
        print(f"model bench: the harvest sweep gave no {', '.join(absent)}", file=sys.stderr)
        return 1
    for name in MODEL_FIGURES:
        figure(name, float(harvest[name]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_params.WaveError, RuntimeError, KeyError, ValueError, OSError) as error:
        sys.exit(f"model bench: {error}")
