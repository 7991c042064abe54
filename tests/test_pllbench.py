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


def test_cpu_minutes_grow():
    before = pllbench.cpu_minutes()
    sum(index * index for index in range(2_000_000))
    assert pllbench.cpu_minutes() > before
