import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cessa import bias_startup, waves
from cessa.waves import WaveError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

RAMP_END = 100e-6
TAU = 20e-6
TIME = np.linspace(0, 600e-6, 6001)


def record(izcd):
    """A rail that ramps from 99 to 100 us, izcd as given, the other outputs and the core alongside."""
    supply = np.interp(TIME, [0, RAMP_END - 1e-6, RAMP_END, 1], [0, 0, 1.8, 1.8])
    idac, core = izcd, 20e-9 * (izcd > 0)
    return waves.Waves({
        "time": TIME,
        "supply": supply,
        "i(vsupply)": -(izcd + idac + core),
        "i(vmz)": izcd,
        "i(vmd)": idac,
    })


def exponential(start, final):
    after = np.clip(TIME - RAMP_END, 0, None)
    return final + (start - final) * np.exp(-after / TAU)


def test_settling_from_below_and_above_is_counted_from_the_ramp_end():
    # within 5% after tau * ln(20), measured from the end of the ramp and not from time zero
    expected = TAU * math.log(20) * 1e6
    rising = bias_startup.measure(record(exponential(0.0, 20e-9)))
    assert rising["settle_us"] == pytest.approx(expected, rel=0.01)
    falling = bias_startup.measure(record(exponential(40e-9, 20e-9)))
    assert falling["settle_us"] == pytest.approx(expected, rel=0.01)


def test_outputs_and_core_current():
    result = bias_startup.measure(record(exponential(0.0, 20e-9)))
    assert result["izcd_na"] == pytest.approx(20, rel=1e-3)
    assert result["idac_na"] == pytest.approx(20, rel=1e-3)
    assert result["core_na"] == pytest.approx(20, rel=1e-3)


def test_a_current_already_settled_at_the_ramp_end_reads_zero():
    assert bias_startup.measure(record(np.full_like(TIME, 20e-9)))["settle_us"] == 0


def test_a_core_that_never_started_fails_the_limit():
    dead = bias_startup.measure(record(np.full_like(TIME, 6e-12)))
    assert not dead["running"]
    assert dead["settle_us"] == pytest.approx(500, rel=1e-6)
    assert dead["settle_us"] > 200


def test_a_start_up_that_never_let_go_fails_the_limit():
    stuck = bias_startup.measure(record(exponential(2e-6, 300e-9)))
    assert not stuck["running"]
    assert stuck["settle_us"] > 200


def test_a_late_start_reads_its_delay():
    late = np.where(TIME > RAMP_END + 150e-6, 20e-9, 1e-12)
    assert bias_startup.measure(record(late))["settle_us"] == pytest.approx(150, abs=0.2)


def test_a_rail_that_never_rose_fails():
    flat = record(exponential(0.0, 20e-9))
    flat.columns["supply"] = np.zeros_like(TIME)
    with pytest.raises(WaveError):
        bias_startup.measure(flat)


def test_analysis_time_is_read_from_the_log():
    assert bias_startup.analysis_seconds("x\nTotal analysis time (seconds) = 0.5\n") == 0.5
    with pytest.raises(WaveError):
        bias_startup.analysis_seconds("no such line\n")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "cessa.bias_startup"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def run_folder(case, place):
    """A run folder as the bench leaves it, from a case: its record and ngspice's output as run.log."""
    shutil.copy(CASES / case / "bias_startup.txt", place / "bias_startup.txt")
    shutil.copy(CASES / case / "ngspice_output.txt", place / "run.log")
    return place


def test_post_prints_figures_from_a_case(tmp_path):
    done = run_post(run_folder("bias_settled", tmp_path))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(TAU * math.log(20) * 1e6, rel=0.02)
    assert float(figures["cpu_s"]) == pytest.approx(1.25)


def test_post_fails_on_a_missing_or_garbled_record(tmp_path):
    assert run_post(tmp_path).returncode != 0
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    assert run_post(run_folder("bias_garbled", garbled)).returncode != 0
