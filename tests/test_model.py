import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import run as model_run  # noqa: E402

STEP = 1e-9
PERIOD = 50e-9
NAMES = "time rail load en sw clk below pump_clk pgood release_sync".split()


def record_file(path, columns):
    """Write a model record as tb_model writes it."""
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in zip(*(columns[name] for name in NAMES)):
            handle.write(" ".join(str(value) for value in row) + "\n")


def regulation(stop=6e-6, skip=1.5e-6, low=4.95, high=5.05, release=0.2e-6):
    """Rail that jumps from low to high at every trip and droops back linearly over one skip period."""
    time = np.arange(0.0, stop, STEP)
    clock = ((time % PERIOD) < PERIOD / 2).astype(float)
    phase = time % skip
    rail = high - (high - low) * phase / skip
    below = (phase > skip - 100e-9).astype(float)
    return {
        "time": time, "rail": rail, "load": rail - 0.03, "en": np.ones_like(time), "sw": np.ones_like(time),
        "clk": clock, "below": below, "pump_clk": np.zeros_like(time), "pgood": np.ones_like(time),
        "release_sync": (time >= release).astype(float),
    }


# Deck assembly

def test_deck_takes_corner_and_drops_block_copies(tmp_path):
    bench = tmp_path / "benches" / "block.sp"
    bench.parent.mkdir()
    bench.write_text("Block bench\n.include spice/bb_drv.spice\n.include supplies.sp\n.param fclk=20e6\n"
                     ".param gap=4n\n.end\n")
    deck = model_run.make_deck(str(bench), "/h/header.spice", "/h/cells.spice", {"fclk": 14.5e6})
    lines = deck.splitlines()
    assert lines[:3] == ["Block bench", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "bb_drv" not in deck
    assert f".include {tmp_path / 'benches' / 'supplies.sp'}" in lines
    assert ".param fclk=1.45e+07" in lines
    assert ".param gap=4n" in lines


def test_deck_without_the_parameter_fails(tmp_path):
    bench = tmp_path / "block.sp"
    bench.write_text("Block bench\n.param gap=4n\n.end\n")
    with pytest.raises(model_run.RunError, match="no .param fclk"):
        model_run.make_deck(str(bench), "/h/header.spice", "/h/cells.spice", {"fclk": 14.5e6})


# Records

def test_record_reads_known_values(tmp_path):
    columns = regulation(stop=20e-9)
    record_file(tmp_path / "record.txt", columns)
    record = model_run.read_record(str(tmp_path / "record.txt"))
    assert np.allclose(record["rail"], columns["rail"])
    assert np.array_equal(record["clk"], columns["clk"])


def test_record_with_unknown_logic_fails(tmp_path):
    columns = regulation(stop=20e-9)
    columns["pgood"] = ["x" if t > 5e-9 else 0 for t in columns["time"]]
    record_file(tmp_path / "record.txt", columns)
    with pytest.raises(model_run.RunError, match="pgood is unknown"):
        model_run.read_record(str(tmp_path / "record.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" ".join(NAMES) + "\n0 4.9 4.9 1\n1e-9 4.9\n2e-9 4.9 4.9 1 1\n")
    with pytest.raises(model_run.RunError, match="garbled"):
        model_run.read_record(str(path))


# Model regulation

def test_mean_of_a_sawtooth():
    figures = model_run.model_regulation(regulation())
    assert figures["rail_mean"] == pytest.approx(5.0, abs=1e-3)
    assert figures["ripple_pp"] == pytest.approx(0.1, abs=1e-3)
    assert figures["skip_periods"] == 2


def test_mean_follows_the_sawtooth_level():
    low = model_run.model_regulation(regulation(low=4.90, high=4.96))
    high = model_run.model_regulation(regulation(low=5.04, high=5.10))
    assert low["rail_mean"] == pytest.approx(4.93, abs=1e-3)
    assert high["rail_mean"] == pytest.approx(5.07, abs=1e-3)


def test_trips_before_the_release_are_not_counted():
    early = model_run.model_regulation(regulation(release=0.2e-6))
    late = model_run.model_regulation(regulation(release=1.6e-6))
    assert early["skip_periods"] == 2
    assert late["skip_periods"] == 1


def test_no_release_fails():
    columns = regulation()
    columns["release_sync"] = np.zeros_like(columns["time"])
    with pytest.raises(model_run.RunError, match="release_sync never rises"):
        model_run.model_regulation(columns)


# Record figures

def switching(dip, recover):
    """Rail at 5.0 V that dips by `dip` at each switch-on and returns linearly in `recover` s."""
    time = np.arange(0.0, 300e-6, 10e-9)
    sw = (((time - 20e-6) % 100e-6) < 50e-6) & (time >= 20e-6)
    rail = np.full_like(time, 5.0)
    for on in (20e-6, 120e-6, 220e-6):
        span = (time >= on) & (time < on + recover)
        rail[span] = 5.0 - dip * (1 - (time[span] - on) / recover)
    return {"time": time, "rail": rail, "sw": sw.astype(float)}


def test_record_dip_and_recovery():
    figures = model_run.record_figures(switching(dip=0.3, recover=2e-6))
    assert figures["record_switch_ons"] == 3
    assert figures["record_dip_max"] == pytest.approx(0.3, abs=1e-3)
    # Back inside 3% (0.15 V) halfway through the linear return
    assert figures["record_recover_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["record_rail_min"] == pytest.approx(4.7, abs=1e-3)


def test_record_without_switching_fails():
    columns = switching(dip=0.3, recover=2e-6)
    columns["sw"] = np.zeros_like(columns["time"])
    with pytest.raises(model_run.RunError, match="never turns on"):
        model_run.record_figures(columns)
