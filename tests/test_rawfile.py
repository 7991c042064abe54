import numpy as np
import pytest

from muntin.rawfile import RawFileError, read_raw


def write_raw(path, names, rows, points=None, body=None):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.asarray(rows, dtype="<f8").tobytes() if body is None else body
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


def test_reads_known_vectors(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, ["time", "v(fdiv)", "v(vctrl)"], [[0, 0.1, 0.9], [1e-9, 1.7, 0.91], [2e-9, 0.0, 0.92]])
    vectors = read_raw(raw)
    assert np.allclose(vectors["time"], [0, 1e-9, 2e-9])
    assert np.allclose(vectors["v(fdiv)"], [0.1, 1.7, 0.0])
    assert np.allclose(vectors["v(vctrl)"], [0.9, 0.91, 0.92])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_text_without_binary_section_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_text("this is not a waveform\n")
    with pytest.raises(RawFileError, match="no binary section"):
        read_raw(raw)


def test_truncated_data_fails(tmp_path):
    raw = tmp_path / "short.raw"
    write_raw(raw, ["time", "v(a)"], [[0, 1], [1, 2], [2, 3]], points=10)
    with pytest.raises(RawFileError, match="points present"):
        read_raw(raw)


def test_non_finite_values_fail(tmp_path):
    raw = tmp_path / "nan.raw"
    write_raw(raw, ["time", "v(a)"], [[0, 1], [1, float("nan")]])
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(raw)
