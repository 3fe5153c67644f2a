import numpy as np
import pytest

import replay
import stress
from conftest import write_raw

STEP = 0.5e-9
LOGIC = 1.8
PERIOD = 50e-9
HALF = PERIOD / 2
CLOCK_DELAY = 10e-9
STOP = 5e-6
EN_HIGH = ((150e-9, 3.0e-6), (3.3e-6, np.inf))
CODE_STEPS = ((0.6e-6, 0b11), (4.0e-6, 0b01))


def build(en_high=EN_HIGH, stop=STOP, seed=7, initial=None, clock_delay=CLOCK_DELAY):
    """Record with the supply ramping in 100 ns, a clock that runs while en is high and a random comparator.

    The comparator takes a new random value between every two clock edges, and the code steps at CODE_STEPS.
    """
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vdd = LOGIC * np.clip(time / 100e-9, 0.0, 1.0)
    en = np.zeros_like(time)
    clk = np.zeros_like(time)
    for rise, fall in en_high:
        inside = (time >= rise) & (time < fall)
        en[inside] = LOGIC
        phase = time - rise - clock_delay
        clk[inside & (phase >= 0) & (phase % PERIOD < HALF)] = LOGIC

    # Change the comparator a quarter period after every edge of the first clock burst's phase
    first = en_high[0][0] + clock_delay + HALF / 2
    slot = np.floor((time - first) / HALF).astype(int)
    bits = np.random.default_rng(seed).integers(0, 2, slot.max() + 2)
    below = LOGIC * bits[np.clip(slot + 1, 0, None)]

    code = np.zeros(time.size, dtype=int)
    for when, value in CODE_STEPS:
        code[time >= when] = value
    sel0, sel1 = LOGIC * (code & 1), LOGIC * (code >> 1)
    traces = {"clk": clk, "en": en, "vdd": vdd, "below": below, "sel0": sel0, "sel1": sel1}
    traces.update(replay.ideal_flops(time, clk, en, below, sel0, sel1, initial=initial))
    return time, traces


def edges(time, traces, kind):
    times, _, rising = replay.crossings(time, traces["clk"], LOGIC / 2)
    return times[rising] if kind == "rise" else times[~rising]


def edge_near(time, traces, kind, when):
    times = edges(time, traces, kind)
    return float(times[np.argmin(np.abs(times - when))])


def cut(time, traces, stop):
    keep = time <= stop
    return time[keep], {name: trace[keep] for name, trace in traces.items()}


def flip(time, trace, start, stop):
    inside = (time >= start) & (time < stop)
    result = trace.copy()
    result[inside] = LOGIC - trace[inside]
    return result


def level(time, trace, when):
    return int(np.interp(when, time, trace) > LOGIC / 2)


def report(faults):
    print(f"{len(faults)} faults")
    for _, text in faults[:6]:
        print("  " + text)
    return faults


def test_rules_follow_the_rtl():
    state = replay.cleared()
    codes = []

    # Release and code 11 through both synchronisers
    for _ in range(2):
        state = replay.rising_edge(state, {"below": 0, "sel0": 1, "sel1": 1})
    assert state == {**replay.cleared(), "release_meta": 1, "release_sync": 1, "code_meta0": 1, "code_meta1": 1,
                     "code_sync0": 1, "code_sync1": 1}

    # Change seen, then the settle window with the sink following the comparator
    for below in (1, 0, 1, *[0] * 29, 0, 1, 0):
        state = replay.falling_edge(state, {"below": below, "sel0": 1, "sel1": 1})
        codes.append((below, state["below_sample"], state["pgood"], replay.word(state, "settle_count", 5),
                      state["discharge"]))
    print(codes)
    assert codes[:3] == [(1, 1, 0, 31, 1), (0, 0, 1, 30, 1), (1, 1, 1, 29, 0)]
    assert codes[31] == (0, 0, 1, 0, 1)
    assert codes[32:] == [(0, 0, 1, 0, 1), (1, 1, 1, 0, 0), (0, 0, 1, 0, 0)]
    assert replay.word(state, "code_applied", 2) == 0b11


