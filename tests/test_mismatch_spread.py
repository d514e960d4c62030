import math

import pytest

from cessa import mismatch_spread
from cessa.mismatch_spread import SpreadError

CURRENTS = [8.0, 9.0, 10.0, 11.0, 12.5]


def write_samples(root, pairs, group="ss_cold", printout="post.log"):
    for number, (x, y) in enumerate(pairs, start=1):
        folder = root / f"{group}_sample_{number}"
        folder.mkdir()
        (folder / printout).write_text(f"phase_mean_us = {y:.9g}\niphase_na = {x:.9g}\nflips = 2\n")
    return root


def test_a_width_inverse_to_the_current_gives_a_slope_of_minus_one(tmp_path):
    write_samples(tmp_path, [(x, 660 / x) for x in CURRENTS])
    result = mismatch_spread.spread(mismatch_spread.samples(tmp_path)["ss_cold"], "iphase_na", "phase_mean_us")
    assert result["slope"] == pytest.approx(-1, abs=1e-6)
    assert result["correlation"] < -0.98
    assert result["samples"] == 5
    assert result["per_tenth"] < 0
    assert result["y_range"] == pytest.approx((52.8, 82.5))


def test_a_width_that_follows_the_square_gives_two(tmp_path):
    write_samples(tmp_path, [(x, 0.5 * x * x) for x in CURRENTS], printout="command.log")
    result = mismatch_spread.spread(mismatch_spread.samples(tmp_path)["ss_cold"], "iphase_na", "phase_mean_us")
    assert result["slope"] == pytest.approx(2, abs=1e-6)
    assert result["correlation"] > 0.98


def test_relative_sigma_of_a_known_set(tmp_path):
    write_samples(tmp_path, [(x, 50.0) for x in (9.0, 10.0, 11.0)])
    result = mismatch_spread.spread(mismatch_spread.samples(tmp_path)["ss_cold"], "iphase_na", "phase_mean_us")
    assert result["x_sigma_pct"] == pytest.approx(10.0)
    assert result["y_sigma_pct"] == pytest.approx(0.0)
    assert math.isnan(result["correlation"])


def test_groups_stay_apart(tmp_path):
    write_samples(tmp_path, [(x, 660 / x) for x in CURRENTS], group="ss_cold")
    write_samples(tmp_path, [(x, 500 / x) for x in CURRENTS], group="ff_hot")
    groups = mismatch_spread.samples(tmp_path)
    assert sorted(groups) == ["ff_hot", "ss_cold"]
    assert mismatch_spread.spread(groups["ff_hot"], "iphase_na", "phase_mean_us")["y_mean"] < \
        mismatch_spread.spread(groups["ss_cold"], "iphase_na", "phase_mean_us")["y_mean"]


def test_a_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [(x, 660 / x) for x in CURRENTS])
    with pytest.raises(SpreadError, match="printed no izcd_na"):
        mismatch_spread.spread(mismatch_spread.samples(tmp_path)["ss_cold"], "izcd_na", "phase_mean_us")


def test_a_garbled_value_fails(tmp_path):
    write_samples(tmp_path, [(x, 660 / x) for x in CURRENTS])
    (tmp_path / "ss_cold_sample_2" / "post.log").write_text("iphase_na = 9.x\n")
    with pytest.raises(SpreadError, match="reads"):
        mismatch_spread.samples(tmp_path)


def test_a_sample_without_a_printout_fails(tmp_path):
    write_samples(tmp_path, [(x, 660 / x) for x in CURRENTS])
    (tmp_path / "ss_cold_sample_3" / "post.log").unlink()
    with pytest.raises(SpreadError, match="no printout"):
        mismatch_spread.samples(tmp_path)


def test_a_folder_without_samples_fails(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    with pytest.raises(SpreadError, match="no sample folders"):
        mismatch_spread.samples(tmp_path)


def test_a_threshold_that_falls_with_the_current_is_fitted_in_its_unit(tmp_path):
    write_samples(tmp_path, [(x, -150 - 20 * math.log(x / 10)) for x in CURRENTS])
    result = mismatch_spread.spread(mismatch_spread.samples(tmp_path)["ss_cold"], "iphase_na", "phase_mean_us")
    assert math.isnan(result["slope"])
    assert result["per_tenth"] == pytest.approx(-20 * math.log(1.1), abs=1e-6)
    assert result["correlation"] < -0.98


def test_a_current_that_is_not_positive_fails(tmp_path):
    write_samples(tmp_path, [(x - 9, 50.0 + x) for x in CURRENTS])
    with pytest.raises(SpreadError, match="must be positive"):
        mismatch_spread.spread(mismatch_spread.samples(tmp_path)["ss_cold"], "iphase_na", "phase_mean_us")
