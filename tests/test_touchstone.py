import numpy as np
import skrf

from kalvar_meas.touchstone import write_s2p


def test_round_trip_through_scikit_rf(tmp_path):
    frequency = np.array([27e9, 28e9, 29e9])
    s11 = np.array([0.1 + 0.2j, 0.2 - 0.1j, 0.3 + 0.0j])
    s21 = np.array([5 + 1j, 4 - 2j, -3 + 3j])
    s12 = np.array([0.01j, 0.02, -0.01])
    s22 = np.array([-0.2 + 0.1j, 0.1j, 0.05])
    path = tmp_path / "chain.s2p"
    write_s2p(str(path), frequency, s11, s21, s12, s22, comment="test network")
    network = skrf.Network(str(path))
    assert np.allclose(network.f, frequency)
    assert np.allclose(network.s[:, 0, 0], s11)
    assert np.allclose(network.s[:, 1, 0], s21)
    assert np.allclose(network.s[:, 0, 1], s12)
    assert np.allclose(network.s[:, 1, 1], s22)