def test_clean_record_passes():
    time, traces = build()
    count = sum(traces[f"settle_count{bit}"] > LOGIC / 2 for bit in range(5))
    print("edges:", edges(time, traces, "rise").size, "rising,", edges(time, traces, "fall").size, "falling")

    # Check that the record covers a settle window, the sink, pgood and a clear
    assert np.max(count) == 5
    assert np.any(traces["discharge"] > LOGIC / 2) and np.any(traces["pgood"] > LOGIC / 2)
    assert np.any(traces["code_applied1"] > LOGIC / 2)
    low = (time > 3.01e-6) & (time < 3.3e-6)
    assert all(np.max(traces[name][low]) == 0 for name in replay.FLOPS)
    assert report(replay.replay_faults(time, traces)) == []


def test_falling_flop_replayed_on_rising_edges_fails(monkeypatch):
    time, traces = build()

    def rise(state, inputs):
        after = replay.rising_edge(state, inputs)
        after["below_sample"] = inputs["below"]
        return after

    def fall(state, inputs):
        after = replay.falling_edge(state, inputs)
        after["below_sample"] = state["below_sample"]
        return after

    monkeypatch.setitem(replay.RULES, "rise", rise)
    monkeypatch.setitem(replay.RULES, "fall", fall)
    monkeypatch.setitem(replay.FLOPS, "below_sample", "rise")
    faults = report(replay.replay_faults(time, traces))
    assert len(faults) > 50
    assert all("below_sample" in text for _, text in faults)


def test_flop_that_moves_on_the_wrong_edge_fails():
    time, traces = build()
    shift = round(HALF / STEP)
    traces["pgood"] = np.concatenate((np.zeros(shift), traces["pgood"][:-shift]))
    faults = report(replay.replay_faults(time, traces))
    assert any(text.startswith("pgood changed at") and "after its last falling edge" in text for _, text in faults)


def test_count_glitch_between_edges_fails():
    time, traces = build()
    edge = edge_near(time, traces, "fall", 1.2e-6)
    traces["settle_count2"] = flip(time, traces["settle_count2"], edge + 10e-9, edge + 20e-9)
    faults = report(replay.replay_faults(time, traces))
    assert [when for when, _ in faults] == pytest.approx([edge + 10e-9, edge + 20e-9])
    assert faults[0][1] == f"settle_count2 changed at {(edge + 10e-9) * 1e6:.3f} us, 10.0 ns after its last " \
        "falling edge"


def test_count_flip_held_to_the_next_edge_fails():
    time, traces = build()
    edge = edge_near(time, traces, "fall", 1.2e-6)
    traces["settle_count2"] = flip(time, traces["settle_count2"], edge + 10e-9, edge + PERIOD + 1e-9)
    faults = report(replay.replay_faults(time, traces))
    held = level(time, traces["settle_count2"], edge + 20e-9)
    assert faults[0][1].startswith("settle_count2 changed at")
    expected = f"settle_count2 is {held} where the replay gives {1 - held} before the rising edge at " \
        f"{(edge + HALF) * 1e6:.3f} us"
    assert faults[1] == (pytest.approx(edge + HALF), expected)


def test_count_wrong_at_its_own_edge_fails():
    time, traces = build()
    edge = edge_near(time, traces, "fall", 1.2e-6)
    traces["settle_count2"] = flip(time, traces["settle_count2"], edge + 1e-9, edge + PERIOD + 1e-9)
    faults = report(replay.replay_faults(time, traces))
    wrong = level(time, traces["settle_count2"], edge + 2e-9)
    assert faults[0] == (pytest.approx(edge), f"settle_count2 is {wrong} where the replay gives {1 - wrong} "
                                              f"at the falling edge at {edge * 1e6:.3f} us")


