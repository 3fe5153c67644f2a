import os

import numpy as np
import pytest

import stress
from conftest import CASES, write_raw

KIT = os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))
PAIR = os.path.join(CASES, "stress", "pair.sp")


def vectors(**changes):
    base = {
        "time": [0.0, 1.0, 2.0, 3.0],
        "v(in)": [0.0, 5.3, 0.0, 0.0],
        "v(out)": [5.0, 0.0, 5.0, 4.0],
        "v(low)": [0.0, 5.0, 0.0, 2.0],
        "v(hi)": [5.0, 5.0, 5.0, 5.0],
    }
    base.update(changes)
    return {name: np.array(value, dtype=float) for name, value in base.items()}


def test_flatten_reads_hierarchy_and_continuations():
    subckts, top = stress.split_subckts(stress.logical_lines(PAIR, KIT))
    devices = dict(stress.flatten(subckts, top))
    print("devices:", devices)
    assert devices == {
        "xtop.xm1": ["out", "in", "0", "0"],
        "xtop.xm2": ["out", "in", "hi", "hi"],
        "xlow.xm1": ["low", "out", "0", "0"],
        "xlow.xm2": ["low", "out", "hi", "hi"],
    }


def test_known_peak_through_raw_file(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, vectors())
    count, ((gate, name, pair), (drain, _)) = stress.deck_stress(PAIR, stress.read_raw(raw), KIT)
    print("gate", gate, name, pair, "drain", drain)
    assert count == 4
    assert gate == pytest.approx(5.3)
    assert name == "xtop.xm1"
    assert drain == pytest.approx(5.0)


def test_negative_gate_counts_by_magnitude():
    count, ((gate, name, _), _) = stress.deck_stress(PAIR, vectors(**{"v(in)": [0.0, -5.4, 0.0, 0.0]}), KIT)
    assert gate == pytest.approx(10.4)
    assert name == "xtop.xm2"


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_device_in_either_order(tmp_path, order):
    lines = open(PAIR).read().splitlines()
    instances = [line for line in lines if line.startswith("xtop") or line.startswith("xlow")]
    if order == "reversed":
        body = [line for line in lines if line not in instances]
        lines = body[:-1] + instances[::-1] + body[-1:]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    drain_case = vectors(**{"v(low)": [0.0, 5.0, 9.0, 2.0], "v(out)": [5.0, 0.0, 9.5, 4.0]})
    _, (_, (drain, name)) = stress.deck_stress(str(deck), drain_case, KIT)
    print(order, "drain", drain, name)
    assert drain == pytest.approx(9.5)
    assert name == "xtop.xm1"


def test_missing_node_fails():
    broken = vectors()
    del broken["v(low)"]
    with pytest.raises(stress.StressError, match="low"):
        stress.deck_stress(PAIR, broken, KIT)


def test_unknown_subcircuit_fails():
    with pytest.raises(stress.StressError, match="missing_block"):
        stress.deck_stress(os.path.join(CASES, "stress", "unknown.sp"), vectors(), KIT)


def test_garbled_and_missing_raw_fail(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_raw(os.path.join(CASES, "stress", "garbled.raw"))
    with pytest.raises(stress.StressError, match="missing"):
        stress.read_raw(str(tmp_path / "none.raw"))


def test_command_line_fails_without_run(tmp_path):
    assert stress.main(["--dir", str(tmp_path)]) == 1
