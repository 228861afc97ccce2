# ngspice wrdata reader tests

import numpy as np
import pytest

from komra.wrdata import read_wrdata


def test_read_wrdata_real_table(tmp_path):
    print("checking that a known real table reads back")
    path = tmp_path / "table.txt"
    path.write_text(" time v(a) xdut.colp\n 0 1.5 -2.25\n 1e-9 2.5e-3 3\n 2e-9 -4 7.125e1\n")
    scale, vectors = read_wrdata(path, ["v(a)", "xdut.colp"])
    assert np.array_equal(scale, [0, 1e-9, 2e-9])
    assert np.array_equal(vectors["v(a)"], [1.5, 2.5e-3, -4])
    assert np.array_equal(vectors["xdut.colp"], [-2.25, 3, 71.25])


def test_read_wrdata_names_in_other_case(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time V(A)\n 0 1\n 1 2\n")
    scale, vectors = read_wrdata(path, ["v(a)"])
    assert np.array_equal(vectors["v(a)"], [1, 2])


def test_read_wrdata_wrong_order_fails(tmp_path):
    print("checking that vectors asked for in another order fail")
    path = tmp_path / "table.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(b)", "v(a)"])


def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(" frequency v(a) v(a) mag(v(b))\n 1e6 1 -2 3\n 2e6 4 5 6\n")
    scale, vectors = read_wrdata(path, ["v(a)", "mag(v(b))"])
    assert np.allclose(scale, [1e6, 2e6])
    assert np.allclose(vectors["v(a)"], [1 - 2j, 4 + 5j])
    assert np.allclose(vectors["mag(v(b))"], [3, 6])
    assert np.isrealobj(vectors["mag(v(b))"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " frequency v(a) v(a)\n",
        " frequency v(a) v(a)\n 1e6 1\n",
        " frequency v(a) v(a)\n 1e6 1 0 7\n",
        " frequency v(a) v(a)\n 1e6 1 x\n",
        " frequency v(a) v(a)\n 1e6 1 nan\n",
        " frequency v(b) v(b)\n 1e6 1 0\n",
        " frequency v(a) v(a) v(b)\n 1e6 1 0 2\n",
        " 1e6 1 0\n 2e6 1 0\n",
    ],
    ids=["empty", "no-data", "short-row", "long-row", "text-field", "nan", "wrong-name", "extra-vector", "no-header"],
)
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])
