import json

import numpy as np
import pytest

from tekra.__main__ import main
from tests.leapfrog import FULL_SCALE, PERIOD, matrices, run

STEPS = 16


def write_system(path, A, B, Gamma):
    path.write_text(json.dumps({"A": A.tolist(), "B": B.tolist(), "Gamma": Gamma.tolist()}))
    return str(path)


def write_record(path, controls):
    states = np.zeros_like(controls)
    np.savetxt(path, np.column_stack([controls, states]), fmt="%g")
    return str(path)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


@pytest.fixture
def system(tmp_path):
    return write_system(tmp_path / "system.json", *matrices())


def dc_record(tmp_path, name, level, periods=600):
    controls, _ = run(*matrices(), np.full(periods * STEPS, level * FULL_SCALE), steps=STEPS)
    return write_record(tmp_path / name, controls)


def tone_record(tmp_path, name, amplitude, noise, periods=1 << 15, seed=3):
    t = np.arange(periods * STEPS) * PERIOD / STEPS
    generator = np.random.default_rng(seed)
    u = amplitude * np.sin(2 * np.pi * 3e3 * t) + noise * generator.standard_normal(t.size)
    controls, _ = run(*matrices(), u, steps=STEPS)
    return write_record(tmp_path / name, controls)


def test_gap_of_a_matching_model_is_small(tmp_path, system, capsys):
    record = dc_record(tmp_path, "half.txt", 0.5)
    assert main(["model-gap", "--system", system, "--record", record, "--transistors", "0.15"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["model_estimate_v"] == pytest.approx(0.15, abs=0.0003)
    assert found["model_gap_pct_fs"] < 0.1


def test_gap_reads_a_known_difference_of_either_sign(tmp_path, system, capsys):
    record = dc_record(tmp_path, "half.txt", 0.5)
    gaps = []
    for transistors in (0.153, 0.147):
        assert main(["model-gap", "--system", system, "--record", record, "--transistors", str(transistors)]) == 0
        gaps.append(figures(capsys.readouterr().out)["model_gap_pct_fs"])
    assert gaps[0] == pytest.approx(1.0, abs=0.1)
    assert gaps[1] == pytest.approx(1.0, abs=0.1)


def test_sndr_keeps_the_worse_record_in_either_order(tmp_path, system, capsys):
    clean = tone_record(tmp_path, "clean.txt", 0.21, 0.0)
    noisy = tone_record(tmp_path, "noisy.txt", 0.21, 0.02)
    results = []
    for names, records in ((["clean", "noisy"], [clean, noisy]), (["noisy", "clean"], [noisy, clean])):
        assert main(["sndr", "--system", system, "--names", *names, "--records", *records,
                     "--periods", str(1 << 15)]) == 0
        results.append(figures(capsys.readouterr().out))
    for found in results:
        assert found["sndr_noisy_db"] < found["sndr_clean_db"] - 10
        assert found["sndr_db"] == found["sndr_noisy_db"]


def test_sndr_of_half_the_tone_is_six_db_lower(tmp_path, system, capsys):
    # The noise sets the floor here, so halving the tone must cost 6 dB
    records = [tone_record(tmp_path, "full.txt", 0.2, 0.03), tone_record(tmp_path, "half.txt", 0.1, 0.03)]
    assert main(["sndr", "--system", system, "--names", "full", "half", "--records", *records,
                 "--periods", str(1 << 15)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["sndr_full_db"] - found["sndr_half_db"] == pytest.approx(6.0, abs=1.0)


@pytest.mark.parametrize("bad", ["missing", "short", "level", "columns"])
def test_garbled_model_record_fails(tmp_path, system, bad):
    path = tmp_path / "record.txt"
    controls = np.where(np.arange(1200).reshape(600, 2) % 3 == 0, 1.0, -1.0)
    if bad == "short":
        controls = controls[:599]
    elif bad == "level":
        controls[10, 0] = 0.0
    if bad == "columns":
        np.savetxt(path, controls)
    elif bad != "missing":
        write_record(path, controls)
    assert main(["model-gap", "--system", system, "--record", str(path), "--transistors", "0.15"]) == 1


def test_names_must_match_records(tmp_path, system):
    record = dc_record(tmp_path, "half.txt", 0.5)
    assert main(["sndr", "--system", system, "--names", "one", "two", "--records", record, "--periods", "600"]) == 1
