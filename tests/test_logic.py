import re
import subprocess
from pathlib import Path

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
