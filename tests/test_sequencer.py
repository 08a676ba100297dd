import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True,
                            capture_output=True, text=True, timeout=600)
    summary = re.search(r"^checks (\d+) failures (\d+) valid (\d+)$", result.stdout, re.M)
    assert summary, result.stdout[-2000:]
    return result.stdout, [int(value) for value in summary.groups()]


def test_sequencer_bench(tmp_path):
    output, (checks, failures, valids) = run_bench(
        tmp_path, [ROOT / "rtl/stilmon_seq.sv", ROOT / "tests/rtl/stilmon_seq_tb.sv"])
    assert failures == 0, output[-3000:]
    assert checks > 60000
    assert valids == 17

