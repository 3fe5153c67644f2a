import numpy as np
import pytest

import measure
from conftest import write_raw

STEP = 1e-9
LOGIC = 1.8
CLOCK_PERIOD = 50e-9


def base(stop):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    clock = np.where((time % CLOCK_PERIOD) < CLOCK_PERIOD / 2, LOGIC, 0.0)
    return time, clock


def sawtooth(time, start, period, low, high, burst):
    """Rail that bursts from low to high in `burst` s at each period and droops back linearly."""
    phase = (time - start) % period
    rise = low + (high - low) * phase / burst
    fall = high - (high - low) * (phase - burst) / (period - burst)
    rail = np.where(phase < burst, rise, fall)
    below = np.where(phase < burst, LOGIC, 0.0)
    return rail, below


def startup_vectors(trip_at=3.2e-6, settle=5.0):
    time, clock = base(8e-6)
    en = np.where(time >= 0.2e-6, LOGIC, 0.0)
    rail = np.clip((time - 0.2e-6) / 3e-6, 0.0, 1.0) * settle
    below = np.where((time >= 0.2e-6) & (time < trip_at), LOGIC, 0.0)
    return {"time": time, "v(rail)": rail, "v(en)": en, "v(xdut.below)": below, "v(xdut.clk)": clock}


def test_startup_plateau():
    figures = measure.measure("startup", startup_vectors())
    print(figures)
    assert figures["t_rail"] == pytest.approx(3e6 * 4.75 / 5.0 * 1e-6, abs=2e-3)
    assert figures["rail_settled"] == pytest.approx(5.0, abs=1e-6)


def test_startup_sawtooth_average():
    vectors = startup_vectors()
    time = vectors["time"]
    rail, below = sawtooth(time, 3.2e-6, 2e-6, 4.90, 5.10, 0.2e-6)
    late = time >= 3.2e-6
    vectors["v(rail)"] = np.where(late, rail, vectors["v(rail)"])
    vectors["v(xdut.below)"] = np.where(late, below, vectors["v(xdut.below)"])
    figures = measure.measure("startup", vectors)
    print(figures)
    # 6 to 8 us is exactly one period, whose two linear segments both average 5.0 V
    assert figures["rail_settled"] == pytest.approx(5.0, abs=1e-3)


def test_startup_trip_after_six_us_fails():
    with pytest.raises(measure.MeasureError, match="6 us"):
        measure.measure("startup", startup_vectors(trip_at=6.5e-6))


def test_startup_rail_never_up_fails():
    with pytest.raises(measure.MeasureError, match="rail"):
        measure.measure("startup", startup_vectors(settle=4.5))


def regulate_vectors(offset):
    time, clock = base(6e-6)
    en = np.full_like(time, LOGIC)
    rail, below = sawtooth(time, offset, 2e-6, 4.95, 5.05, 0.2e-6)
    # A partial period at the start sits far off and must be left out
    early = time < offset
    rail = np.where(early, 4.0, rail)
    below = np.where(early, LOGIC, below)
    power = np.where(below > 0, 3e-3, 1e-3)
    return {"time": time, "v(rail)": rail, "v(en)": en, "v(xdut.below)": below,
            "v(xdut.clk)": clock, "ptot": power}


@pytest.mark.parametrize("offset", [0.3e-6, 1.1e-6])
def test_regulate_whole_periods(offset):
    figures = measure.measure("regulate", regulate_vectors(offset))
    print(offset, figures)
    assert figures["rail_mean"] == pytest.approx(5.0, abs=1e-3)
    assert figures["ripple_pp"] == pytest.approx(0.1, abs=1e-3)
    assert figures["power"] == pytest.approx(1.2, abs=0.01)
    assert figures["skip_period_us"] == pytest.approx(2.0, abs=1e-3)


def test_regulate_one_burst_fails():
    vectors = regulate_vectors(0.3e-6)
    vectors["v(xdut.below)"] = np.where(vectors["time"] > 1e-6, 0.0, vectors["v(xdut.below)"])
    with pytest.raises(measure.MeasureError, match="trips"):
        measure.measure("regulate", vectors)


def test_regulate_missing_vector_fails():
    vectors = regulate_vectors(0.3e-6)
    del vectors["ptot"]
    with pytest.raises(measure.MeasureError, match="ptot"):
        measure.measure("regulate", vectors)


