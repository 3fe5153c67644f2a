import re

import numpy as np
import pytest

import measure
import replay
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


VDDH = 3.3
RELEASE = 0.3e-6


FLOP_DELAY = 1e-9


def controller(vectors, release=RELEASE):
    """Add the controller's flops and gated clock as the RTL makes them, each 1 ns after its clock edge.

    The release flops rise at the rising edges at `release` less one period and at `release`, the sample
    takes below at each falling edge, pgood sets on the first trip, and the gated clock passes a rising
    edge while the sample and the release are both high.
    """
    time, below = vectors["time"], vectors["v(xdut.below)"] > LOGIC / 2
    rises = np.arange(0.0, time[-1], CLOCK_PERIOD)
    falls = rises + CLOCK_PERIOD / 2
    meta = np.where(time >= release - CLOCK_PERIOD + FLOP_DELAY, LOGIC, 0.0)
    sync = np.where(time >= release + FLOP_DELAY, LOGIC, 0.0)

    def held(edges, values):
        index = np.searchsorted(edges + FLOP_DELAY, time, side="right") - 1
        return np.where(index >= 0, values[np.clip(index, 0, None)], 0.0)

    before = falls - FLOP_DELAY / 2
    sampled = np.interp(before, time, below.astype(float)) > 0.5
    sample = held(falls, np.where(sampled, LOGIC, 0.0))
    tripped = np.maximum.accumulate((np.interp(before, time, sync) > LOGIC / 2) & ~sampled)
    pgood = held(falls, np.where(tripped, LOGIC, 0.0))
    enabled = (np.interp(rises - FLOP_DELAY / 2, time, sample) > LOGIC / 2) & (rises > release)
    gate = held(rises - FLOP_DELAY, np.where(enabled, 1.0, 0.0))
    clock = np.interp(time - FLOP_DELAY / 2, time, vectors["v(xdut.clk)"])
    vectors.update({"v(xdut.xctrl.release_meta)": meta, "v(xdut.xctrl.release_sync)": sync,
                    "v(xdut.xctrl.below_sample)": sample, "v(pgood)": pgood, "v(xdut.pump_clk)": clock * gate,
                    "v(xdut.discharge)": np.zeros_like(time)})
    return vectors


def replayed(vectors):
    """Vectors with all 16 flops as the replay of bb_ctrl makes them, and the gated clock that follows them.

    The level code is held at 00 where the vectors have none.
    """
    time = vectors["time"]
    vectors = dict(vectors)
    for name in ("v(sel0)", "v(sel1)"):
        vectors.setdefault(name, np.zeros_like(time))
    vectors = replay.ideal_vectors(vectors, delay=FLOP_DELAY)
    rises = np.arange(0.0, time[-1], CLOCK_PERIOD)
    enabled = (np.interp(rises - FLOP_DELAY / 2, time, vectors["v(xdut.xctrl.below_sample)"]) > LOGIC / 2) & \
        (np.interp(rises - FLOP_DELAY / 2, time, vectors["v(xdut.xctrl.release_sync)"]) > LOGIC / 2)
    index = np.searchsorted(rises - FLOP_DELAY, time, side="right") - 1
    gate = np.where(index >= 0, enabled[np.clip(index, 0, None)], False)
    clock = np.interp(time - FLOP_DELAY / 2, time, vectors["v(xdut.clk)"])
    vectors["v(xdut.pump_clk)"] = clock * gate
    return vectors


def supply(time):
    """VDD ramping up in 100 ns."""
    return LOGIC * np.clip(time / 100e-9, 0.0, 1.0)


def phases(time, residue=0.0, undershoot_a=0.0, undershoot_b=0.0):
    """Phase A high in the first half of each clock period, phase B high in the second, with 5 ns gaps.

    Phase A falls to `residue` V and reaches ground only 5 ns after B starts to rise. Each phase dips to its
    undershoot for 1 ns in one cycle, and B bumps to 60% of VDD for 2 ns after every fall, which is no rise.
    """
    cycle = time % CLOCK_PERIOD
    gap = 5e-9
    half = CLOCK_PERIOD / 2
    phase_a = np.where(cycle < half - gap, VDDH, 0.0)
    phase_a = np.where((cycle >= half - gap) & (cycle < half + gap), residue, phase_a)
    phase_b = np.where((cycle >= half) & (cycle < CLOCK_PERIOD - gap), LOGIC, 0.0)
    phase_b = np.where((cycle >= 2e-9) & (cycle < 4e-9), 0.6 * LOGIC, phase_b)
    dip = (time > 1.0e-6) & (time < 1.001e-6)
    phase_a = np.where(dip, undershoot_a, phase_a)
    phase_b = np.where(dip, undershoot_b, phase_b)
    return phase_a, phase_b


def startup_vectors(trip_at=3.2e-6, settle=5.0):
    time, clock = base(6.5e-6)
    en = np.where(time >= 0.2e-6, LOGIC, 0.0)
    rail = np.clip((time - 0.2e-6) / 3e-6, 0.0, 1.0) * settle
    below = np.where((time >= 0.2e-6) & (time < trip_at), LOGIC, 0.0)
    phase_a, phase_b = phases(time)
    return controller({"time": time, "v(rail)": rail, "v(en)": en, "v(xdut.below)": below, "v(xdut.clk)": clock,
                       "v(xdut.xpump.phase_a)": phase_a, "v(xdut.xpump.phase_b)": phase_b,
                       "v(vdd)": supply(time), "v(vddh)": np.full_like(time, VDDH)})


