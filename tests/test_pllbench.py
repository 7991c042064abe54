import pytest

from muntin import pllbench


def bench(channel=23.6):
    return pllbench.PllBench("h.spice", "n.spice", "/tmp", 1.8, channel, lambda message: None)


def test_environment_refuses_a_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(pllbench.BenchError):
        pllbench.environment()


def test_lock_voltage_on_a_known_tuning_line():
    loop = bench()
    # 100 MHz/V through 2.36 GHz at 0.9 V
    for level, volts in enumerate(loop.level_voltages()):
        loop.frequencies[6, level] = 2.36e9 + 100e6 * (volts - 0.9)
    voltage, slope = loop.lock_voltage(6)
    assert voltage == pytest.approx(0.9, abs=1e-9)
    assert slope == pytest.approx(100e6, rel=1e-9)


def test_lock_voltage_outside_the_ladder_fails():
    loop = bench(channel=24.2)
    for level, volts in enumerate(loop.level_voltages()):
        loop.frequencies[6, level] = 2.36e9 + 100e6 * (volts - 0.9)
    with pytest.raises(pllbench.BenchError):
        loop.lock_voltage(6)


def operating_points(monkeypatch, converges, tried=None):
    """An ngspice stand-in whose operating point converges only where converges(deck text) holds."""
    def fake_run(path, raw):
        if tried is not None:
            tried.append(path.name)
        if not converges(path.read_text()):
            raise pllbench.ngspice.OperatingPointError("Warning: Dynamic gmin stepping failed")
        nodes = "\n".join(f".ic v(xpll.n{index}) = 0.5" for index in range(120))
        path.with_suffix(".ic").write_text(nodes + "\n")
        return pllbench.ngspice.Run({}, 0.0)

    monkeypatch.setattr(pllbench.ngspice, "run", fake_run)


def test_a_cold_operating_point_is_started_from_a_warm_one(tmp_path, monkeypatch):
    operating_points(monkeypatch, lambda text: ".temp" in text or "nodeset.inc" in text)
    loop = pllbench.PllBench("h.spice", "n.spice", tmp_path, 1.89, 23.6, lambda message: None)
    loop.reference_point(8)
    assert (tmp_path / "operating_point_warm.sp").read_text().count(".temp 0") == 1
    assert loop.hints[0] == pllbench.loopdeck.NODESET
    assert "nodeset.inc" in (tmp_path / "operating_point.sp").read_text()


def test_an_operating_point_that_nothing_finds_fails_the_bench(tmp_path, monkeypatch):
    operating_points(monkeypatch, lambda text: False)
    loop = pllbench.PllBench("h.spice", "n.spice", tmp_path, 1.89, 23.6, lambda message: None)
    with pytest.raises(pllbench.ngspice.OperatingPointError):
        loop.reference_point(8)


def test_the_transient_operating_point_comes_last_and_then_first(tmp_path, monkeypatch):
    tried = []
    operating_points(monkeypatch, lambda text: pllbench.loopdeck.TRANSIENT_OP_COMMAND in text, tried)
    loop = pllbench.PllBench("h.spice", "n.spice", tmp_path, 1.89, 23.6, lambda message: None)
    loop.reference_point(8)
    # every hint, then the warm start's hints, then the transient
    assert tried[-1] == "operating_point.sp" and "operating_point_warm.sp" in tried
    assert len(tried) == len(pllbench.loopdeck.HINTS) * 2 + 1
    assert loop.hints[0] == pllbench.loopdeck.TRANSIENT_OP

def test_cpu_minutes_grow():
    before = pllbench.cpu_minutes()
    sum(index * index for index in range(2_000_000))
    assert pllbench.cpu_minutes() > before
