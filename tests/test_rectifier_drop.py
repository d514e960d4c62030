import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cessa import rectifier_drop, waves
from cessa.waves import WaveError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

VRECT = 3.3
TIME = np.linspace(0, 10e-3, 2001)


def record(vd=0.3, vpmos=0.004, leak=4e-9, lost=2e-9, drive=2e-6):
    """Forward conduction at the drive from 2 to 6 ms, reverse drive to 8 ms, then the drive off."""
    forward = (TIME >= 2e-3) & (TIME < 6e-3)
    reverse = (TIME >= 6e-3) & (TIME < 8e-3)
    off = TIME >= 8e-3
    charging = TIME < 2e-3
    harvester = np.where(forward, drive, 0.0) + np.where(reverse, -drive, 0.0) + np.where(off, -lost, 0.0)
    bridge = np.where(forward, -drive, 0.0) + np.where(charging, -drive * TIME / 2e-3 * 0.5, 0.0) \
        + np.where(off, leak, 0.0)
    vn = np.where(TIME < 6e-3, -vd * np.minimum(TIME / 2e-3, 1), np.minimum(-vd + (TIME - 6e-3) * 1e3, 1.5))
    vp = np.where(forward, VRECT + vpmos, VRECT)
    return waves.Waves({
        "time": TIME,
        "vp": vp,
        "vn": vn,
        "vrect": np.full_like(TIME, VRECT),
        "i(vmp)": harvester,
        "i(vmg)": bridge,
    })


def test_drops_and_leakage_of_a_known_record():
    result = rectifier_drop.measure(record())
    assert result["vd_mv"] == pytest.approx(300, rel=1e-3)
    assert result["vpmos_mv"] == pytest.approx(4, rel=1e-3)
    assert result["leak_na"] == pytest.approx(4, rel=1e-3)
    assert result["leak_harvester_na"] == pytest.approx(2, rel=1e-3)


def test_drops_are_taken_only_at_the_full_drive():
    # the charging part runs at half the drive with a smaller drop, and must not be averaged in
    result = rectifier_drop.measure(record(vd=0.25))
    assert result["vd_mv"] == pytest.approx(250, rel=1e-3)


def test_a_bridge_current_of_the_wrong_sign_or_size_fails():
    flipped = record()
    flipped.columns["i(vmg)"] = -flipped.columns["i(vmg)"]
    with pytest.raises(WaveError):
        rectifier_drop.measure(flipped)
    with pytest.raises(WaveError):
        rectifier_drop.measure(record(drive=1e-6))


def test_leakage_needs_the_drive_off_and_the_terminals_inside_the_rails():
    still_driven = record()
    still_driven.columns["i(vmp)"] = np.where(TIME >= 8e-3, 1e-6, still_driven.columns["i(vmp)"])
    with pytest.raises(WaveError):
        rectifier_drop.measure(still_driven)
    conducting = record()
    conducting.columns["vn"] = np.where(TIME >= 8e-3, -0.2, conducting.columns["vn"])
    with pytest.raises(WaveError):
        rectifier_drop.measure(conducting)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "cessa.rectifier_drop"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_prints_figures_from_a_case():
    done = run_post(CASES / "rectifier_conducting")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["vd_mv"]) == pytest.approx(300, rel=1e-3)
    assert float(figures["leak_na"]) == pytest.approx(4, rel=1e-3)


def test_post_fails_on_a_missing_or_garbled_record(tmp_path):
    assert run_post(tmp_path).returncode != 0
    assert run_post(CASES / "rectifier_garbled").returncode != 0
