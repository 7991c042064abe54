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
