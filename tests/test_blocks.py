from pathlib import Path

import numpy as np
import pytest

from tekra import blocks
from tekra.__main__ import main

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(np.log10(500), np.log10(50e3), 41)
OMEGA = 2j * np.pi * FREQ


def write_ac(path, values):
    np.savetxt(path, np.column_stack([FREQ, values.real, values.imag]))


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


# FIRST-ORDER FIT
def test_first_order_recovers_pole_and_gains():
    pole, beta1, alpha = -1130.0, 1.36e6, -2.06e-3
    responses = {"input": beta1 / (OMEGA - pole), "x2": alpha * beta1 / (OMEGA - pole)}
    found, gains, misfit = blocks.first_order(FREQ, responses)
    assert found == pytest.approx(pole, rel=1e-3)
    assert gains["input"] == pytest.approx(beta1, rel=1e-3)
    assert gains["x2"] == pytest.approx(alpha * beta1, rel=1e-3)
    assert misfit < 1e-6


def test_first_order_keeps_signs_and_catches_a_factor_of_two():
    pole = -7400.0
    responses = {"dac": -2.0 / 4.3e-12 / (OMEGA - pole)}
    found, gains, _ = blocks.first_order(FREQ, responses)
    assert gains["dac"] < 0
    assert found < 0
    assert gains["dac"] != pytest.approx(-1.0 / 4.3e-12, rel=0.1)
    assert gains["dac"] == pytest.approx(-2.0 / 4.3e-12, rel=1e-3)


def test_first_order_reports_a_second_pole_as_misfit():
    responses = {"input": 1e6 / (OMEGA + 1e3) / (1 + OMEGA / (2 * np.pi * 30e3))}
    _, _, misfit = blocks.first_order(FREQ, responses)
    assert misfit > 0.05


@pytest.mark.parametrize("bad", ["nan", "short", "zero", "empty"])
def test_first_order_rejects_garbled_data(bad):
    values = 1e6 / (OMEGA + 1e3)
    freq = FREQ
    if bad == "nan":
        values[4] = np.nan
    elif bad == "short":
        freq, values = FREQ[:3], values[:3]
    elif bad == "zero":
        values[0] = 0
    responses = {} if bad == "empty" else {"input": values}
    with pytest.raises(ValueError):
        blocks.first_order(freq, responses)


# GM CURVE
def test_odd_cubic_recovers_g1_and_c3():
    x = np.linspace(-0.4, 0.4, 81)
    current = 2e-12 + 6.15e-6 * x * (1 - 0.8 * x**2)
    g1, c3, i0, misfit = blocks.odd_cubic(x, current)
    assert g1 == pytest.approx(6.15e-6, rel=1e-6)
    assert c3 == pytest.approx(-0.8, rel=1e-6)
    assert i0 == pytest.approx(2e-12, rel=1e-3)
    assert misfit < 1e-9


def test_odd_cubic_keeps_the_sign_of_an_inverted_curve():
    x = np.linspace(-0.4, 0.4, 81)
    g1, c3, _, _ = blocks.odd_cubic(x, -6.15e-6 * x * (1 - 0.8 * x**2))
    assert g1 == pytest.approx(-6.15e-6, rel=1e-6)
    assert c3 == pytest.approx(-0.8, rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "short", "one_sided"])
def test_odd_cubic_rejects_garbled_sweeps(bad):
    x = np.linspace(-0.4, 0.4, 81)
    current = 6e-6 * x
    if bad == "nan":
        current[10] = np.nan
    elif bad == "short":
        x, current = x[:4], current[:4]
    else:
        x = x + 0.5
    with pytest.raises(ValueError):
        blocks.odd_cubic(x, current)


def driven_sweep():
    """A trim sweep through an int1 whose gain of 1200 falls off toward its rails."""
    trim = np.linspace(-0.45e-3, 0.45e-3, 301)
    x1 = 0.6 * np.tanh(1200 * trim / 0.6)
    return trim, x1, 6.15e-6 * x1 * (1 + 4.5 * x1**2)


def test_driven_gm_curve_fits_within_the_span():
    _, x1, current = driven_sweep()
    current[np.abs(x1) > 0.3] = 0
    g1, c3, i0, misfit = blocks.driven_gm_curve(x1, current, 0.3)
    assert g1 == pytest.approx(6.15e-6, rel=1e-6)
    assert c3 == pytest.approx(4.5, rel=1e-6)
    assert abs(i0) < 1e-15
    assert misfit < 1e-9


def test_driven_gm_curve_keeps_the_sign_of_a_falling_sweep():
    _, x1, current = driven_sweep()
    g1, c3, _, _ = blocks.driven_gm_curve(x1[::-1], -current[::-1], 0.3)
    assert g1 == pytest.approx(-6.15e-6, rel=1e-6)
    assert c3 == pytest.approx(4.5, rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "short_reach", "folded", "mismatched", "span"])