def test_startup_plateau():
    figures = measure.measure("startup", startup_vectors())
    print(figures)
    assert figures["t_rail"] == pytest.approx(3e6 * 4.75 / 5.0 * 1e-6, abs=2e-3)
    assert figures["rail_settled"] == pytest.approx(5.0, abs=1e-6)


def test_startup_sawtooth_average():
    vectors = startup_vectors()
    time = vectors["time"]
    rail, below = sawtooth(time, 3.5e-6, 1.5e-6, 4.90, 5.10, 0.2e-6)
    late = time >= 3.5e-6
    vectors["v(rail)"] = np.where(late, rail, vectors["v(rail)"])
    vectors["v(xdut.below)"] = np.where(late, below, vectors["v(xdut.below)"])
    figures = measure.measure("startup", controller(vectors))
    print(figures)
    # 5 to 6.5 us is exactly one period, whose two linear segments both average 5.0 V
    assert figures["rail_settled"] == pytest.approx(5.0, abs=1e-3)


def test_startup_trip_after_five_us_fails():
    with pytest.raises(measure.MeasureError, match="before 5 us"):
        measure.measure("startup", startup_vectors(trip_at=5.2e-6))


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
    return controller({"time": time, "v(rail)": rail, "v(en)": en, "v(xdut.below)": below,
                       "v(xdut.clk)": clock, "ptot": power, "v(vdd)": supply(time)})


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
        measure.measure("regulate", controller(vectors))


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

    # First burst 4.95 to 5.05 V from 0.1 us, prior mean 5.0 V
    # below is high from 0.05 us, so the gated clock passes the edges at 0.1 and 0.15 us.
    first = (time >= 0.1e-6) & (time < 0.2e-6)
    rail[time < 0.1e-6] = 4.95
    rail[first] = 4.95 + (time[first] - 0.1e-6) / 0.1e-6 * 0.1
    rail[(time >= 0.2e-6) & (time < 1e-6)] = 5.05
    below[(time >= 0.05e-6) & (time < 0.15e-6)] = LOGIC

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
    vectors = {"time": time, "v(rail)": rail, "v(en)": en, "v(sw0)": sw, "v(load0)": load,
               "v(xdut.below)": below, "v(xdut.clk)": clock, "ptot": power, "v(vdd)": supply(time)}
    return controller(vectors, release=50e-9), edges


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


def controller_run(vectors):
    return measure.Run(vectors, ("en", "clock", "below", "vdd", *measure.CONTROLLER))


@pytest.mark.parametrize("cut", [1.5e-9, 3e-9])
def test_flop_change_after_the_last_edge_passes(cut):
    """A run that stops within the flop window of a clock edge keeps the change that follows that edge."""
    vectors = regulate_vectors(0.3e-6)
    time = vectors["time"]
    sample = vectors["v(xdut.xctrl.below_sample)"]
    changes = measure.crossings(time, sample, LOGIC / 2, rising=True)
    stop = float(changes[changes > 1e-6][0]) + cut
    kept = time <= stop
    run = controller_run({name: np.asarray(values)[kept] for name, values in vectors.items()})
    assert measure.check_controller(run) == pytest.approx(RELEASE + FLOP_DELAY, abs=STEP)


def test_release_that_holds_passes():
    vectors = regulate_vectors(0.3e-6)
    assert measure.check_controller(controller_run(vectors)) == pytest.approx(RELEASE + FLOP_DELAY, abs=STEP)


@pytest.mark.parametrize("bench", ["startup", "regulate", "switchon"])
def test_release_that_drops_once_voids_the_run(bench):
    vectors = {"startup": startup_vectors(), "regulate": regulate_vectors(0.3e-6),
               "switchon": switchon_vectors(0.086, 0.1e-6)[0]}[bench]
    time = vectors["time"]
    drop = (time > 2.10e-6) & (time < 2.15e-6)
    vectors["v(xdut.xctrl.release_sync)"] = np.where(drop, 0.0, vectors["v(xdut.xctrl.release_sync)"])
    with pytest.raises(measure.MeasureError, match=r"fell 1 times .*\(at 2\.(099|10\d) us\)"):
        measure.measure(bench, vectors)


def test_release_fall_with_en_low_is_a_reset():
    vectors = regulate_vectors(0.3e-6)
    time = vectors["time"]
    low = (time > 3e-6) & (time < 3.5e-6)
    vectors["v(en)"] = np.where(low, 0.0, vectors["v(en)"])
    vectors["v(xdut.xctrl.release_sync)"] = np.where(low | ((time >= 3.5e-6) & (time < 3.6e-6)), 0.0,
                                                     vectors["v(xdut.xctrl.release_sync)"])
    assert measure.check_controller(controller_run(vectors)) == pytest.approx(RELEASE + FLOP_DELAY, abs=STEP)


def test_release_glitch_while_the_supply_ramps_is_power_up():
    vectors = regulate_vectors(0.3e-6)
    time = vectors["time"]
    # The synchroniser floats halfway up with VDD, falls at the first clock edge and is released two edges later
    glitch = (time > 60e-9) & (time < 96e-9)
    vectors["v(xdut.xctrl.release_sync)"] = np.where(glitch, 0.55 * LOGIC, vectors["v(xdut.xctrl.release_sync)"])
    assert measure.check_controller(controller_run(vectors)) == pytest.approx(RELEASE + FLOP_DELAY, abs=STEP)
    measure.measure("regulate", vectors)


