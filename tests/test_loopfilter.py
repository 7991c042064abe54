import numpy as np
import pytest

from muntin import loopfilter
from muntin.blockdeck import BlockError
from muntin.loopfilter import Elements, FitError

FREQUENCY = np.logspace(3, 8, 101)
KNOWN = Elements(6.2e3, 180e-12, 2.1e-12, 5.3e3, 2.7e-12)


def test_elements_are_recovered():
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY)
    fitted = loopfilter.fit_elements(FREQUENCY, z11, z21)
    for name in ["r1", "c1", "c2", "r3", "c3"]:
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-4)


def test_a_c2_ten_times_too_large_shows():
    wrong = Elements(KNOWN.r1, KNOWN.c1, 10 * KNOWN.c2, KNOWN.r3, KNOWN.c3)
    z11, z21 = loopfilter.impedances(wrong, FREQUENCY)
    fitted = loopfilter.fit_elements(FREQUENCY, z11, z21)
    assert fitted.c2 == pytest.approx(21e-12, rel=1e-3)
    assert fitted.poles()[1] < KNOWN.poles()[1] / 3


def test_swapped_impedances_do_not_fit():
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY)
    with pytest.raises(FitError):
        loopfilter.fit_elements(FREQUENCY, z21, z11)


def test_poles_agree_with_the_pole_fit():
    _, z21 = loopfilter.impedances(KNOWN, FREQUENCY, hold=1e15)
    zero, pole2, pole3 = loopfilter.fit_poles(FREQUENCY, z21)
    expected = KNOWN.poles()
    assert zero == pytest.approx(expected[0], rel=1e-3)
    assert pole2 == pytest.approx(expected[1], rel=1e-3)
    assert pole3 == pytest.approx(expected[2], rel=1e-3)
    assert expected[0] == pytest.approx(1 / (2 * np.pi * 6.2e3 * 180e-12))


def test_written_ac_data_is_fitted(tmp_path):
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY)
    path = tmp_path / "filter_ac.txt"
    rows = [" frequency v(icp) v(icp) v(vctrl) v(vctrl)"]
    rows += [f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}"
             for f, a, b in zip(FREQUENCY, z11, z21)]
    path.write_text("\n".join(rows) + "\n")
    assert loopfilter.measure(path).c3 == pytest.approx(2.7e-12, rel=1e-4)
    path.write_text(" frequency v(icp) v(icp)\n 1e3 1 2\n 1e4 1 2\n")
    with pytest.raises(BlockError, match="v\\(vctrl\\)"):
        loopfilter.measure(path)


def test_csv_lists_elements_and_poles(tmp_path):
    path = tmp_path / "filter.csv"
    loopfilter.write_csv(path, KNOWN)
    lines = path.read_text().splitlines()
    assert lines[0] == "name,value"
    assert lines[3] == "c2_f,2.10000e-12"
    assert len(lines) == 9
