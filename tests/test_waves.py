import numpy as np
import pytest

from cessa import waves
from cessa.waves import WaveError


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_reads_columns_by_plain_name(tmp_path):
    path = write(tmp_path / "w.txt", ["time", "v(vp)", "v(xdut.start)", "i(vdds)"], [[0, 1, 2, 3], [1e-6, 4, 5, 6]])
    record = waves.read(path)
    assert record["vp"][1] == 4
    assert record["xdut.start"][0] == 2
    assert record["i(vdds)"][1] == 6


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveError):
        waves.read(tmp_path / "absent.txt")
    path = write(tmp_path / "w.txt", ["time", "v(vp)"], [[0, 1], [1, 2]])
    with pytest.raises(WaveError):
        waves.read(path)["vn"]


def test_garbled_rows_fail(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(vp)\n0 1\n1e-6 nonsense\n")
    with pytest.raises(WaveError):
        waves.read(path)
    path.write_text("time v(vp)\n0 1\n1e-6 2 3\n")
    with pytest.raises(WaveError):
        waves.read(path)
    path.write_text("")
    with pytest.raises(WaveError):
        waves.read(path)


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert waves.crossings(time, values, 1.0, +1) == pytest.approx([0.5, 2.5])
    assert waves.crossings(time, values, 1.0, -1) == pytest.approx([1.5])
    assert waves.crossings(time, values, 1.0) == pytest.approx([0.5, 1.5, 2.5])


def test_mean_of_a_ramp_and_window_outside():
    time = np.linspace(0, 1, 11)
    assert waves.mean(time, 4 * time, 0.25, 0.75) == pytest.approx(2.0)
    with pytest.raises(WaveError):
        waves.mean(time, time, 0.5, 1.5)