def test_release_high_from_power_up_is_released():
    vectors = regulate_vectors(0.3e-6)
    time = vectors["time"]
    vectors["v(xdut.xctrl.release_sync)"] = supply(time)
    run = controller_run(vectors)
    released, flips = measure.release_flips(run.time, run.release_sync, run.en, run.vdd, run.logic)
    assert released == pytest.approx(95e-9, abs=STEP)
    assert flips.size == 0
    vectors["v(xdut.xctrl.release_sync)"] = np.where((time > 4e-6) & (time < 4.05e-6), 0.0, supply(time))
    with pytest.raises(measure.MeasureError, match=r"fell 1 times .*\(at (3\.999|4\.000) us\)"):
        measure.measure("regulate", vectors)


def changed(vectors, name, start, stop, value):
    time = vectors["time"]
    vectors[name] = np.where((time >= start) & (time < stop), value, vectors[name])
    return vectors


@pytest.mark.parametrize("name, start, stop, value, message", [
    ("v(xdut.xctrl.below_sample)", 2.400e-6, 2.410e-6, 0.0, r"below_sample changed away from its clock edge at 2\.400"),
    ("v(xdut.xctrl.below_sample)", 2.3255e-6, 2.376e-6, 0.0, r"below_sample differs from below at its clock edge at 2\.325"),
    ("v(xdut.pump_clk)", 3.0005e-6, 3.025e-6, LOGIC, r"passed with the gate disabled at (2\.999|3\.000)"),
    ("v(xdut.pump_clk)", 2.400e-6, 2.425e-6, 0.0, r"pump clock edge dropped at 2\.400"),
    ("v(xdut.pump_clk)", 2.423e-6, 2.426e-6, 0.0, r"pump_clk fall changed away from its clock edge at 2\.42[23]"),
    ("v(pgood)", 4.0e-6, 4.02e-6, 0.0, r"pgood changed away from its clock edge at 4\.000"),
])
def test_controller_fault_voids_the_run(name, start, stop, value, message):
    vectors = changed(regulate_vectors(0.3e-6), name, start, stop, value)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure("regulate", vectors)


@pytest.mark.parametrize("bench, vectors", [
    ("startup", lambda: startup_vectors()),
    ("regulate", lambda: regulate_vectors(0.3e-6)),
    ("switchon", lambda: switchon_vectors(0.086, 0.1e-6)[0]),
    ("outputs", lambda: outputs_vectors()),
])
def test_discharge_at_one_code_voids_the_run(bench, vectors):
    vectors = changed(vectors(), "v(xdut.discharge)", 2.0e-6, 2.1e-6, LOGIC)
    with pytest.raises(measure.MeasureError, match=r"discharge rose at 2\.000 us with the code held"):
        measure.measure(bench, vectors)


def test_discharge_before_the_release_passes():
    plain = measure.measure("regulate", regulate_vectors(0.3e-6))
    vectors = changed(regulate_vectors(0.3e-6), "v(xdut.discharge)", 0.05e-6, 0.1e-6, LOGIC)
    assert measure.measure("regulate", vectors) == plain


def test_discharge_missing_vector_fails():
    vectors = regulate_vectors(0.3e-6)
    del vectors["v(xdut.discharge)"]
    with pytest.raises(measure.MeasureError, match=re.escape("v(xdut.discharge)")):
        measure.measure("regulate", vectors)


@pytest.mark.parametrize("name", ["v(xdut.xctrl.below_sample)", "v(xdut.xctrl.release_meta)", "v(pgood)",
                                  "v(xdut.pump_clk)"])
def test_controller_missing_vector_fails(name):
    vectors = regulate_vectors(0.3e-6)
    del vectors[name]
    with pytest.raises(measure.MeasureError, match=re.escape(name)):
        measure.measure("regulate", vectors)


def test_release_missing_vector_fails():
    vectors = regulate_vectors(0.3e-6)
    del vectors["v(xdut.xctrl.release_sync)"]
    with pytest.raises(measure.MeasureError, match="release_sync"):
        measure.measure("regulate", vectors)


