import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ctrl.sv", ROOT / "tests" / "ctrl_tb.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def test_ctrl_sequence_and_results(tmp_path):
    image = tmp_path / "ctrl_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        cwd=tmp_path, capture_output=True, text=True, timeout=300,
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    assert "PASS" in output, output
