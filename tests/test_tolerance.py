import pytest

import tolerance


@pytest.mark.parametrize("reference, trial, inside", [
    (4.975, 4.9769, True),
    (4.9769, 4.975, True),
    (4.975, 4.9775, False),
    (4.9775, 4.975, False),
])
def test_mean_within_two_millivolts_in_both_orders(reference, trial, inside):
    assert tolerance.judge("rail_mean", reference, trial)[1] is inside


def test_mean_in_percent_of_its_level():
    # 0.05% of 3.5 V is 1.75 mV, 0.06% is 2.1 mV
    assert tolerance.judge("mean_pct_3v5", 1.00, 1.05)[1]
    assert not tolerance.judge("mean_pct_3v5", 1.00, 1.06)[1]


@pytest.mark.parametrize("name, reference, trial, inside", [
    ("ripple_pp", 0.100, 0.1049, True),
    ("ripple_pp", 0.100, 0.1051, False),
    ("power", 0.41, 0.39, True),
    ("t_rail", 2.00, 2.039, True),
    ("t_rail", 2.00, 1.959, False),
    ("t_recover", 0.0, 0.0, True),
    ("t_recover", 0.0, 0.1, False),
    ("skip_periods", 3, 2, False),
    ("wrong_outputs", 0, 0, True),
])
def test_kinds_and_limits(name, reference, trial, inside):
    assert tolerance.judge(name, reference, trial)[1] is inside


def test_figure_of_no_kind_is_left_out():
    assert tolerance.judge("pump_voc", 8.0, 9.0) is None


def test_missing_trial_figure_fails(tmp_path, capsys):
    reference = tmp_path / "reference"
    trial = tmp_path / "trial"
    reference.mkdir()
    trial.mkdir()
    (reference / "run.log").write_text("rail_mean = 4.975\n")
    (reference / "post.log").write_text("ripple_pp = 0.08\n")
    (trial / "post.log").write_text("rail_mean = 4.976\n")
    assert tolerance.main([str(reference), str(trial)]) == 1
    out = capsys.readouterr().out
    assert "ripple_pp" in out and "missing" in out


def test_garbled_or_missing_log_fails(tmp_path):
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "post.log").write_text("measure regulate: release_sync fell 2 times\n")
    assert tolerance.main([str(garbled), str(garbled)]) == 2
    assert tolerance.main([str(tmp_path / "none"), str(garbled)]) == 2