def test_release_never_rising_fails():
    vectors = regulate_vectors(0.3e-6)
    vectors["v(xdut.xctrl.release_sync)"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.measure("regulate", vectors)


@pytest.mark.parametrize("undershoot_a, undershoot_b", [(-0.2, -0.5), (-0.5, -0.2)])
def test_phase_figures_known_answer(undershoot_a, undershoot_b):
    time, _ = base(2e-6)
    phase_a, phase_b = phases(time, residue=0.33, undershoot_a=undershoot_a, undershoot_b=undershoot_b)
    vectors = {"time": time, "v(xpump.phase_a)": phase_a, "v(xpump.phase_b)": phase_b,
               "v(vdd)": np.full_like(time, LOGIC), "v(vddh)": np.full_like(time, VDDH)}
    figures = measure.measure("pump", vectors)
    print(figures)
    assert figures["phase_undershoot"] == pytest.approx(-0.5, abs=1e-9)
    # Phase B starts to rise while A still sits at 0.33 V, 10% of VDDH; the 60% bumps are no rise
    assert figures["phase_a_residue_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["phase_b_rises"] == 39


def test_phase_figures_in_startup():
    vectors = startup_vectors()
    figures = measure.measure("startup", vectors)
    assert figures["phase_undershoot"] == pytest.approx(0.0, abs=1e-9)
    assert figures["phase_a_residue_pct"] == pytest.approx(0.0, abs=1e-9)


def test_phase_b_never_rising_fails():
    time, _ = base(1e-6)
    vectors = {"time": time, "v(xpump.phase_a)": np.zeros_like(time), "v(xpump.phase_b)": np.zeros_like(time),
               "v(vdd)": np.full_like(time, LOGIC), "v(vddh)": np.full_like(time, VDDH)}
    with pytest.raises(measure.MeasureError, match="full rise"):
        measure.measure("pump", vectors)


def test_pump_missing_phase_fails():
    time, _ = base(1e-6)
    vectors = {"time": time, "v(xpump.phase_a)": np.zeros_like(time),
               "v(vdd)": np.full_like(time, LOGIC), "v(vddh)": np.full_like(time, VDDH)}
    with pytest.raises(measure.MeasureError, match="phase_b"):
        measure.measure("pump", vectors)


def test_garbled_raw_fails(tmp_path):
    bad = tmp_path / "run.raw"
    bad.write_text("Title: nothing\nNo. Variables: 2\n")
    assert measure.main(["regulate", "--dir", str(tmp_path)]) == 1
    assert measure.main(["regulate", "--dir", str(tmp_path / "absent")]) == 1


def test_command_line_known_answer(tmp_path, capsys):
    vectors = replayed(regulate_vectors(0.3e-6))
    vectors["v(vddh)"] = np.full_like(vectors["time"], VDDH)
    write_raw(tmp_path / "run.raw", vectors)
    (tmp_path / "run.sp").write_text("* deck\nxm1 rail v(en) 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n".replace("v(en)", "en"))
    assert measure.main(["regulate", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "rail_mean = 5" in out
    assert "gate_stress = " in out
    assert "junction_forward = 0.0000" in out


# Five outputs
# Bursts of 0.2 us every 0.5 us from 0.1 us; the rail sits at 4.95 V for the first 0.1 us of each burst, so
# the first pump edge sees 4.95 V and the peak is 5.05 V, a prior mean of 5.0 V.
OTHERS_ON, FIRST_ON, ALL_OFF, ALL_ON = 0.5e-6, 3.0e-6, 5.0e-6, 5.5e-6
# Each recovery ends as a burst ends, so the trip that ends it starts a whole skip period
RECOVERIES = {OTHERS_ON: (0.6, 1.3e-6), FIRST_ON: (0.5, 1.3e-6), ALL_ON: (0.8, 1.8e-6)}
FAST_SLOPE = 0.05e9
FALL_TIME = 50e-9


def output_commands(time):
    """Output 0 on at 3 us, outputs 1 to 4 on at 0.5 us, all five off at 5 us and on again at 5.5 us."""
    on0 = ((time >= FIRST_ON) & (time < ALL_OFF)) | (time >= ALL_ON)
    others = ((time >= OTHERS_ON) & (time < ALL_OFF)) | (time >= ALL_ON)
    return [on0] + [others] * 4


def output_rail(time):
    phase = (time - 0.1e-6) % 0.5e-6
    rail = np.where(phase < 0.1e-6, 4.95, 4.95 + (phase - 0.1e-6) / 0.1e-6 * 0.1)
    rail = np.where(phase >= 0.2e-6, 5.05 - (phase - 0.2e-6) / 0.3e-6 * 0.1, rail)
    below = np.where(phase < 0.2e-6, LOGIC, 0.0)

    # Each switch-on drops the rail by its deficit, which the pump takes back linearly
    for start, (deficit, length) in RECOVERIES.items():
        inside = (time >= start) & (time < start + length)
        rail = np.where(inside, 5.0 - deficit * (1 - (time - start) / length), rail)
        below = np.where(inside, LOGIC, below)
    return rail, below


def output_load(time, rail, command, slope):
    """Load ramping at slope up to the rail while on, falling to 0 V in 50 ns when off."""
    load = np.zeros_like(time)
    edges = np.nonzero(np.diff(command.astype(int)))[0] + 1
    bounds = np.concatenate(([0], edges, [time.size]))
    for first, last in zip(bounds[:-1], bounds[1:]):
        span = slice(first, last)
        since = time[span] - time[first]
        if command[first]:
            load[span] = np.minimum(slope * since, rail[span])
        elif first > 0:
            load[span] = np.clip(rail[first] * (1 - since / FALL_TIME), 0.0, None)
    return load


def outputs_vectors(slopes=None, base_power=1e-3):
    time, clock = base(10e-6)
    slopes = slopes or [FAST_SLOPE] * 5
    rail, below = output_rail(time)
    vectors = {"time": time, "v(rail)": rail, "v(en)": np.full_like(time, LOGIC), "v(xdut.below)": below,
               "v(xdut.clk)": clock, "ptot": base_power + np.where(below > 0, 2e-3, 0.0), "v(vdd)": supply(time)}
    for index, command in enumerate(output_commands(time)):
        vectors[f"v(sw{index})"] = np.where(command, LOGIC, 0.0)
        vectors[f"v(load{index})"] = output_load(time, rail, command, slopes[index])
    return controller(vectors, release=50e-9)


def bump(vectors, index, when, height):
    """Triangle of 10 ns on one load."""
    time = vectors["time"]
    name = f"v(load{index})"
    vectors[name] = vectors[name] + height * np.clip(1 - np.abs(time - when) / 5e-9, 0.0, None)
    return vectors


def test_outputs_known_answers():
    figures = measure.measure("outputs", outputs_vectors())
    print(figures)
    assert figures["prior_mean0"] == pytest.approx(5.0, abs=1e-3)
    assert figures["prior_mean5"] == pytest.approx(5.0, abs=1e-3)
    # Back in the 0.15 V band once the deficit has shrunk to 0.15 V
    assert figures["t_recover0"] == pytest.approx((1 - 0.15 / 0.5) * 1.3, abs=2e-3)
    assert figures["t_recover5"] == pytest.approx((1 - 0.15 / 0.8) * 1.8, abs=2e-3)
    # 10 to 90% of the load 1 us after its command, which then follows the recovering rail
    high = 5.0 - 0.5 * (1 - 1.0 / 1.3)
    assert figures["t_rise0"] == pytest.approx(0.8 * high / FAST_SLOPE * 1e9, abs=0.5)
    # Fast loads follow the rail, which passes 4.5 V at 0.675 us
    assert figures["t_rise5_max"] == pytest.approx(675.0, abs=1.5)
    assert figures["off_max"] == pytest.approx(0.0, abs=1e-9)
    assert figures["wrong_outputs"] == 0


@pytest.mark.parametrize("slow, other", [(1, 3), (3, 1)])
def test_outputs_slowest_rise_is_taken(slow, other):
    slopes = [FAST_SLOPE] * 5
    slopes[slow] = 4.5 / 900e-9
    slopes[other] = 4.5 / 820e-9
    figures = measure.measure("outputs", outputs_vectors(slopes))
    print(slow, figures)
    assert figures["t_rise5_max"] == pytest.approx(900.0, abs=1.5)


@pytest.mark.parametrize("early, late", [(0.05, 0.08), (0.08, 0.05)])
def test_outputs_off_max_takes_the_worst_judged_window(early, late):
    vectors = outputs_vectors()
    bump(vectors, 0, 1.0e-6, early)
    bump(vectors, 3, 5.3e-6, late)
    # Inside the settling times, so not judged
    bump(vectors, 2, 5.1e-6, 0.5)
    bump(vectors, 4, 0.2e-6, 0.5)
    figures = measure.measure("outputs", vectors)
    print(figures)
    assert figures["off_max"] == pytest.approx(0.08, abs=1e-3)
    assert figures["wrong_outputs"] == 0


def test_outputs_wrong_outputs_are_counted():
    vectors = outputs_vectors()
    time = vectors["time"]

    # Output 2 stays on through the all-off interval, output 4 sags to 85% of the rail at the end
    stuck = (time >= ALL_OFF) & (time < ALL_ON)
    vectors["v(load2)"] = np.where(stuck, vectors["v(rail)"], vectors["v(load2)"])
    vectors["v(load4)"] = np.where(time > 9.5e-6, 0.85 * vectors["v(rail)"], vectors["v(load4)"])
    figures = measure.measure("outputs", vectors)
    print(figures)
    assert figures["wrong_outputs"] == 2
    assert figures["off_max"] > 4.9


def test_outputs_off_output_above_its_low_level_is_wrong():
    vectors = outputs_vectors()
    time = vectors["time"]
    # 0.2 V is above 10% of VDD at the sample 20 ns before output 0 switches on
    vectors["v(load0)"] = np.where((time > 2.9e-6) & (time < FIRST_ON), 0.2, vectors["v(load0)"])
    assert measure.measure("outputs", vectors)["wrong_outputs"] == 1
    vectors["v(load0)"] = np.where((time > 2.9e-6) & (time < FIRST_ON), 0.15, vectors["v(load0)"])
    assert measure.measure("outputs", vectors)["wrong_outputs"] == 0


def test_outputs_power_terms():
    plain = measure.measure("outputs", outputs_vectors())
    print(plain)
    # Whole skip periods of 0.5 us with 2 mW more for 0.2 us of each
    assert plain["regulation5"] == pytest.approx(1.8, abs=3e-3)
    assert plain["power5"] == pytest.approx(plain["regulation5"] + plain["cycle_energy5"] * 1e-9 * 10e3 * 1e3,
                                            rel=1e-9)

    # 10 mW more for 1 us in the recovery adds 10 nJ, so 0.1 mW at 10 kHz
    vectors = outputs_vectors()
    time = vectors["time"]
    vectors["ptot"] = vectors["ptot"] + np.where((time >= 5.6e-6) & (time < 6.6e-6), 10e-3, 0.0)
    pulse = measure.measure("outputs", vectors)
    assert pulse["cycle_energy5"] - plain["cycle_energy5"] == pytest.approx(10.0, abs=0.01)
    assert pulse["power5"] - plain["power5"] == pytest.approx(0.1, abs=1e-4)

    # 1 mW more throughout adds 1 mW of regulation and 0.5 nJ for the 0.5 us with all five off
    raised = measure.measure("outputs", outputs_vectors(base_power=2e-3))
    assert raised["regulation5"] - plain["regulation5"] == pytest.approx(1.0, abs=1e-6)
    assert raised["cycle_energy5"] - plain["cycle_energy5"] == pytest.approx(0.5, abs=1e-3)


def test_outputs_never_recovering_fails():
    vectors = outputs_vectors()
    # The rail regulates 0.2 V low after the all-five recovery
    vectors["v(rail)"] = np.where(vectors["time"] >= 7.3e-6, vectors["v(rail)"] - 0.2, vectors["v(rail)"])
    with pytest.raises(measure.MeasureError, match="band"):
        measure.measure("outputs", vectors)


def test_outputs_without_the_all_five_switch_on_fails():
    vectors = outputs_vectors()
    vectors["v(sw4)"] = np.where(vectors["time"] >= OTHERS_ON, LOGIC, 0.0)
    with pytest.raises(measure.MeasureError, match="all five"):
        measure.measure("outputs", vectors)


@pytest.mark.parametrize("name", ["v(load3)", "v(sw2)", "v(xdut.pump_clk)", "ptot"])
def test_outputs_missing_vector_fails(name):
    vectors = outputs_vectors()
    del vectors[name]
    with pytest.raises(measure.MeasureError, match=re.escape(name)):
        measure.measure("outputs", vectors)


def test_outputs_garbled_raw_fails(tmp_path):
    vectors = outputs_vectors()
    write_raw(tmp_path / "run.raw", vectors)
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[: len(data) // 2])
    assert measure.main(["outputs", "--dir", str(tmp_path)]) == 1


def test_outputs_command_line(tmp_path, capsys):
    vectors = replayed(outputs_vectors())
    vectors["v(vddh)"] = np.full_like(vectors["time"], VDDH)
    write_raw(tmp_path / "run.raw", vectors)
    (tmp_path / "run.sp").write_text("* deck\nxm1 rail en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert measure.main(["outputs", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    for name in ("t_rise0", "t_recover0", "t_recover5", "t_rise5_max", "off_max", "wrong_outputs", "power5",
                 "gate_stress", "drain_stress", "junction_forward"):
        assert re.search(rf"^{name} = [-0-9.e]+$", out, re.M), name


# Rail levels and code steps
# Codes 00, 11 and 00 from 0, 2 and 5.5 us, the sequence of benches/modes.sp
CODES = ((0.0, 0b00), (2.0e-6, 0b11), (5.5e-6, 0b00))
LEVEL = {0b00: 5.0, 0b01: 4.5, 0b10: 4.0, 0b11: 3.5}
# Each level's mean offset in %, its ripple in V, and the ramp time to it from the level before
LEVEL_SHAPE = {0b00: (0.4, 0.08, 1.2e-6), 0b11: (1.0, 0.12, 1.0e-6), 0b01: (-0.5, 0.10, 0.5e-6),
               0b10: (2.0, 0.14, 0.5e-6)}
# Rail sink pulses after the step down, as (start, stop)
SINK = ((2.0e-6, 2.6e-6), (3.05e-6, 3.1e-6))


def level_vectors(codes=CODES, shape=None, sink=SINK, stop=8e-6):
    """Rail that ramps to each code's level and then bursts every 0.5 us, with the rail sink's pulses."""
    shape = shape or LEVEL_SHAPE
    time, clock = base(stop)
    rail = np.full_like(time, 5.0)
    below = np.zeros_like(time)
    sel0 = np.zeros_like(time)
    sel1 = np.zeros_like(time)
    previous = LEVEL[codes[0][1]] * (1 + shape[codes[0][1]][0] / 100)
    ends = [start for start, _ in codes[1:]] + [time[-1] + STEP]
    for (start, code), end in zip(codes, ends):
        offset, ripple, ramp = shape[code]
        centre = LEVEL[code] * (1 + offset / 100)
        inside = (time >= start) & (time < end)
        sel0 = np.where(inside, LOGIC * (code & 1), sel0)
        sel1 = np.where(inside, LOGIC * (code >> 1), sel1)

        # Ramp from the last level, then a sawtooth of bursts every 0.5 us
        ramping = inside & (time < start + ramp) if start > 0 else np.zeros_like(inside)
        rail = np.where(ramping, previous + (centre - previous) * (time - start) / ramp, rail)
        below = np.where(ramping, LOGIC if centre > previous else 0.0, below)
        teeth, bursts = sawtooth(time, start + (ramp if start > 0 else 0.1e-6), 0.5e-6, centre - ripple / 2,
                                 centre + ripple / 2, 0.1e-6)
        settled = inside & ~ramping
        if start == 0:
            settled = settled & (time >= 0.1e-6)
            rail = np.where(inside & (time < 0.1e-6), centre, rail)
        rail = np.where(settled, teeth, rail)
        below = np.where(settled, bursts, below)
        previous = centre
    discharge = np.zeros_like(time)
    for first, last in sink:
        discharge = np.where((time >= first) & (time < last), LOGIC, discharge)
    vectors = {"time": time, "v(rail)": rail, "v(en)": np.full_like(time, LOGIC), "v(xdut.below)": below,
               "v(xdut.clk)": clock, "v(vdd)": supply(time), "v(sel0)": sel0, "v(sel1)": sel1}
    vectors = controller(vectors, release=50e-9)
    vectors["v(xdut.discharge)"] = discharge
    return vectors


def modes_vectors(**keywords):
    return level_vectors(**keywords)


def test_modes_known_answers():
    figures = measure.measure("modes", modes_vectors())
    print(figures)
    for code, name in ((0b00, "5v0"), (0b11, "3v5")):
        offset, ripple, _ = LEVEL_SHAPE[code]
        assert figures[f"mean_pct_{name}"] == pytest.approx(offset, abs=0.01)
        assert figures[f"ripple_{name}"] == pytest.approx(ripple, abs=2e-3)
    # Linear ramps from 5.02 to 3.535 V in 1 us and back in 1.2 us, into the 5% bands
    assert figures["t_down"] == pytest.approx((5.02 - 3.675) / (5.02 - 3.535), abs=2e-3)
    assert figures["t_up"] == pytest.approx((4.75 - 3.535) / (5.02 - 3.535) * 1.2, abs=2e-3)
    # The 3.5 V window starts at the sink's last pulse, 1.1 us after the step, so it holds the trips from 3.2 us
    assert figures["periods_3v5"] == 4


def test_modes_window_starts_after_the_last_sink_pulse():
    early = measure.measure("modes", modes_vectors(sink=((2.0e-6, 2.6e-6),)))
    late = measure.measure("modes", modes_vectors(sink=((2.0e-6, 2.6e-6), (4.05e-6, 4.1e-6))))
    print(early, late)
    assert early["periods_3v5"] == 4
    assert late["periods_3v5"] == 2


def test_modes_sink_running_at_the_step_fails():
    with pytest.raises(measure.MeasureError, match="sink still runs"):
        measure.measure("modes", modes_vectors(sink=((2.0e-6, 2.6e-6), (5.4e-6, 5.6e-6))))


def test_modes_one_period_after_the_sink_fails():
    with pytest.raises(measure.MeasureError, match="1 whole skip period .* 2 are needed"):
        measure.measure("modes", modes_vectors(sink=((2.0e-6, 2.6e-6), (4.55e-6, 4.6e-6))))


@pytest.mark.parametrize("late", [False, True])
def test_modes_settle_takes_the_last_exit(late):
    vectors = modes_vectors()
    time = vectors["time"]
    # A 10 ns spike out of the 3.5 V band, 0.5 or 2.0 us after the step
    when = 2.0e-6 + (2.0e-6 if late else 0.5e-6)
    spike = np.clip(1 - np.abs(time - when) / 5e-9, 0.0, None)
    vectors["v(rail)"] = vectors["v(rail)"] + 0.5 * spike
    figures = measure.measure("modes", vectors)
    print(late, figures)
    if late:
        assert figures["t_down"] == pytest.approx(2.0, abs=0.01)
    else:
        assert figures["t_down"] == pytest.approx((5.02 - 3.675) / (5.02 - 3.535), abs=2e-3)


def test_modes_level_never_reached_fails():
    shape = dict(LEVEL_SHAPE)
    shape[0b11] = (8.0, 0.12, 1.0e-6)
    with pytest.raises(measure.MeasureError, match="within 5% of 3.50 V"):
        measure.measure("modes", modes_vectors(shape=shape))


@pytest.mark.parametrize("codes", [
    ((0.0, 0b00), (2.0e-6, 0b01), (5.5e-6, 0b00)),
    ((0.0, 0b00), (2.0e-6, 0b11)),
    ((0.0, 0b00), (2.0e-6, 0b11), (5.5e-6, 0b00), (7.0e-6, 0b11)),
])
def test_modes_other_sequences_fail(codes):
    with pytest.raises(measure.MeasureError, match="step to 11 and step back to 00"):
        measure.measure("modes", modes_vectors(codes=codes))


@pytest.mark.parametrize("code, name", [(0b01, "4v5"), (0b10, "4v0")])
def test_level_known_answers(code, name):
    vectors = level_vectors(codes=((0.0, code),), sink=((0.2e-6, 0.3e-6), (0.8e-6, 0.85e-6)), stop=3e-6)
    figures = measure.measure("level", vectors)
    print(figures)
    offset, ripple, _ = LEVEL_SHAPE[code]
    assert figures["code"] == code
    assert figures[f"mean_pct_{name}"] == pytest.approx(offset, abs=0.01)
    assert figures[f"ripple_{name}"] == pytest.approx(ripple, abs=2e-3)
    # Trips at 1.3, 1.8 and 2.3 us after the sink's last pulse at 0.85 us; 2.8 us is the last
    assert figures[f"periods_{name}"] == 3


def test_level_code_change_fails():
    vectors = level_vectors(codes=((0.0, 0b01), (1.5e-6, 0b10)), sink=(), stop=3e-6)
    with pytest.raises(measure.MeasureError, match="code changes"):
        measure.measure("level", vectors)


def test_level_sink_too_late_fails():
    vectors = level_vectors(codes=((0.0, 0b01),), sink=((2.0e-6, 2.1e-6),), stop=3e-6)
    with pytest.raises(measure.MeasureError, match="2 are needed"):
        measure.measure("level", vectors)


@pytest.mark.parametrize("name", ["v(sel1)", "v(xdut.discharge)"])
def test_modes_missing_vector_fails(name):
    vectors = modes_vectors()
    del vectors[name]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure("modes", vectors)


# Controller replay in the command line
@pytest.mark.parametrize("bench, vectors", [
    ("regulate", lambda: regulate_vectors(0.3e-6)),
    ("modes", lambda: modes_vectors()),
])
def test_replayed_run_passes(bench, vectors):
    vectors = replayed(vectors())
    assert measure.measure_run(bench, vectors) == measure.measure(bench, vectors)


@pytest.mark.parametrize("name", ["v(xdut.xctrl.settle_count3)", "v(xdut.xctrl.code_meta1)"])
def test_flop_flip_voids_the_run(name):
    vectors = replayed(regulate_vectors(0.3e-6))
    vectors = changed(vectors, name, 2.41e-6, 2.43e-6, LOGIC)
    with pytest.raises(measure.MeasureError, match=r"controller flop faults .*" + name[13:-1]):
        measure.measure_run("regulate", vectors)


def test_flop_flip_in_the_last_window_voids_the_run():
    vectors = replayed(regulate_vectors(0.3e-6))
    # Stop 15 ns after the last falling edge, with a flip 8 ns after it
    kept = vectors["time"] <= 5.99e-6
    vectors = {name: np.asarray(values)[kept] for name, values in vectors.items()}
    vectors = changed(vectors, "v(xdut.xctrl.code_applied0)", 5.983e-6, 7e-6, LOGIC)
    with pytest.raises(measure.MeasureError, match="code_applied0 .* 1 where the replay gives 0 at the end of the run"):
        measure.measure_run("regulate", vectors)


def test_replay_without_a_flop_vector_fails():
    vectors = replayed(regulate_vectors(0.3e-6))
    del vectors["v(xdut.xctrl.settle_count4)"]
    with pytest.raises(measure.MeasureError, match=r"settle_count4\) is missing"):
        measure.measure_run("regulate", vectors)


# Staggered commands and an enable-off window
EN_OFF, EN_ON = 1.1e-6, 1.6e-6
STAGGER = {0: (0.2e-6, None), 1: (0.35e-6, 0.95e-6), 2: (0.5e-6, None), 3: (0.65e-6, None), 4: (0.8e-6, None)}


def enable_vectors(follows=None):
    """Outputs switched on 150 ns apart, output 1 off again, and en low from 1.1 to 1.6 us.

    Each load follows its own command, or the command of the output that follows names, while en is high.
    """
    time, clock = base(2.2e-6)
    en = np.where((time >= 0.11e-6) & ((time < EN_OFF) | (time >= EN_ON)), LOGIC, 0.0)
    rail, below = sawtooth(time, 0.1e-6, 0.5e-6, 4.95, 5.05, 0.1e-6)
    vectors = {"time": time, "v(rail)": rail, "v(en)": en, "v(xdut.below)": below, "v(xdut.clk)": clock,
               "v(vdd)": supply(time)}
    follows = follows or {}
    commands = {}
    for index, (on, off) in STAGGER.items():
        commands[index] = (time >= on) & ((time < off) if off else True)
        vectors[f"v(sw{index})"] = np.where(commands[index], LOGIC, 0.0)
    for index in STAGGER:
        driven = commands[follows.get(index, index)] & (en > LOGIC / 2)
        vectors[f"v(load{index})"] = output_load(time, rail, driven, FAST_SLOPE)
    return controller(vectors, release=0.25e-6)


def test_enable_known_answer():
    figures = measure.measure("enable", enable_vectors())
    print(figures)
    assert figures["wrong_outputs"] == 0
    # Before each of the five switch-ons, output 1's switch-off and the second pair of en edges, and at the end;
    # the first rise of en comes while VDD is still under 95%, so it has no sample
    assert figures["state_samples"] == 9


def test_enable_output_left_on_while_en_is_low_is_wrong():
    vectors = enable_vectors()
    time = vectors["time"]
    low = (time >= EN_OFF) & (time < EN_ON)
    vectors["v(load3)"] = np.where(low, vectors["v(rail)"], vectors["v(load3)"])
    assert measure.measure("enable", vectors)["wrong_outputs"] == 1


def test_enable_shared_command_is_wrong():
    # Output 1 wired to output 0's command is on before its own command and stays on after it falls
    assert measure.measure("enable", enable_vectors(follows={1: 0}))["wrong_outputs"] == 1


def test_enable_without_the_off_window_fails():
    vectors = enable_vectors()
    vectors["v(en)"] = np.where(vectors["time"] >= 0.11e-6, LOGIC, 0.0)
    with pytest.raises(measure.MeasureError, match="en never falls"):
        measure.measure("enable", vectors)


def test_enable_missing_vector_fails():
    vectors = enable_vectors()
    del vectors["v(load2)"]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure("enable", vectors)


def test_outputs_before_the_supply_is_up_are_not_judged():
    # Outputs 1 to 4 commanded on as the supply ramps, their loads preset at the rail, output 0 on at 1 us
    time = np.arange(0.0, 2e-6, STEP)
    vectors = {"time": time, "v(vdd)": supply(time), "v(rail)": np.full_like(time, 5.0),
               "v(en)": np.where(time >= 0.11e-6, LOGIC, 0.0)}
    for index in range(measure.OUTPUTS):
        on = time >= (1e-6 if index == 0 else 50e-9)
        vectors[f"v(sw{index})"] = np.where(on, LOGIC, 0.0)
        vectors[f"v(load{index})"] = np.where(on | (index > 0), 5.0, 0.0)
    vectors["v(sw4)"] = np.where(time >= 1.5e-6, 0.0, vectors["v(sw4)"])
    vectors["v(load4)"] = np.where(time >= 1.5e-6, 0.0, vectors["v(load4)"])
    run = measure.Run(vectors, ("rail", "en", "vdd", *(f"load{k}" for k in range(measure.OUTPUTS)),
                                *(f"sw{k}" for k in range(measure.OUTPUTS))))
    events = measure.command_events(run)
    # The event at 50 ns comes with VDD at half its value, so its sample is left out and the samples still hold a
    # mix (before 1 us) and all five on (before 1.5 us), but no sample with all five off
    with pytest.raises(measure.MeasureError, match="lack outputs off"):
        measure.wrong_outputs(run, events)
    vectors["v(sw0)"] = np.where(time >= 1.8e-6, 0.0, vectors["v(sw0)"])
    for index in range(1, 4):
        vectors[f"v(sw{index})"] = np.where(time >= 1.8e-6, 0.0, vectors[f"v(sw{index})"])
    run = measure.Run(vectors, ("rail", "en", "vdd", *(f"load{k}" for k in range(measure.OUTPUTS)),
                                *(f"sw{k}" for k in range(measure.OUTPUTS))))
    wrong, samples = measure.wrong_outputs(run, measure.command_events(run))
    # Samples before 1, 1.5 and 1.8 us and at the end; loads 0 to 3 stay at the rail after their commands fall at
    # 1.8 us, so the end sample finds them wrong
    assert samples == 4
    assert sorted(wrong) == [0, 1, 2, 3]
