"""Settling time of the bias after the control rail has ramped."""

import os
import re
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

TOLERANCE = 0.05

# A running core gives izcd between about 16 and 27 nA over the corners. A final current outside
# this window means the core never started (or the start-up never let go), and such a run is
# reported as unsettled over its whole window, so that it fails the 200 us limit.
RUNNING_MIN = 5e-9
RUNNING_MAX = 60e-9

# final value, from the tail of the record
TAIL_SHARE = 0.05


def ramp_end(time, source):
    """First time the rail's source reaches its final level."""
    final = source[-1]
    if final <= 0:
        raise waves.WaveError("the rail's source never rose")
    reached = np.nonzero(source >= final * (1 - 1e-4))[0]
    return float(time[reached[0]])


def final_value(time, values, start):
    tail = max((time[-1] - start) * TAIL_SHARE, time[-1] - time[-2])
    return waves.mean(time, values, time[-1] - tail, time[-1])


def settle_time(time, values, start, final, tolerance=TOLERANCE):
    """Time from start until values stay within tolerance of final."""
    if not time[0] <= start < time[-1]:
        raise waves.WaveError(f"the ramp end {start:g} s lies outside the record")
    band = tolerance * abs(final)
    after = np.nonzero(time >= start)[0]
    outside = after[np.abs(values[after] - final) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1] - start)

    # back inside the band between samples last and last + 1
    edge = final + band if values[last] > final else final - band
    v0, v1 = values[last], values[last + 1]
    t0, t1 = time[last], time[last + 1]
    when = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(max(when, start) - start)


def running(final):
    return RUNNING_MIN <= final <= RUNNING_MAX


def measure(record):
    time = record.time
    start = ramp_end(time, record["supply"])
    izcd = record["i(vmz)"]
    final = final_value(time, izcd, start)
    if running(final):
        settle = settle_time(time, izcd, start, final)
    else:
        settle = float(time[-1] - start)
    idac = final_value(time, record["i(vmd)"], start)

    # the source's current is negative when it delivers; the outputs' currents return through the loads
    supply = -final_value(time, record["i(vsupply)"], start)
    return {
        "settle_us": settle * 1e6,
        "running": running(final),
        "izcd_na": final * 1e9,
        "idac_na": idac * 1e9,
        "core_na": (supply - final - idac) * 1e9,
        "window_us": (time[-1] - start) * 1e6,
    }


def analysis_seconds(log_text):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    if not found:
        raise waves.WaveError("the run log gives no analysis time")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    result = measure(waves.read(folder / "bias_startup.txt"))
    if not result["running"]:
        print(f"# izcd ends at {result['izcd_na']:.3g} nA, not a running core: "
              f"settle_us is the whole {result['window_us']:.0f} us window")
    figure("settle_us", result["settle_us"])
    figure("izcd_na", result["izcd_na"])
    figure("idac_na", result["idac_na"])
    figure("core_na", result["core_na"])
    figure("cpu_s", analysis_seconds((folder / "run.log").read_text()))


if __name__ == "__main__":
    report.run_post(main, "bias_startup")
