import os

import run_times


def run_folder(root, name, start, end, command=False):
    folder = root / name
    folder.mkdir(parents=True)
    first = folder / ("command.log.cmd" if command else "run.log.cmd")
    last = folder / ("command.log" if command else "post.log")
    first.write_text("x")
    last.write_text("x")
    os.utime(first, (start, start))
    os.utime(last, (end, end))
    return folder


def test_known_times_and_overlap(tmp_path, capsys):
    root = tmp_path / "budboost"
    run_folder(root, "spec/regulate/tt", 1000, 1600)
    run_folder(root, "spec/startup/tt", 1010, 2210, command=True)
    run_folder(root, "spec/div/tt_code_0", 1700, 1715)
    assert run_times.main([str(root)]) == 0
    out = capsys.readouterr().out
    print(out)
    lines = out.splitlines()
    # Longest first, each with its start from the first run and its wall time
    assert lines[1].split() == ["budboost/spec/startup/tt", "10", "1200"]
    assert lines[2].split() == ["budboost/spec/regulate/tt", "0", "600"]
    assert "runs 3, run-minutes 30.2, at most 2 at once (10 s in), last end 1210 s" in out


def test_most_at_once_in_either_order():
    assert run_times.most_at_once([(0, 10), (5, 20), (30, 40)]) == (2, 5)
    assert run_times.most_at_once([(30, 40), (5, 20), (0, 10)]) == (2, 5)


def test_fault_copy_is_left_out(tmp_path):
    root = tmp_path / "budboost"
    run_folder(root, "faults/slip", 0, 100, command=True)
    run_folder(root, "faults/slip/run/spec/enable/tt", 10, 90)
    assert run_times.run_folders(str(root)) == [str(root / "faults/slip/run/spec/enable/tt")]


def test_folder_without_runs_or_logs_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
    folder = tmp_path / "budboost" / "spec" / "regulate" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x")
    assert run_times.main([str(tmp_path / "budboost")]) == 1
