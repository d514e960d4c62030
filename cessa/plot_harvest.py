"""Harvested power against vrect on the model, for the flipping circuit and a full bridge of the same devices."""

import argparse
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import model_run  # noqa: E402

FLIPPING = np.arange(1.0, 6.01, 0.25)
BRIDGE = np.arange(0.1, 1.51, 0.1)


def curves(params):
    with ThreadPoolExecutor(model_run.WORKERS) as pool:
        flipping = list(pool.map(lambda vrect: model_run.harvest_power(params, vrect), FLIPPING))
        bridge = list(pool.map(lambda vrect: model_run.harvest_power(params, vrect, bridge=True), BRIDGE))
    return flipping, bridge


def plot(params, output, title):
    flipping, bridge = curves(params)
    figure, axis = plt.subplots(figsize=(4.8, 3.2), dpi=110)
    axis.plot(FLIPPING, flipping, marker="o", ms=3, lw=1.0, label="flipping")
    axis.plot(BRIDGE, bridge, marker="s", ms=3, lw=1.0, label="full bridge")
    axis.axhline(model_run.CHIP_POWER * 1e9, color="grey", ls="--", lw=0.8, label="chip's power limit")
    axis.axvspan(2.0, 5.0, color="C2", alpha=0.08, label="vrect range")
    axis.set_xlabel("vrect (V)")
    axis.set_ylabel("harvested power (nW)")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    best = int(np.argmax(flipping))
    print(f"flipping: {max(flipping):.0f} nW at {FLIPPING[best]:.2f} V; bridge: {max(bridge):.0f} nW at "
          f"{BRIDGE[int(np.argmax(bridge))]:.2f} V")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    plot(model_run.read_params(arguments.params), arguments.output, arguments.title)


if __name__ == "__main__":
    main()
