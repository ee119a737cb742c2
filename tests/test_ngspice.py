import shutil
from pathlib import Path

import numpy as np
import pytest

from model import ngspice

CASES = Path(__file__).parent / "cases"


def test_read_wrdata_columns():
    data = ngspice.read_wrdata(CASES / "wrdata_two_vectors.txt", ["time", "V(a)", "i(vosc)"])
    assert np.allclose(data["V(a)"], [0, 0.9, 1.8])
    assert data["i(vosc)"][2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("path, names", [
    (CASES / "wrdata_garbled.txt", None),
    (CASES / "wrdata_two_vectors.txt", ["v(missing)"]),
    (CASES / "no_such_file.txt", None),
])
def test_read_wrdata_refuses(path, names):
    with pytest.raises(ValueError):
        ngspice.read_wrdata(path, names)


def test_run_passes_and_fails(tmp_path):
    for name in ("deck_ok.sp", "deck_failed_measure.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    assert "v(b) = 5.0" in ngspice.run(tmp_path / "deck_ok.sp")
    with pytest.raises(RuntimeError):
        ngspice.run(tmp_path / "deck_failed_measure.sp")