def switchon_vectors(step, phase):
    """Burst at 0, switch-on at 1 us drops the rail, bursts of `step` V every 0.5 us bring it back."""
    time, clock = base(8e-6)
    en = np.full_like(time, LOGIC)
    sw = np.where((time >= 1e-6) & (time < 7.5e-6), LOGIC, 0.0)
    rail = np.full_like(time, 5.0)
    below = np.zeros_like(time)
    pump = np.zeros_like(time)

    # First burst 4.95 to 5.05 V from 0.1 us, prior mean 5.0 V
    first = (time >= 0.1e-6) & (time < 0.2e-6)
    rail[time < 0.1e-6] = 4.95
    rail[first] = 4.95 + (time[first] - 0.1e-6) / 0.1e-6 * 0.1
    rail[(time >= 0.2e-6) & (time < 1e-6)] = 5.05
    below[first] = LOGIC
    pump[first & (((time - 0.1e-6) % CLOCK_PERIOD) < CLOCK_PERIOD / 2)] = LOGIC

    # Drop to 4.75 V at switch-on, then steps that start `phase` after it
    level = 4.75
    edges = 1e-6 + phase + 0.5e-6 * np.arange(20)
    on = time >= 1e-6
    rail[on] = level
    for edge in edges:
        level = min(level + step, 5.0)
        rail[time >= edge] = level
        trip = (time >= edge - 0.1e-6) & (time < edge)
        below[trip] = LOGIC

    # Load follows the rail through a 50 ns rise
    load = np.where(on & (time < 7.5e-6), rail * np.clip((time - 1e-6) / 50e-9, 0, 1), 0.0)
    power = np.where(below > 0, 2e-3, 0.5e-3)
    return {"time": time, "v(rail)": rail, "v(en)": en, "v(sw)": sw, "v(load)": load,
            "v(xdut.below)": below, "v(xdut.clk)": clock, "v(xdut.pump_clk)": pump, "ptot": power}, edges


@pytest.mark.parametrize("step", [0.080, 0.086])
@pytest.mark.parametrize("phase", [0.1e-6, 0.35e-6])
def test_switchon_recovery_steps(step, phase):
    vectors, edges = switchon_vectors(step, phase)
    figures = measure.measure("switchon", vectors)
    print(step, phase, figures)
    assert figures["prior_mean"] == pytest.approx(5.0, abs=1e-3)
    # 4.85 V is the band's edge; count the steps needed to pass it
    needed = int(np.ceil((4.85 - 4.75) / step - 1e-9))
    expected = edges[needed - 1] - 1e-6
    assert figures["t_recover"] == pytest.approx(expected * 1e6, abs=2e-3)
    assert figures["t_rise"] == pytest.approx(40.0, abs=2.0)


def test_switchon_energy_sign_and_size():
    vectors, _ = switchon_vectors(0.086, 0.1e-6)
    time = vectors["time"]
    # An extra 1 mW for 1 us after switch-on adds 1 nJ over the regulation power
    vectors["ptot"] = vectors["ptot"] + np.where((time >= 1e-6) & (time < 2e-6), 1e-3, 0.0)
    with_pulse = measure.measure("switchon", vectors)["cycle_energy"]
    plain = measure.measure("switchon", switchon_vectors(0.086, 0.1e-6)[0])["cycle_energy"]
    print("energy", plain, with_pulse)
    assert with_pulse - plain == pytest.approx(1.0, abs=0.02)


def test_switchon_never_recovers_fails():
    vectors, _ = switchon_vectors(0.0, 0.1e-6)
    with pytest.raises(measure.MeasureError, match="band"):
        measure.measure("switchon", vectors)


def test_garbled_raw_fails(tmp_path):
    bad = tmp_path / "run.raw"
    bad.write_text("Title: nothing\nNo. Variables: 2\n")
    assert measure.main(["regulate", "--dir", str(tmp_path)]) == 1
    assert measure.main(["regulate", "--dir", str(tmp_path / "absent")]) == 1


def test_command_line_known_answer(tmp_path, capsys):
    vectors = regulate_vectors(0.3e-6)
    write_raw(tmp_path / "run.raw", vectors)
    (tmp_path / "run.sp").write_text("* deck\nxm1 rail v(en) 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n".replace("v(en)", "en"))
    assert measure.main(["regulate", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "rail_mean = 5" in out
    assert "gate_stress = " in out
