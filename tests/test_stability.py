import numpy as np
import pytest
import skrf

from kalvar_meas import MeasurementError
from kalvar_meas.stability import rollett, worst


def test_matched_attenuator_known_answer():
    a = 0.5
    k, b1 = rollett([0j], [a], [a], [0j])
    assert k[0] == pytest.approx((1 + a**4) / (2 * a**2))
    assert b1[0] == pytest.approx(1 - a**4)


def test_k_agrees_with_scikit_rf():
    frequency = skrf.Frequency(1, 3, 3, unit="GHz")
    s = np.array([
        [[0.6 - 0.3j, 0.05 + 0.02j], [3.0 + 1.5j, 0.4 - 0.5j]],
        [[0.2 + 0.7j, 0.10 - 0.01j], [-2.0 + 2.5j, -0.3 + 0.2j]],
        [[-0.1 - 0.2j, 0.02 + 0.03j], [1.0 - 4.0j, 0.7 + 0.1j]],
    ])
    network = skrf.Network(frequency=frequency, s=s, z0=50)
    k, b1 = rollett(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    assert np.allclose(k, network.stability, rtol=1e-9)
    delta = np.linalg.det(s)
    assert np.allclose(b1, 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(delta) ** 2)


def test_swapped_ports_change_b1_sign_of_the_reflection_terms():
    s11, s22 = 0.8 + 0j, 0.1 + 0j
    _, forward = rollett([s11], [0.01], [2.0], [s22])
    _, reverse = rollett([s22], [2.0], [0.01], [s11])
    assert forward[0] > reverse[0]
    assert forward[0] - reverse[0] == pytest.approx(2 * (abs(s11) ** 2 - abs(s22) ** 2))


@pytest.mark.parametrize("values", [[1.5, 0.9, 2.0], [2.0, 0.9, 1.5]])
def test_worst_picks_the_least_in_either_order(values):
    least, where = worst([1e9, 2e9, 3e9], values)
    assert least == 0.9 and where == 2e9


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        rollett([0j, 0j], [0.5], [0.5], [0j])
