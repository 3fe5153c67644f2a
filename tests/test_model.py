import os
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import run as model_run  # noqa: E402

STEP = 1e-9
PERIOD = 50e-9
NAMES = ("time rail load en sw clk below pump_clk pgood release_sync load1 load2 load3 load4 sw1 sw2 sw3 sw4 sel "
         "discharge".split())


def record_file(path, columns):
    """Write a model record as tb_model writes it."""
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in zip(*(columns[name] for name in NAMES)):
            handle.write(" ".join(str(value) for value in row) + "\n")


def startup(t_rail=2e-6, stop=8e-6, skip=1.5e-6, low=4.95, high=5.05, enable=0.1e-6, release=0.25e-6,
            start=0.75):
    """Rail that ramps linearly from en to the top of its band, then jumps to the top at every trip and droops back."""
    time = np.arange(0.0, stop, STEP)
    clock = ((time % PERIOD) < PERIOD / 2).astype(float)
    slope = (4.75 - start) / t_rail
    top = enable + (high - start) / slope
    ramp = start + slope * np.clip(time - enable, 0.0, None)
    phase = (time - top) % skip
    band = high - (high - low) * phase / skip
    rail = np.where(time < top, ramp, band)
    below = np.where(time < top, 1.0, (phase > skip - 100e-9).astype(float))
    zeros = np.zeros_like(time)
    return {
        "time": time, "rail": rail, "load": rail - 0.03, "en": (time >= enable).astype(float),
        "sw": np.ones_like(time), "clk": clock, "below": below, "pump_clk": zeros, "pgood": np.ones_like(time),
        "release_sync": (time >= release).astype(float), "load1": zeros, "load2": zeros, "load3": zeros,
        "load4": zeros, "sw1": zeros, "sw2": zeros, "sw3": zeros, "sw4": zeros, "sel": zeros, "discharge": zeros,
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
    columns = startup(stop=20e-9)
    record_file(tmp_path / "record.txt", columns)
    record = model_run.read_record(str(tmp_path / "record.txt"))
    assert np.allclose(record["rail"], columns["rail"])
    assert np.array_equal(record["clk"], columns["clk"])


def test_record_with_unknown_logic_fails(tmp_path):
    columns = startup(stop=20e-9)
    columns["pgood"] = ["x" if t > 5e-9 else 0 for t in columns["time"]]
    record_file(tmp_path / "record.txt", columns)
    with pytest.raises(model_run.RunError, match="pgood is unknown"):
        model_run.read_record(str(tmp_path / "record.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" ".join(NAMES) + "\n0 4.9 4.9 1\n1e-9 4.9\n2e-9 4.9 4.9 1 1\n")
    with pytest.raises(model_run.RunError, match="garbled"):
        model_run.read_record(str(path))


# Pump line through two points

def test_pump_line_known_answer():
    voc, rout = model_run.pump_line(5.0, 500e-6, 2.5, 1000e-6)
    assert rout == pytest.approx(5e3)
    assert voc == pytest.approx(7.5)


def test_pump_line_passes_through_both_points():
    voc, rout = model_run.pump_line(5.0, 730.5e-6, 2.5, 1271.9e-6)
    assert (voc - 5.0) / rout == pytest.approx(730.5e-6)
    assert (voc - 2.5) / rout == pytest.approx(1271.9e-6)


@pytest.mark.parametrize("points", [
    (2.5, 1000e-6, 5.0, 500e-6),
    (5.0, 1000e-6, 2.5, 500e-6),
    (5.0, 0.0, 2.5, 1000e-6),
    (5.0, float("nan"), 2.5, 1000e-6),
])
def test_pump_line_rejects_swapped_or_garbled_points(points):
    with pytest.raises(model_run.RunError, match="pump fit"):
        model_run.pump_line(*points)


# Start-up and regulation

def test_startup_time_and_mean_of_a_sawtooth():
    figures = model_run.model_settling(startup(t_rail=2e-6))
    assert figures["t_rail"] == pytest.approx(2e-6, abs=2e-9)
    assert figures["rail_mean"] == pytest.approx(5.0, abs=1e-3)
    assert figures["ripple_pp"] == pytest.approx(0.1, abs=1e-3)
    assert figures["skip_periods"] == 3


def test_mean_follows_the_sawtooth_level():
    low = model_run.model_settling(startup(low=4.90, high=4.96))
    high = model_run.model_settling(startup(low=5.04, high=5.10))
    assert low["rail_mean"] == pytest.approx(4.93, abs=1e-3)
    assert high["rail_mean"] == pytest.approx(5.07, abs=1e-3)


def test_trips_before_the_release_are_not_counted():
    early = model_run.model_settling(startup(release=0.25e-6))
    late = model_run.model_settling(startup(release=3.0e-6))
    assert early["skip_periods"] == 3
    assert late["skip_periods"] == 2


def test_no_release_fails():
    columns = startup()
    columns["release_sync"] = np.zeros_like(columns["time"])
    with pytest.raises(model_run.RunError, match="release_sync never rises"):
        model_run.model_settling(columns)


def test_rail_that_never_starts_fails():
    columns = startup()
    columns["rail"] = np.full_like(columns["time"], 0.75)
    with pytest.raises(model_run.measure.MeasureError, match="rail does not rise"):
        model_run.model_settling(columns)


def test_one_trip_after_startup_fails():
    with pytest.raises(model_run.measure.MeasureError, match="two are needed"):
        model_run.model_settling(startup(stop=3.5e-6))


def test_transistor_run_without_controller_nets_fails():
    columns = startup(stop=20e-9)
    vectors = {"time": columns["time"], "v(rail)": columns["rail"], "v(en)": columns["en"]}
    with pytest.raises(model_run.measure.MeasureError, match="missing"):
        model_run.transistor_settling(vectors)


# Model start from the transistors' first pump edge

def pump_run(first_edge):
    """Rail charging at 1 V/us from 0.5 V, en at 0.21 us, and the gated clock from first_edge on."""
    time = np.arange(0.0, 1e-6, STEP)
    clock = ((time % PERIOD) < PERIOD / 2).astype(float) * 1.8
    vectors = {"time": time, "v(rail)": 0.5 + 1e6 * time, "v(en)": np.where(time >= 0.21e-6, 1.8, 0.0),
               "v(xdut.pump_clk)": np.where(time >= first_edge, clock, 0.0)}
    return model_run.measure.Run(vectors, ("rail", "en", "pump_clk"))


@pytest.mark.parametrize("first_edge", [0.3e-6, 0.45e-6])
def test_first_pump_rail_known_answer(first_edge):
    # The clock rises at every multiple of 50 ns, so the first gated edge is first_edge itself
    assert model_run.first_pump_rail(pump_run(first_edge)) == pytest.approx(0.5 + 1e6 * first_edge, abs=2e-3)


def test_first_pump_rail_ignores_edges_before_en():
    run = pump_run(0.0)
    # The clock runs before en, so the first edge after en, at 0.25 us and not 0 us, is the one taken
    assert model_run.first_pump_rail(run) == pytest.approx(0.75, abs=2e-3)


def test_first_pump_rail_without_a_pump_edge_fails():
    with pytest.raises(model_run.measure.MeasureError, match="pump clock does not rise"):
        model_run.first_pump_rail(pump_run(2e-6))


# Errors against the transistors

def test_errors_of_known_figures_in_both_orders():
    transistors = {"t_rail": 2.0e-6, "rail_mean": 4.98}
    slow = model_run.errors({"t_rail": 2.1e-6, "rail_mean": 4.95}, transistors)
    fast = model_run.errors({"t_rail": 1.9e-6, "rail_mean": 5.01}, transistors)
    assert slow["startup_error_pct"] == pytest.approx(5.0)
    assert fast["startup_error_pct"] == pytest.approx(5.0)
    assert slow["rail_error"] == pytest.approx(0.03)
    assert fast["rail_error"] == pytest.approx(0.03)


def test_errors_from_measured_startups():
    model = model_run.model_settling(startup(t_rail=2.2e-6, low=4.96, high=5.06))
    transistors = model_run.model_settling(startup(t_rail=2.0e-6))
    result = model_run.errors(model, transistors)
    assert result["startup_error_pct"] == pytest.approx(10.0, abs=0.2)
    assert result["rail_error"] == pytest.approx(0.01, abs=1e-3)


@pytest.mark.parametrize("model, transistors", [
    ({"t_rail": float("nan"), "rail_mean": 5.0}, {"t_rail": 2e-6, "rail_mean": 5.0}),
    ({"t_rail": 2e-6, "rail_mean": 5.0}, {"t_rail": 0.0, "rail_mean": 5.0}),
])
def test_errors_without_a_figure_fail(model, transistors):
    with pytest.raises(model_run.RunError):
        model_run.errors(model, transistors)


# Record figures

def switching(dips, recover=2e-6, stagger=20e-6):
    """Five outputs each on for 50 us in 100 us, output k from 20 + k * stagger us, the rail dipping by dips[k] at
    its switch-on and returning linearly in `recover` s."""
    time = np.arange(0.0, 300e-6, 10e-9)
    rail = np.full_like(time, 5.0)
    columns = {"time": time, "sel": np.zeros_like(time)}
    for output, dip in enumerate(dips):
        first = 20e-6 + output * stagger
        on = (((time - first) % 100e-6) < 50e-6) & (time >= first)
        columns["sw" if output == 0 else f"sw{output}"] = on.astype(float)
        for edge in np.arange(first, time[-1], 100e-6):
            span = (time >= edge) & (time < edge + recover)
            rail[span] = np.minimum(rail[span], 5.0 - dip * (1 - (time[span] - edge) / recover))
    columns["rail"] = rail
    return columns


def test_record_dip_and_recovery():
    figures = model_run.record_figures(switching([0.3]))
    assert figures["record_switch_ons"] == 3
    assert figures["record_outputs"] == 1
    assert figures["record_dip_max"] == pytest.approx(0.3, abs=1e-3)
    # Back inside 3% (0.15 V) halfway through the linear return
    assert figures["record_recover_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["record_rail_min"] == pytest.approx(4.7, abs=1e-3)


def test_record_of_five_outputs_counts_every_switch_on():
    figures = model_run.record_figures(switching([0.1] * 5))
    # The switch-on at 280 us has no whole 20 us after it
    assert figures["record_outputs"] == 5
    assert figures["record_switch_ons"] == 13
    assert figures["record_dip_max"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("deepest", [0, 3])
def test_record_picks_the_deepest_dip_of_any_output(deepest):
    dips = [0.1] * 5
    dips[deepest] = 0.3
    figures = model_run.record_figures(switching(dips))
    assert figures["record_dip_max"] == pytest.approx(0.3, abs=1e-3)
    assert figures["record_recover_us"] == pytest.approx(1.0, abs=0.02)


def test_record_without_switching_fails():
    columns = switching([0.3])
    columns["sw"] = np.zeros_like(columns["time"])
    with pytest.raises(model_run.RunError, match="never turns on"):
        model_run.record_figures(columns)


def test_record_leaves_out_switch_ons_at_a_level_step():
    columns = switching([0.3])
    columns["sel"] = np.where(columns["time"] >= 115e-6, 3.0, 0.0)
    figures = model_run.record_figures(columns)
    # The switch-on at 120 us falls inside the 10 us after the step at 115 us
    assert figures["record_switch_ons"] == 2


# Divider levels

def trip_runs(dividers=(2.0, 2.5, 3.0, 4.0), trips=(4.95, 4.455, 3.96, 3.465)):
    return {code: {"trip": trip, "r_div_mohm": divider, "delay_fall_ns": 10.0, "delay_rise_ns": 10.0}
            for code, trip, divider in zip(model_run.CODES, trips, dividers)}


def test_each_code_takes_its_own_trip():
    parameters = model_run.level_parameters(trip_runs(), 1e6)
    assert parameters["TRIP"] == 4.95
    assert parameters["TRIP1"] == 4.455
    assert parameters["TRIP2"] == 3.96
    assert parameters["TRIP3"] == 3.465


def test_rail_resistance_swaps_the_divider():
    parameters = model_run.level_parameters(trip_runs(), 1e6)
    # 0.5 uS of the rail's 1 uS is not the divider, and code 11's divider adds 0.25 uS
    assert parameters["R_RAIL"] == 1e6
    assert parameters["R_RAIL1"] == pytest.approx(1 / 0.9e-6)
    assert parameters["R_RAIL2"] == pytest.approx(1 / (0.5e-6 + 1 / 3e6))
    assert parameters["R_RAIL3"] == pytest.approx(1 / 0.75e-6)


def test_missing_trip_for_a_code_fails():
    runs = trip_runs()
    del runs[0b10]
    with pytest.raises(model_run.RunError, match="no trip run for code 10"):
        model_run.level_parameters(runs, 1e6)


def test_trip_without_divider_resistance_fails():
    runs = trip_runs()
    del runs[0b11]["r_div_mohm"]
    with pytest.raises(model_run.RunError, match="code 11: r_div_mohm"):
        model_run.level_parameters(runs, 1e6)


def test_divider_just_above_the_whole_rail_leaves_no_rest():
    parameters = model_run.level_parameters(trip_runs(dividers=(0.99, 2.5, 3.0, 4.0)), 1e6)
    assert parameters["R_RAIL"] == 1e6
    assert parameters["R_RAIL1"] == pytest.approx(2.5e6)
    assert parameters["R_RAIL3"] == pytest.approx(4.0e6)


def test_divider_above_the_whole_rail_fails():
    with pytest.raises(model_run.RunError, match="draws more than the whole rail"):
        model_run.level_parameters(trip_runs(dividers=(0.9, 2.5, 3.0, 4.0)), 1e6)


# Rail sink

def test_sink_fit_of_a_resistor():
    points = {volts: volts / 12e3 for volts in (3.5, 4.0, 4.5, 5.0)}
    resistance, error = model_run.sink_fit(points)
    assert resistance == pytest.approx(12e3)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_sink_fit_of_the_printed_points():
    # Points that model/sink.sp printed at tt
    with open(os.path.join(CASES, "model", "sink_tt.log")) as handle:
        points = model_run.sink_points(model_run.read_figures(handle.read()))
    assert points[3.5] == pytest.approx(287.942e-6)
    assert points[5.0] == pytest.approx(411.175e-6)
    resistance, error = model_run.sink_fit(points)
    assert resistance == pytest.approx(12.158e3, abs=1)
    assert error < 0.03


def test_sink_with_a_knee_fails():
    points = {volts: (volts - 1.0) / 10e3 for volts in (3.5, 4.0, 4.5, 5.0)}
    with pytest.raises(model_run.RunError, match="not a resistor"):
        model_run.sink_fit(points)


def test_sink_without_current_fails():
    with pytest.raises(model_run.RunError, match="does not draw current"):
        model_run.sink_fit({3.5: 0.0, 5.0: 400e-6})


def test_sink_log_without_a_point_fails():
    with pytest.raises(KeyError):
        model_run.sink_points({"sink_ua_3500": 288.0})


# Level sequence

def levels(steps, stop=200e-6, fall=2e-6):
    """Rail that moves linearly in `fall` s from one level to the next at each (time, code) step."""
    time = np.arange(0.0, stop, 10e-9)
    sel = np.zeros_like(time)
    rail = np.full_like(time, model_run.measure.LEVELS[steps[0][1]])
    for (when, code), (_, before) in zip(steps[1:], steps):
        sel[time >= when] = code
        start, end = model_run.measure.LEVELS[before], model_run.measure.LEVELS[code]
        after = time >= when
        rail[after] = start + (end - start) * np.clip((time[after] - when) / fall, 0.0, 1.0)
    return {"time": time, "rail": rail, "sel": sel}


SEQUENCE = ((0.0, 0b00), (40e-6, 0b11), (80e-6, 0b00), (110e-6, 0b01), (150e-6, 0b10))


def test_level_steps_of_a_sequence():
    first, steps = model_run.level_steps(levels(SEQUENCE))
    assert first == 0b00
    assert [(before, after) for _, before, after in steps] == [(0, 3), (3, 0), (0, 1), (1, 2)]
    assert [when for when, _, _ in steps] == pytest.approx([40e-6, 80e-6, 110e-6, 150e-6])


def test_level_means_skip_the_settling():
    # The ramps last 2 us, inside the 10 us that each mean leaves out
    figures = model_run.level_means(levels(SEQUENCE))
    assert figures == pytest.approx({"record_mean_5v0": 5.0, "record_mean_4v5": 4.5, "record_mean_4v0": 4.0,
                                     "record_mean_3v5": 3.5}, abs=1e-6)


def test_level_mean_weights_both_spans_of_a_code():
    columns = levels(SEQUENCE)
    columns["rail"] = np.where((columns["time"] >= 90e-6) & (columns["time"] < 110e-6), 5.3, columns["rail"])
    # Code 00 holds 30 us at 5.0 V from 10 us and 20 us at 5.3 V from 90 us
    figures = model_run.level_means(columns)
    assert figures["record_mean_5v0"] == pytest.approx((30 * 5.0 + 20 * 5.3) / 50, abs=1e-4)


def test_step_times_of_linear_ramps():
    figures = model_run.step_times(levels(SEQUENCE))
    # 5.0 to 3.5 V in 2 us enters 3.675 V at 1.767 us; 3.5 to 5.0 V enters 4.75 V at 1.667 us
    assert figures["record_down_3v5_us"] == pytest.approx(2 * 1.325 / 1.5, abs=0.02)
    assert figures["record_up_5v0_us"] == pytest.approx(2 * 1.25 / 1.5, abs=0.02)
    assert figures["record_down_4v5_us"] == pytest.approx(2 * 0.275 / 0.5, abs=0.02)
    assert figures["record_down_4v0_us"] == pytest.approx(2 * 0.3 / 0.5, abs=0.02)


def test_level_the_rail_never_reaches_fails():
    columns = levels(SEQUENCE)
    columns["rail"] = np.full_like(columns["time"], 5.0)
    with pytest.raises(model_run.measure.MeasureError, match="step 00 to 11"):
        model_run.step_times(columns)


def test_record_without_a_code_fails():
    with pytest.raises(model_run.RunError, match="code 10 never holds"):
        model_run.level_means(levels(SEQUENCE[:4]))


# Model around the controller

def test_model_takes_each_trip_and_sinks_down_steps(tmp_path):
    parameters = {"TRIP": 4.95, "TRIP1": 4.455, "TRIP2": 3.96, "TRIP3": 3.465, "R_RAIL": 100e3, "R_RAIL1": 100e3,
                  "R_RAIL2": 100e3, "R_RAIL3": 100e3, "R_SINK": 10e3, "C_RAIL": 470e-12}
    conditions = {"RAIL_START": 0.0, "LOAD_START": 0.0, "EN_NS": 50.1, "SW_OUTPUTS": 0, "STOP_NS": 40e3,
                  "DUMP_NS": 10.0}
    steps = ((0.0, 0b00), (10.005e-6, 0b11), (20.005e-6, 0b01), (30.005e-6, 0b10))
    record = model_run.run_model(str(tmp_path), parameters, conditions, str(tmp_path / "record.txt"), steps)
    time, rail = record["time"], record["rail"]

    # The rail falls to each new trip and stays in a band above it
    for (start, code), stop in zip(((5e-6, 0b00),) + steps[1:], (10e-6, 20e-6, 30e-6, 40e-6)):
        trip = parameters["TRIP" + (str(code) if code else "")]
        window = (time > start + 4e-6) & (time < stop)
        assert np.min(rail[window]) == pytest.approx(trip, abs=0.02)
        assert np.max(rail[window]) < trip + 0.2

    # The sink and the divider carry the down-step after the two synchronising flops
    down = steps[1][0]
    start = np.interp(down, time, rail)
    reach = time[np.argmax((time > down) & (rail < parameters["TRIP3"]))]
    expected = 470e-12 / (1 / 10e3 + 1 / 100e3) * np.log(start / parameters["TRIP3"])
    assert reach - down == pytest.approx(expected, abs=0.2e-6)
    assert np.any(record["discharge"][(time > down) & (time < reach)] > 0.5)


def test_model_with_steps_out_of_order_fails(tmp_path):
    conditions = {"SW_OUTPUTS": 0, "STOP_NS": 2e3, "DUMP_NS": 10.0}
    with pytest.raises(model_run.RunError, match="out of order"):
        model_run.run_model(str(tmp_path), {}, conditions, str(tmp_path / "record.txt"), ((1e-6, 0b00), (0.5e-6, 0b11)))
