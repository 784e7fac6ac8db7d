"""Reading the controller benches' counts."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

OUTPUT = "fine sweep: 480 wakes, 0 failed checks\n47645 checks\nfailures = 3\n"


def test_count_is_read():
    assert logic.figure(OUTPUT, "failures") == 3
    assert logic.figure("unknown_outputs = 0\nfailures = 12\n", "unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(logic.BenchError, match="no 'failures"):
        logic.figure("fine sweep: 480 wakes, 0 failed checks\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5", "failures = 3 of 5",
                                  "failures=3"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.figure(f"47645 checks\n{line}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(logic.BenchError, match="2 'failures' lines"):
        logic.figure("failures = 0\nfailures = 4\n", "failures")


def test_progress_drops_only_figure_lines():
    assert logic.progress(OUTPUT, ("failures",)) == ["fine sweep: 480 wakes, 0 failed checks", "47645 checks"]


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not found" in done.stderr
