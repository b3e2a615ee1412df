from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.wrdata import read_vectors, require

CASES = Path(__file__).parent / "cases" / "measure"


def test_transient_vectors():
    vectors = read_vectors(CASES / "tran.txt")
    assert list(vectors) == ["time", "v(a)", "v(y)"]
    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-10, 2e-10, 3e-10])
    np.testing.assert_array_equal(vectors["v(a)"], [0.0, 0.54, 1.08, 1.08])
    np.testing.assert_array_equal(vectors["v(y)"], [1.08, 1.08, 0.54, 0.0])


def test_falling_sweep_is_accepted():
    vectors = read_vectors(CASES / "dc_falling.txt")
    assert list(vectors) == ["v-sweep", "v(qb)"]
    assert vectors["v-sweep"][0] == pytest.approx(1.08)
    assert vectors["v-sweep"][-1] == pytest.approx(0.0, abs=1e-12)
    assert len(vectors["v(qb)"]) == 13


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data"),
    ("no_header.txt", "wr_vecnames"),
    ("short_row.txt", "line 3: 2 values, expected 3"),
    ("letters.txt", "line 3: v(a) is '5.4000000e-0l'"),
    ("nan.txt", "line 3: v(a) is nan"),
    ("inf.txt", "line 4: v(y) is inf"),
    ("time_repeats.txt", "line 4: time"),
    ("dc_zigzag.txt", "line 4: sweep scale v-sweep is not monotonic"),
    ("two_columns.txt", "v(out) has two columns"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_vectors(CASES / name)


def test_require():
    vectors = read_vectors(CASES / "tran.txt")
    assert require(vectors, "V(Y)") is vectors["v(y)"]
    with pytest.raises(MeasureError, match=r"no vector v\(q\); present: time, v\(a\), v\(y\)"):
        require(vectors, "v(q)")
