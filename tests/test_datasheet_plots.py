import shutil

import pytest

from cessa import datasheet_plots

CASES = datasheet_plots.Path(__file__).resolve().parent / "cases" / "datasheet"


def test_coefficient_curves_by_corner():
    curves = datasheet_plots.coefficient_by_corner(CASES)
    assert curves["tt"][0] == (2.0, 0.713284)
    assert [vrect for vrect, _ in curves["ff_hot"]] == [2.0, 3.3, 5.0]


def test_missing_corner_point_raises(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in lines if "ss_cold vrect=3.3" not in line))
    with pytest.raises(datasheet_plots.DataError):
        datasheet_plots.coefficient_by_corner(tmp_path)


def test_power_needs_every_figure(tmp_path):
    run = tmp_path / "power" / "tt_vrect_3.3"
    run.mkdir(parents=True)
    (run / "command.log").write_text("power_vdd_nw = 191.6\npower_vhv_nw = 5.7\nidle_power_nw = 193.2\npower_nw = 197.3\n")
    with pytest.raises(datasheet_plots.DataError):
        datasheet_plots.power(tmp_path)
    (run / "command.log").write_text((run / "command.log").read_text() + "flip_energy_nj = 0.095\n")
    assert datasheet_plots.power(tmp_path)["flip_energy_nj"] == 0.095
    shutil.rmtree(run)