def test_driven_gm_curve_rejects_garbled_sweeps(bad):
    _, x1, current = driven_sweep()
    span = 0.3
    if bad == "nan":
        current[150] = np.nan
    elif bad == "short_reach":
        x1 = 0.5 * x1
    elif bad == "folded":
        x1 = np.abs(x1)
    elif bad == "mismatched":
        current = current[:-1]
    else:
        span = -0.3
    with pytest.raises(ValueError):
        blocks.driven_gm_curve(x1, current, span)


# OFFSET SPREAD
def test_spread_is_the_sample_sigma():
    mean, sigma = blocks.spread([1e-3, 3e-3, -2e-3, 6e-3])
    assert mean == pytest.approx(2e-3)
    assert sigma == pytest.approx(np.std([1e-3, 3e-3, -2e-3, 6e-3], ddof=1))
    assert blocks.spread([6e-3, -2e-3, 3e-3, 1e-3]) == pytest.approx((mean, sigma))


@pytest.mark.parametrize("values", [[1e-3], [1e-3, float("nan")], []])
def test_spread_rejects_too_few_or_garbled_values(values):
    with pytest.raises(ValueError):
        blocks.spread(values)


# COMMANDS
def test_first_order_command_refers_the_drive(tmp_path, capsys):
    pole, gain = -1130.0, -0.91e6
    drive = 0.995 * np.ones_like(OMEGA)
    write_ac(tmp_path / "dac1.txt", gain * drive / (OMEGA - pole))
    write_ac(tmp_path / "ends.txt", drive)
    write_ac(tmp_path / "input.txt", 1.36e6 / (OMEGA - pole))
    assert main(["first-order", f"input={tmp_path / 'input.txt'}",
                 f"dac1={tmp_path / 'dac1.txt'}:{tmp_path / 'ends.txt'}"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["pole"] == pytest.approx(pole, rel=1e-3)
    assert found["gain_dac1"] == pytest.approx(gain, rel=1e-4)
    assert found["gain_input"] == pytest.approx(1.36e6, rel=1e-4)


def test_gm_curve_command(tmp_path, capsys):
    x = np.linspace(-0.4, 0.4, 81)
    np.savetxt(tmp_path / "gm.txt", np.column_stack([x, 6.15e-6 * x * (1 - 0.8 * x**2)]))
    assert main(["gm-curve", str(tmp_path / "gm.txt")]) == 0
    found = figures(capsys.readouterr().out)
    assert found["g1"] == pytest.approx(6.15e-6, rel=1e-6)
    assert found["c3"] == pytest.approx(-0.8, rel=1e-6)


def test_driven_gm_curve_command(tmp_path, capsys):
    np.savetxt(tmp_path / "gm.txt", np.column_stack(driven_sweep()))
    assert main(["driven-gm-curve", str(tmp_path / "gm.txt"), "--span", "0.3"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["g1"] == pytest.approx(6.15e-6, rel=1e-6)
    assert found["c3"] == pytest.approx(4.5, rel=1e-6)


def test_driven_gm_curve_command_fails_on_a_two_column_file(tmp_path):
    x1 = np.linspace(-0.4, 0.4, 81)
    np.savetxt(tmp_path / "gm.txt", np.column_stack([x1, 6e-6 * x1]))
    assert main(["driven-gm-curve", str(tmp_path / "gm.txt")]) == 1
    assert main(["driven-gm-curve", str(CASES / "gm_garbled.txt")]) == 1


def test_spread_command_takes_negative_values_in_ngspice_notation(capsys):
    assert main(["spread", "--", "4.0E-03", "-2.94886E-07", "-1.0E-02"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["sigma"] == pytest.approx(np.std([4e-3, -2.94886e-7, -1e-2], ddof=1))


@pytest.mark.parametrize("case", ["ac_garbled.txt", "missing.txt"])
def test_commands_fail_on_garbled_or_missing_files(case, capsys):
    assert main(["first-order", f"input={CASES / case}"]) == 1
    assert main(["gm-curve", str(CASES / "gm_garbled.txt")]) == 1
    assert main(["gm-curve", str(CASES / "missing.txt")]) == 1
    assert "tekra:" in capsys.readouterr().err


def test_first_order_command_rejects_a_drive_far_from_unity(tmp_path):
    write_ac(tmp_path / "dac1.txt", -0.9e6 / (OMEGA + 1e3))
    write_ac(tmp_path / "ends.txt", 0.1 * np.ones_like(OMEGA))
    assert main(["first-order", f"dac1={tmp_path / 'dac1.txt'}:{tmp_path / 'ends.txt'}"]) == 1


def test_first_order_command_rejects_a_bad_argument():
    assert main(["first-order", "input"]) == 1
