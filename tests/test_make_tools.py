# ------------------------------------------------------------------------------
# tests/test_make_tools.py
# make tools names every missing sequencer tool
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = ["iverilog", "vvp", "verilator", "yosys", "ngspice", "g++"]
MAKE = shutil.which("make")


def run_tools(tmp_path, absent=None):
    """Run make tools with PATH holding only links to TOOLS less ABSENT."""
    assert MAKE, "make is not on PATH"
    for tool in TOOLS:
        if tool == absent:
            continue
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH, so the case can't be set up"
        os.symlink(found, tmp_path / tool)
    return subprocess.run([MAKE, "-s", "-C", ROOT, "tools"],
                          env={"PATH": str(tmp_path)},
                          capture_output=True, text=True, timeout=60)


def missing_named(result):
    for line in result.stderr.splitlines():
        if line.startswith("missing tools:"):
            return line.removeprefix("missing tools:").split()
    return None


@pytest.mark.parametrize("absent", TOOLS)
def test_one_missing_tool_is_named(tmp_path, absent):
    result = run_tools(tmp_path, absent)
    assert result.returncode != 0
    assert missing_named(result) == [absent], result.stderr


def test_all_tools_present(tmp_path):
    result = run_tools(tmp_path)
    assert result.returncode == 0, result.stderr
    assert missing_named(result) is None
