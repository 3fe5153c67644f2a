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


JUNCTION = os.path.join(CASES, "stress", "junction.sp")


def junction_vectors(**changes):
    # Supplies reach their final values at the third sample, so the first two are not judged
    base = {
        "time": [0.0, 1.0, 2.0, 3.0, 4.0, 5.0],
        "v(vdd)": [0.0, 1.0, 1.8, 1.8, 1.8, 1.8],
        "v(vddh)": [0.0, 2.0, 3.3, 3.3, 3.3, 3.3],
        "v(a)": [0.0, -0.9, 0.0, -0.45, 0.0, 1.8],
        "v(b)": [0.0, 2.5, 1.8, 1.8, 2.15, 0.0],
        "v(g)": [0.0, 0.0, 1.8, 0.0, 1.8, 0.0],
        "v(n1)": [0.0, 0.0, 2.5, 2.5, 2.5, 2.5],
        "v(c)": [0.0, 0.0, 0.0, -0.8, 0.0, 0.0],
        "v(well)": [0.0, 0.0, 0.0, -0.8, 0.0, 0.0],
        "v(y)": [0.0, 0.0, 1.8, 2.12, 1.8, 1.8],
    }
    base.update(changes)
    return {name: np.array(value, dtype=float) for name, value in base.items()}


def junctions(vectors):
    subckts, top = stress.split_subckts(stress.logical_lines(JUNCTION, KIT))
    return stress.junction_forward(stress.flatten(subckts, top, detail=True), vectors)


def test_junction_known_nmos_and_pmos():
    judged, own, cells = junctions(junction_vectors())
    print("judged", judged, "own", own, "cells", cells)
    assert judged == 4
    assert own[0] == pytest.approx(0.45)
    assert own[1:3] == ("xn", "a")
    assert own[3] == pytest.approx(3.0)
    assert cells[0] == pytest.approx(0.32)
    assert cells[1:3] == ("xcell.x1", "y")


@pytest.mark.parametrize("nmos, pmos, device", [(0.45, 0.35, "xn"), (0.2, 0.5, "xp")])
def test_junction_worst_in_either_order(nmos, pmos, device):
    vectors = junction_vectors(**{"v(a)": [0.0, 0.0, 0.0, -nmos, 0.0, 0.0],
                                  "v(b)": [0.0, 0.0, 1.8, 1.8, 1.8 + pmos, 0.0]})
    _, own, _ = junctions(vectors)
    print(nmos, pmos, own)
    assert own[0] == pytest.approx(max(nmos, pmos))
    assert own[1] == device


def test_junction_ignores_ramp_transfer_and_other_wells():
    # a at -0.9 V during the ramp, the transfer device's source below its body and xw in its own well
    vectors = junction_vectors(**{"v(a)": [0.0, -0.9, 0.0, 0.0, 0.0, 0.0], "v(b)": [0.0] * 6,
                                  "v(n1)": [0.0, 0.0, 2.5, 1.0, 2.5, 2.5]})
    _, own, _ = junctions(vectors)
    assert own == (0.0, "", "", 2.0)


def test_junction_missing_node_fails():
    broken = junction_vectors()
    del broken["v(b)"]
    with pytest.raises(stress.StressError, match="node b"):
        junctions(broken)


def test_junction_supply_missing_or_down_fails():
    broken = junction_vectors()
    del broken["v(vddh)"]
    with pytest.raises(stress.StressError, match="vddh"):
        junctions(broken)
    with pytest.raises(stress.StressError, match="supply vdd"):
        junctions(junction_vectors(**{"v(vdd)": [0.0] * 6}))


def test_include_path_keeps_its_case(tmp_path):
    folder = tmp_path / "Runs" / "tolA"
    folder.mkdir(parents=True)
    (folder / "Cells.spice").write_text(open(os.path.join(CASES, "stress", "pair.sp")).read().split(".control")[0])
    deck = tmp_path / "run.sp"
    deck.write_text(f"* deck\n.include {folder / 'Cells.spice'}\n")
    subckts, top = stress.split_subckts(stress.logical_lines(str(deck), "/opt/pdk"))
    assert len(stress.flatten(subckts, top)) == 4
