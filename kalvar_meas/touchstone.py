"""Touchstone output of two-port S-parameters."""

import numpy as np


def write_s2p(path, frequency, s11, s21, s12, s22, z0=50.0, comment=""):
    """Write a version 1 Touchstone file in real and imaginary form, Hz."""
    with open(path, "w") as handle:
        for line in comment.splitlines():
            handle.write(f"! {line}\n")
        handle.write(f"# HZ S RI R {z0:g}\n")
        for index, hertz in enumerate(frequency):
            values = []
            for s in (s11, s21, s12, s22):
                values += [np.real(s[index]), np.imag(s[index])]
            handle.write(f"{hertz:.9e} " + " ".join(f"{v:.9e}" for v in values) + "\n")
