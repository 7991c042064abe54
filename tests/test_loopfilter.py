import numpy as np
import pytest

from muntin import loopfilter
from muntin.blockdeck import BlockError, Corner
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


def test_a_leak_on_icp_is_fitted_apart():
    load = varactor_admittance(FREQUENCY)
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY, hold=1 / 60e-9, load=load)
    with pytest.raises(FitError):
        loopfilter.fit_elements(FREQUENCY, z11, z21, load=load)
    fitted, leak = loopfilter.fit_with_leak(FREQUENCY, z11, z21, load=load)
    assert leak == pytest.approx(60e-9, rel=1e-3)
    assert fitted.c1 == pytest.approx(KNOWN.c1, rel=1e-4) and fitted.r3 == pytest.approx(KNOWN.r3, rel=1e-4)
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY, load=load)
    fitted, leak = loopfilter.fit_with_leak(FREQUENCY, z11, z21, load=load)
    assert leak < 1e-11 and fitted.c1 == pytest.approx(KNOWN.c1, rel=1e-4)


def test_swapped_impedances_do_not_fit():
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY)
    with pytest.raises(FitError):
        loopfilter.fit_elements(FREQUENCY, z21, z11)


def varactor_admittance(frequency, capacitance=2.2e-12, series=150.0):
    s = 2j * np.pi * np.asarray(frequency)
    return 1 / (series + 1 / (s * capacitance))


def test_a_known_load_on_vctrl_is_counted_apart():
    load = varactor_admittance(FREQUENCY)
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY, load=load)
    fitted = loopfilter.fit_elements(FREQUENCY, z11, z21, load=load)
    assert fitted.c3 == pytest.approx(KNOWN.c3, rel=1e-4)
    # left out, the load lands in c3
    assert loopfilter.fit_elements(FREQUENCY[:80], z11[:80], z21[:80]).c3 > 4e-12


def test_poles_with_a_load_and_of_a_known_filter():
    zero, pole2, pole3 = KNOWN.poles()
    assert zero == pytest.approx(1 / (2 * np.pi * 6.2e3 * 180e-12))
    loaded = KNOWN.loaded(2.2e-12)
    assert loaded.c3 == pytest.approx(4.9e-12)
    _, loaded2, loaded3 = loaded.poles()
    assert loaded2 < pole2 and loaded3 < pole3
    # the poles are the roots of the transimpedance's denominator
    for pole in (pole2, pole3):
        _, z21 = loopfilter.impedances(KNOWN, [pole / 10, pole * 10], hold=1e15)
        assert np.all(np.isfinite(z21))


def write_ac(path, frequency, z11, z21, current):
    rows = [" frequency v(icp) v(icp) v(vctrl) v(vctrl) i(vsense) i(vsense)"]
    rows += [f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e} {c.real:.8e} {c.imag:.8e}"
             for f, a, b, c in zip(frequency, z11, z21, current)]
    path.write_text("\n".join(rows) + "\n")


def test_written_ac_data_is_fitted(tmp_path):
    load = varactor_admittance(FREQUENCY)
    z11, z21 = loopfilter.impedances(KNOWN, FREQUENCY, load=load)
    path = tmp_path / "filter_ac.txt"
    write_ac(path, FREQUENCY, z11, z21, z21 * load)
    measured = loopfilter.measure(path)
    assert measured.elements.c3 == pytest.approx(2.7e-12, rel=1e-4)
    assert measured.rest_load() == pytest.approx(2.2e-12, rel=0.01)
    assert measured.rest_load(1e6) == pytest.approx(2.2e-12, rel=1e-4)
    # a current of the wrong sign is no capacitance
    write_ac(path, FREQUENCY, z11, z21, -z21 * load)
    with pytest.raises(BlockError):
        loopfilter.measure(path)
    path.write_text(" frequency v(icp) v(icp)\n 1e3 1 2\n 1e4 1 2\n")
    with pytest.raises(BlockError, match="v\\(vctrl\\)"):
        loopfilter.measure(path)


def test_csv_and_report_count_the_load(tmp_path):
    path = tmp_path / "filter.csv"
    loopfilter.write_csv(path, KNOWN, 2.2e-12)
    lines = path.read_text().splitlines()
    assert lines[0] == "name,value"
    assert lines[3] == "c2_f,2.10000e-12"
    assert lines[6] == "load_f,2.20000e-12"
    assert len(lines) == 10
    report = loopfilter.report_lines(KNOWN, 2.2e-12, prefix="")
    assert f"fp2_mhz = {KNOWN.loaded(2.2e-12).poles()[1] / 1e6:.2f}" in report
    assert "c3_pf = 2.700" in report


def test_deck_is_the_filter_benchs_own(tmp_path):
    corner = Corner("h.spice", "n.spice", tmp_path, 1.8)
    text = loopfilter.deck(corner)
    bench = loopfilter.DECK.read_text().splitlines()
    assert text.splitlines()[0] == "muntin-loop " + bench[0]
    assert text.endswith("\n".join(bench[1:]) + "\n")
    assert ".include n.spice" in text
