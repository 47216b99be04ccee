import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError  # noqa: E402
from meas.wrdata import read  # noqa: E402

CASES = Path(__file__).parent / "cases" / "meas"


def test_ac_sample_pairs_complex_columns():
    data = read(CASES / "wrdata_ac.txt", ("frequency",), ("vin", "vout", "zin"))
    assert list(data) == ["frequency", "vin", "vout", "zin"]
    assert data["frequency"].dtype == float
    assert np.allclose(data["frequency"], np.linspace(1e9, 3e9, 5))

    # RC low-pass, 50 ohm and 1 pF
    omega_rc = 2 * np.pi * data["frequency"] * 50 * 1e-12
    assert np.allclose(data["vout"], 1 / (1 + 1j * omega_rc), rtol=1e-7)
    assert np.allclose(data["zin"], 50 - 1j / (2 * np.pi * data["frequency"] * 1e-12), rtol=1e-7)


def test_tran_sample_is_real():
    data = read(CASES / "wrdata_tran.txt", ("time", "vin", "vout"))
    assert data["time"].size == 59
    assert data["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(data["vin"], 0.1 * np.sin(2 * np.pi * 1e9 * data["time"]), atol=1e-8)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such data file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no header line"),
    ("short_row.txt", ":4: 6 fields where the header has 7"),
    ("non_numeric.txt", ":3: non-numeric"),
    ("nan_value.txt", ":4: non-finite"),
    ("no_singlescale.txt", "appears twice"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(MeasurementError, match=message):
        read(CASES / name)


def test_missing_vector_raises():
    with pytest.raises(MeasurementError, match="no vector 'inoise'"):
        read(CASES / "wrdata_ac.txt", ("frequency", "inoise"))


@pytest.mark.parametrize("real_names, complex_names, message", [
    (("vout",), (), "'vout' is not real"),
    ((), ("frequency",), "'frequency' is not complex"),
])
def test_wrong_kind_raises(real_names, complex_names, message):
    with pytest.raises(MeasurementError, match=message):
        read(CASES / "wrdata_ac.txt", real_names, complex_names)


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)
