# Analysis-time summary tests
from taplog.cputime import bench_times, main


def test_bench_times_adds_each_run(tmp_path):
    print("two runs of one bench and a two-frame run are summed per run")
    spec = tmp_path / "taplog" / "spec"
    (spec / "frame" / "tt").mkdir(parents=True)
    (spec / "frame" / "tt" / "run.log").write_text("x\nTotal analysis time (seconds) = 120.5\n")
    (spec / "frame" / "slow").mkdir()
    (spec / "frame" / "slow" / "run.log").write_text("Total analysis time (seconds) = 200\n")
    (spec / "testmode" / "slow_sample_1" / "nominal").mkdir(parents=True)
    (spec / "testmode" / "slow_sample_1" / "nominal" / "frame.log").write_text(
        "Total analysis time (seconds) = 30\nTotal analysis time (seconds) = 12\n")
    (spec / "testmode" / "slow_sample_1" / "command.log").write_text("no timing here\n")
    times = bench_times(spec)
    assert sorted(times["frame"]) == [120.5, 200.0]
    assert times["testmode"] == [42.0]


def test_missing_run_fails(tmp_path, capsys):
    print("a folder without a spec tree, or with no timing, is an error")
    assert main([str(tmp_path / "nothing")]) == 1
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    assert main([str(tmp_path / "empty")]) == 1
