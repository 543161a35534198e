import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def read_log(name):
    return subprocess.run(["tclsh", str(ROOT / "benches" / "sequencer.tcl"), str(CASES / name)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_clean_run_gives_zeros():
    result = read_log("sequencer_pass.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": "0", "failures": "0"}


def test_failures_and_unknowns_keep_their_names():
    result = read_log("sequencer_failing.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": "3", "failures": "2"}
    assert sum(line.startswith("FAIL at") for line in result.stdout.splitlines()) == 2
    assert sum(line.startswith("UNKNOWN at") for line in result.stdout.splitlines()) == 1


@pytest.mark.parametrize("name", ["sequencer_no_unknown_line.log", "sequencer_garbled.log",
                                  "sequencer_miscounted.log", "sequencer_unfinished.log",
                                  "sequencer_twice.log", "sequencer_absent.log"])
def test_bad_log_fails(name):
    result = read_log(name)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
