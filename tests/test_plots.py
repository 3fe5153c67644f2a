import importlib.util
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_missing_runs_fail_and_name_their_commands(tmp_path, capsys):
    plots = load_plots()
    out = tmp_path / "out"
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(out), *plots.PLOTS]) == 1
    errors = capsys.readouterr().err
    for bench, corner in (("startup", "tt"), ("regulate", "ff_hot"), ("switchon", "tt"), ("outputs", "tt"),
                          ("modes", "tt")):
        assert f"signoff sim signoff/budboost.toml {bench} --corner {corner}" in errors
    assert "missing model record" in errors
    assert not list(out.glob("*.png"))


def test_record_plot_from_a_written_record(tmp_path):
    plots = load_plots()
    time = np.arange(0.0, 100e-6, 0.1e-6)
    switch = ((time % 20e-6) >= 10e-6).astype(float)
    rail = 5.0 - 0.1 * switch
    table = np.column_stack([time, rail, switch * rail, switch, np.ones_like(time)])
    path = tmp_path / "record.txt"
    with open(path, "w") as handle:
        handle.write("time rail load sw en\n")
        np.savetxt(handle, table)
    out = tmp_path / "out"
    out.mkdir()
    assert plots.plot_record(str(path), str(out)) == str(path)
    assert (out / "plot_record.png").stat().st_size > 0