def test_flip_in_the_last_clock_window_fails():
    time, traces = build()
    edge = edge_near(time, traces, "rise", 2.5e-6)
    time, traces = cut(time, traces, edge + 20e-9)
    assert level(time, traces["pgood"], time[-1]) == 1
    traces["pgood"] = flip(time, traces["pgood"], edge + 10e-9, np.inf)
    faults = report(replay.replay_faults(time, traces))
    assert faults[-1] == (pytest.approx(time[-1]), f"pgood is 0 where the replay gives 1 "
                                                   f"at the end of the run at {time[-1] * 1e6:.3f} us")


@pytest.mark.parametrize("after", [0.25e-9, 0.75e-9, 1.25e-9, 3e-9, 4.75e-9])
def test_run_cut_inside_the_flop_window_passes(after):
    time, traces = build()

    # Pick a falling edge at which below_sample changes
    falls = edges(time, traces, "fall")
    changes = [edge for edge in falls[falls > 1e-6]
               if level(time, traces["below_sample"], edge - 1e-9) != level(time, traces["below_sample"], edge + 2e-9)]
    time, traces = cut(time, traces, changes[0] + after)
    print(f"cut {after * 1e9:.2f} ns after the falling edge at {changes[0] * 1e6:.4f} us")
    assert report(replay.replay_faults(time, traces)) == []


@pytest.mark.parametrize("taken", ["before", "after"])
def test_comparator_moving_at_an_edge_passes_either_way(taken):
    time, traces = build()
    edge = edge_near(time, traces, "fall", 1.2e-6)
    old = level(time, traces["below"], edge - 1e-9)

    # Move the comparator's change to the edge itself
    below = traces["below"].copy()
    below[(time >= edge - HALF / 2) & (time < edge)] = LOGIC * old
    below[(time >= edge) & (time < edge + HALF / 2)] = LOGIC * (1 - old)
    seen = below if taken == "before" else np.where((time >= edge - 2e-9) & (time < edge), LOGIC * (1 - old), below)
    traces.update(replay.ideal_flops(time, traces["clk"], traces["en"], seen, traces["sel0"], traces["sel1"]))
    traces["below"] = below
    assert level(time, traces["below_sample"], edge + 2e-9) == (old if taken == "before" else 1 - old)
    assert report(replay.replay_faults(time, traces)) == []


def test_comparator_moving_ahead_of_the_margin_is_judged():
    time, traces = build()
    edge = edge_near(time, traces, "fall", 1.2e-6)
    old = level(time, traces["below"], edge - 1e-9)
    traces["below"] = np.where((time >= edge - 3e-9) & (time < edge + HALF / 2), LOGIC * (1 - old), traces["below"])
    faults = report(replay.replay_faults(time, traces))
    assert f"below_sample is {old} where the replay gives {1 - old} at the falling edge at {edge * 1e6:.3f} us" in \
        [text for _, text in faults]


def test_flop_not_cleared_while_en_is_low_fails():
    time, traces = build()
    traces["code_applied1"] = np.where((time >= 3.1e-6) & (time < 3.2e-6), LOGIC, traces["code_applied1"])
    faults = report(replay.replay_faults(time, traces))
    assert faults == [(pytest.approx(3.1e-6), "code_applied1 is 1 at 3.100 us while en is low")]


def test_flop_set_before_the_release_fails():
    time, traces = build()
    traces["release_sync"] = np.where((time >= 130e-9) & (time < 3.0e-6), LOGIC, traces["release_sync"])
    texts = [text for _, text in report(replay.replay_faults(time, traces))]
    assert "release_sync is 1 at 0.130 us while en is low" in texts
    assert any(text.startswith("release_sync is 1 where the replay gives 0 before the rising edge") for text in texts)


