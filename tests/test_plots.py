import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plots  # noqa: E402


def test_noise_table_is_read_by_source(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("offset_hz,modulator,oscillator,total\n1e4,-150,-120,-119.99\n1e6,-115,-112,-110.2\n")
    offsets, levels = plots.read_noise(path)
    assert list(offsets) == [1e4, 1e6]
    assert list(levels) == ["modulator", "oscillator", "total"]
    assert levels["oscillator"][1] == -112


@pytest.mark.parametrize("text", [
    "offset_hz,modulator,total\n1e4,-150,-150\n1e6,-115\n",
    "offset_hz,modulator,total\n1e4,-150,nan\n1e6,-115,-115\n",
    "offset_hz,modulator\n1e4,-150\n1e6,-115\n",
])
def test_garbled_noise_table_fails(tmp_path, text):
    path = tmp_path / "noise.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plots.read_noise(path)


TRACE = "time_us,state,vctrl_v,frequency_ghz\n0.0,off,0,0\n0.01,bias,0,2.42\n0.02,force,0.9,2.35\n"


def test_cold_start_trace_is_read_with_state_codes(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE)
    times, states, vctrl, frequency = plots.read_trace(path)
    assert list(times) == [0.0, 0.01, 0.02]
    assert list(states) == [0, 1, 2]
    assert vctrl[2] == 0.9 and frequency[1] == 2.42


@pytest.mark.parametrize("text", [
    TRACE.replace("force", "settle"),
    TRACE.replace("0.02,", "0.005,"),
    TRACE.replace("vctrl_v", "vctrl"),
    TRACE.replace("0.9,2.35", "nan,2.35"),
    TRACE.splitlines()[0] + "\n",
])
def test_garbled_cold_start_trace_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plots.read_trace(path)
