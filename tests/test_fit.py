import numpy as np
import pytest

from tekra import fit
from tests.leapfrog import matrices

FREQ = np.logspace(3, 5.3, 30)


def responses(A, columns):
    return {name: np.array([np.linalg.solve(2j * np.pi * f * np.eye(2) - A, column) for f in FREQ])
            for name, column in columns.items()}


def test_recovers_known_system():
    A = np.array([[-1.4e4, -2.8e3], [1.4e6, -4.2e3]])
    columns = {"input": np.array([1.4e6, 0.0]), "dac1": np.array([-1.6e6, 0.0]), "dac2": np.array([0.0, 3.5e11])}
    fitted, found = fit.fit(FREQ, responses(A, columns))
    assert np.allclose(fitted, A, rtol=1e-6, atol=1e-3)
    for name, column in columns.items():
        assert np.allclose(found[name], column, rtol=1e-6, atol=1e-3)
    assert fit.residual(FREQ, responses(A, columns), fitted, found) < 1e-6


def test_columns_follow_their_names():
    A = np.array([[-1.4e4, -2.8e3], [1.4e6, -4.2e3]])
    columns = {"dac2": np.array([0.0, 3.5e11]), "input": np.array([1.4e6, 0.0]), "dac1": np.array([-1.6e6, 0.0])}
    _, found = fit.fit(FREQ, responses(A, columns))
    assert found["dac1"][0] == pytest.approx(-1.6e6, rel=1e-6)
    assert found["input"][0] == pytest.approx(1.4e6, rel=1e-6)


def test_dac_levels_give_the_plan_kappas():
    # An RC integrator: Rin 210 kOhm, Rdac 630 kOhm, C1 3.4 pF, rails 1.2 V.
    # The dac1 drive is +1 V at dp and -1 V at dn, entering through Rdac on each side.
    rin, rdac, c1, vdd = 210e3, 630e3, 3.4e-12, 1.2
    column = np.array([-2 / (rdac * c1), 0.0])
    # The dac2 drive is 1 A into x2p and out of x2n across C2 = 1 pF.
    c2, idac = 1e-12, 1.12e-6
    column2 = np.array([0.0, 1 / c2])
    A = np.zeros((2, 2))
    _, B, Gamma = fit.system(A, {"input": np.array([1 / (rin * c1), 0]), "dac1": column, "dac2": column2}, vdd / 2, -idac / 2)
    beta1 = B[0, 0]
    assert Gamma[0, 0] / beta1 == pytest.approx(-vdd * rin / rdac, rel=1e-9)
    assert Gamma[1, 1] == pytest.approx(-idac / 2 / c2, rel=1e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "shape", "empty"])
def test_garbled_data_fails(bad):
    A, B, Gamma = matrices()
    data = responses(A, {"input": B[:, 0], "dac1": Gamma[:, 0], "dac2": Gamma[:, 1]})
    freq = FREQ
    if bad == "nan":
        data["dac1"][3, 1] = np.nan
    elif bad == "short":
        freq, data = FREQ[:3], {name: value[:3] for name, value in data.items()}
    elif bad == "shape":
        data["input"] = data["input"][:, :1]
    else:
        data = {}
    with pytest.raises(ValueError):
        fit.fit(freq, data)


def test_levels_with_wrong_sign_fail():
    columns = {"input": np.ones(2), "dac1": np.ones(2), "dac2": np.ones(2)}
    with pytest.raises(ValueError):
        fit.system(np.zeros((2, 2)), columns, -0.6, -0.5e-6)
    with pytest.raises(ValueError):
        fit.system(np.zeros((2, 2)), columns, 0.6, 0.5e-6)
    with pytest.raises(ValueError):
        fit.system(np.zeros((2, 2)), {"input": np.ones(2)}, 0.6, -0.5e-6)


def test_refer_restores_the_column_behind_a_source_impedance():
    # Rdac 630 kOhm behind 3 kOhm of park gate and 20 fF at the Rdac end
    A = np.array([[-1.4e4, -2.8e3], [1.4e6, -4.2e3]])
    column = np.array([-1.6e6, 0.0])
    rdac, rpark, cend = 630e3, 3e3, 20e-15
    load = 1 / (1 / rdac + 2j * np.pi * FREQ * cend)
    drive = load / (load + rpark)
    measured = responses(A, {"dac1": column})["dac1"] * drive[:, None]
    _, raw = fit.fit(FREQ, {"dac1": measured})
    assert raw["dac1"][0] == pytest.approx(column[0] * rdac / (rdac + rpark), rel=1e-4)
    _, found = fit.fit(FREQ, {"dac1": fit.refer(measured, drive)})
    assert np.allclose(found["dac1"], column, rtol=1e-6, atol=1e-3)


@pytest.mark.parametrize("bad", ["short", "nan", "zero", "scalar"])
def test_refer_rejects_a_garbled_drive(bad):
    states = np.ones((FREQ.size, 2), dtype=complex)
    drive = np.full(FREQ.size, 0.995, dtype=complex)
    if bad == "short":
        drive = drive[:-1]
    elif bad == "nan":
        drive[4] = np.nan
    elif bad == "zero":
        drive[4] = 0
    else:
        drive = 0.995
    with pytest.raises(ValueError):
        fit.refer(states, drive)