def test_supply_coming_up_with_en_high_starts_from_the_run():
    start = {"code_applied0": 1, "code_applied1": 1, "settle_count1": 1, "pgood": 1}
    time, traces = build(en_high=((0.0, np.inf),), stop=2e-6, initial=start)
    assert level(time, traces["settle_count4"], 110e-9) == 1
    assert report(replay.replay_faults(time, traces)) == []

    # A flip after the start is still caught
    edge = edge_near(time, traces, "fall", 1.0e-6)
    traces["pgood"] = flip(time, traces["pgood"], edge + 10e-9, np.inf)
    assert any(text.startswith("pgood is 0 where the replay gives 1") for _, text in report(
        replay.replay_faults(time, traces)))


@pytest.mark.parametrize("released", ["at the edge", "one period late"])
def test_edge_inside_the_recovery_time_passes_either_way(released):
    time, traces = build(clock_delay=0.5e-9)
    en = traces["en"] if released == "at the edge" else np.where(time < 151e-9, 0.0, traces["en"])
    traces.update(replay.ideal_flops(time, traces["clk"], en, traces["below"], traces["sel0"], traces["sel1"]))
    assert level(time, traces["release_meta"], 152e-9) == (released == "at the edge")
    assert report(replay.replay_faults(time, traces)) == []


def test_en_falling_inside_the_flop_window_passes():
    rise = edge_near(*build(), "rise", 2.0e-6)
    time, traces = build(en_high=((150e-9, rise + 2e-9), (3.3e-6, np.inf)))
    assert report(replay.replay_faults(time, traces)) == []


def test_run_through_a_raw_file(tmp_path):
    time, traces = build(stop=2e-6)
    vectors = {"time": time, **{replay.NETS[name]: traces[name] for name in ("clk", "en", "vdd", *replay.INPUTS)}}
    vectors = replay.ideal_vectors(vectors)
    path = tmp_path / "run.raw"
    write_raw(path, vectors)
    replay.check_run(stress.read_raw(path))

    vectors["v(xdut.xctrl.settle_count4)"] = flip(time, vectors["v(xdut.xctrl.settle_count4)"], 1.492e-6, 1.502e-6)
    write_raw(path, vectors)
    with pytest.raises(replay.ReplayError, match=r"2 controller flop faults \(settle_count4 changed at 1.492 us"):
        replay.check_run(stress.read_raw(path))


def test_missing_vector_fails():
    time, traces = build(stop=1e-6)
    vectors = {"time": time, **{replay.NETS[name]: trace for name, trace in traces.items()}}
    del vectors["v(xdut.xctrl.settle_count3)"]
    with pytest.raises(replay.ReplayError, match=r"v\(xdut.xctrl.settle_count3\) is missing"):
        replay.check_run(vectors)
    del traces["sel1"]
    with pytest.raises(replay.ReplayError, match=r"v\(sel1\) is missing"):
        replay.replay_faults(time, traces)


@pytest.mark.parametrize("garble", ["swapped", "nan", "short", "flat"])
def test_garbled_time_vector_fails(garble):
    time, traces = build(stop=1e-6)
    time = time.copy()
    if garble == "swapped":
        time[[500, 501]] = time[[501, 500]]
    elif garble == "nan":
        time[700] = np.nan
    elif garble == "short":
        time, traces = time[:2], {name: trace[:2] for name, trace in traces.items()}
    else:
        time[:] = 0.0
    with pytest.raises(replay.ReplayError, match="time vector"):
        replay.replay_faults(time, traces)


def test_en_never_rising_with_the_supply_up_fails():
    time, traces = build(en_high=((20e-9, 60e-9),), stop=1e-6)
    with pytest.raises(replay.ReplayError, match="en never rises with the supply up"):
        replay.replay_faults(time, traces)


def test_no_clock_edge_after_the_release_fails():
    time, traces = build(stop=1e-6)
    traces["clk"] = np.zeros_like(time)
    with pytest.raises(replay.ReplayError, match="no clock edge after the release at 0.150 us"):
        replay.replay_faults(time, traces)
