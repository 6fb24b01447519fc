import os

import numpy as np
import pytest

from conftest import CASES
from kalvar_meas import MeasurementError
from kalvar_meas.waves import column, read_table


def test_complex_and_real_columns():
    scale, columns = read_table(os.path.join(CASES, "table_complex.txt"))
    assert np.allclose(scale, [1e9, 2e9])
    assert np.allclose(column(columns, "S_2_1"), [0.3 - 0.4j, 0.6 + 0.8j])
    assert np.allclose(column(columns, "v(out)"), [0.25, 0.15])


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="missing"):
        read_table(os.path.join(CASES, "no_such_table.txt"))


def test_ragged_row_fails():
    with pytest.raises(MeasurementError):
        read_table(os.path.join(CASES, "table_garbled.txt"))


def test_text_in_place_of_number_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        read_table(os.path.join(CASES, "table_text.txt"))


def test_missing_column_fails():
    _, columns = read_table(os.path.join(CASES, "table_complex.txt"))
    with pytest.raises(MeasurementError, match="no column"):
        column(columns, "s_1_1")
