import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_control_logic_bench(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/cessa_ctrl.sv"),
                    str(ROOT / "tests/logic/tb_cessa_ctrl.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    summary = re.search(r"(\d+) passed, (\d+) failed", output)
    assert summary, output
    assert int(summary[1]) > 30
    assert summary[2] == "0", output


def test_restart_misses_by_group():
    from cessa import logic_bench
    verdicts = [
        "PASS restart, capacitors charged, vrect 2.0 V, 22 Hz, 0 degrees: first armed flip after 0.5 periods",
        "FAIL restart, capacitors charged, vrect 5.0 V, 22 Hz, 0 degrees: no armed flip within 3 periods",
        "FAIL restart, capacitors empty, vrect 5.0 V, 22 Hz, 30 degrees: no armed flip within 10 periods",
        "PASS unarmed half cycle, vrect 5.0 V, 22 Hz: armed again after 0.8 periods",
        "FAIL wrong polarity, vrect 5.0 V, 30 Hz: no armed flip within 3 periods",
    ]
    counts = logic_bench.restart_misses(verdicts)
    assert counts == {"restart_charged_misses": 1, "restart_empty_misses": 1, "recovery_misses": 0,
                      "other_frequency_misses": 1}


def test_restart_group_without_cases_raises():
    from cessa import logic_bench
    with pytest.raises(logic_bench.BenchError):
        logic_bench.restart_misses(["PASS every crossing flipped, vrect 2.0 V, 22 Hz: 20 crossings"])
