# Test-mode measurement tests
import pytest

from taplog.codes import Read
from taplog.testmode import ForcedFrameError, code_error, frame_codes, frame_cycles, nominal_header, start_code

HEADER = """* slow sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=3
"""


def reads(codes):
    return [Read(time=i * 1e-6, column=c, row=r, code=k) for i, ((c, r), k) in enumerate(codes.items())]


def test_nominal_header_drops_mismatch_only():
    print("mismatch sections become plain ones, everything else stays")
    text = nominal_header(HEADER)
    assert "mos_ss\n" in text and "res_wcs\n" in text and "_mismatch" not in text
    assert "dio_ss" in text and ".option seed=3" in text


def test_start_code_below_lowest():
    print("the measured frame starts four codes below the lowest mismatch-free code, or as asked")
    assert start_code({(0, 0): 81, (1, 0): 79, (0, 1): 83, (1, 1): 80}) == 75
    assert start_code({(0, 0): 81, (1, 0): 79, (0, 1): 83, (1, 1): 80}, margin=8) == 71
    assert start_code({(0, 0): 79, (1, 0): 81}) == 75
    assert start_code({(0, 0): 3}) == 0
    with pytest.raises(ForcedFrameError):
        start_code({})


def test_error_is_worst_distance_both_orders():
    print("the worst distance is found whichever pixel holds it, early or late")
    nominal = {(0, 0): 81, (1, 0): 81, (0, 1): 81, (1, 1): 81}
    assert code_error({(0, 0): 84, (1, 0): 80, (0, 1): 81, (1, 1): 81}, nominal) == 3
    assert code_error({(0, 0): 80, (1, 0): 84, (0, 1): 81, (1, 1): 81}, nominal) == 3
    assert code_error({(0, 0): 81, (1, 0): 81, (0, 1): 73, (1, 1): 82}, nominal) == 8


def test_error_needs_same_pixels():
    with pytest.raises(ForcedFrameError):
        code_error({(0, 0): 81}, {(1, 0): 81})


def test_frame_codes_fail_on_missing_or_early():
    print("a missing pixel or one that fired at the start code fails the frame")
    good = {(0, 0): 80, (1, 0): 81, (0, 1): 81, (1, 1): 82}
    assert frame_codes(reads(good), 72) == good
    with pytest.raises(ForcedFrameError):
        frame_codes(reads({(0, 0): 80, (1, 0): 81, (0, 1): 81}), 72)
    with pytest.raises(ForcedFrameError):
        frame_codes(reads({(0, 0): 72, (1, 0): 81, (0, 1): 81, (1, 1): 82}), 72)


def test_frame_cycles_cover_the_span():
    print("a frame runs two cycles a code to a few codes past the top, plus the reads")
    assert frame_cycles(68, 81) == 2 * (81 + 6 - 68) + 24
    assert frame_cycles(73, 81) < frame_cycles(68, 81)


def test_lock_nodes_follow_the_netlist():
    print("the schematic's hierarchy gives dotted lock nodes, the flat extraction underscored ones")
    from taplog.testmode import lock_nodes
    schematic = ".subckt cluster PD_0_0\nXP00 PD_0_0 RAMP pixel\n.ends cluster\n"
    extracted = ".subckt cluster PD_0_0\nXM1 xp00_lq xp00_lqb VSS VSS sg13_lv_nmos\n.ends cluster\n"
    assert lock_nodes(schematic)[0] == "v(xtop.xcl.xp00.lq)"
    assert lock_nodes(extracted)[3] == "v(xtop.xcl.xp11_lq)"
    assert len(set(lock_nodes(extracted))) == 4


def test_level_code_and_nominal_start():
    print("the mismatch-free frame starts one code below its listed crossing, else four below the ideal code")
    from taplog.testmode import level_code, nominal_start
    assert level_code(0.40) == 81 and level_code(0.20) == 35 and level_code(0.55) == 115
    assert nominal_start(0.40, "slow", 0.0) == 81
    assert nominal_start(0.40, "slow", 70.0) == 78
    assert nominal_start(0.55, "slow", 70.0) == 87
    assert nominal_start(0.4000001, "slow", 0.0) == 81
    assert nominal_start(0.40, "tt", 27.0) == 77
    assert nominal_start(0.40, "slow", None) == 77
    assert nominal_start(0.20) == 31 and nominal_start(0.55) == 111
    assert nominal_start(0.06) == 0
    with pytest.raises(ForcedFrameError):
        level_code(0.70)
    with pytest.raises(ForcedFrameError):
        level_code(0.0)


def test_level_is_parsed_or_fails():
    print("a level is read in volts; garbage, an empty string or a level off the ramp fails")
    from taplog.testmode import parse_level
    assert parse_level("0.55") == pytest.approx(0.55)
    assert parse_level("0.2") == pytest.approx(0.20)
    for text in ("", "0.4V", "four", None, "-0.2", "1.0"):
        with pytest.raises(ForcedFrameError):
            parse_level(text)


def test_deck_forces_the_level():
    print("the deck drives TBUS at the level asked, 0.4 V when none is given")
    from taplog.testmode import deck_text
    locks = [f"v(l{n})" for n in range(4)]
    assert "\nVTB tbs 0 0.4\n" in deck_text("h", "n", "/root", 77, 40, locks)
    deck = deck_text("h", "n", "/root", 31, 40, locks, 0.2)
    assert "\nVTB tbs 0 0.2\n" in deck and "VTB tbs 0 0.4" not in deck
    assert "VSC4 sc4s 0 {1*vdd}" in deck and "VSC5 sc5s 0 {0*vdd}" in deck and deck.count("{1*vdd}") == 5


def test_nominal_frame_starts_lower_after_an_early_fire(tmp_path, monkeypatch):
    print("a mismatch-free frame that fires at its start code runs again 4, 16 and 32 codes lower")
    import taplog.testmode as testmode
    node = {(0, 0): 104, (1, 0): 103, (0, 1): 105, (1, 1): 104}
    starts = []

    def frame(folder, name, header, netlist, root, start, top, level, step_ns):
        starts.append(start)
        return reads({pixel: max(code, start) for pixel, code in node.items()}), {}

    monkeypatch.setattr(testmode, "run_frame", frame)
    assert testmode.nominal_frames(tmp_path, "", "n", tmp_path, 111, 115, 0.55) == node
    assert starts == [111, 107, 95]


def test_nominal_frame_gives_up_after_its_tries(tmp_path, monkeypatch):
    print("a frame that fires at its start code every time fails after four starts, the last one included")
    import taplog.testmode as testmode
    starts = []

    def frame(folder, name, header, netlist, root, start, top, level, step_ns):
        starts.append(start)
        return reads({pixel: start for pixel in testmode.PIXELS}), {}

    monkeypatch.setattr(testmode, "run_frame", frame)
    with pytest.raises(ForcedFrameError, match="start code"):
        testmode.nominal_frames(tmp_path, "", "n", tmp_path, 81, 81, 0.40)
    assert starts == [81, 77, 65, 49]


def test_nominal_frame_one_pixel_early_is_enough(tmp_path, monkeypatch):
    print("one early pixel, whichever it is, sends the frame lower; a missing pixel fails at once")
    import taplog.testmode as testmode
    for early in testmode.PIXELS:
        starts = []

        def frame(folder, name, header, netlist, root, start, top, level, step_ns):
            starts.append(start)
            codes = {pixel: 82 for pixel in testmode.PIXELS}
            if start == 81:
                codes[early] = 81
            return reads(codes), {}

        monkeypatch.setattr(testmode, "run_frame", frame)
        assert testmode.nominal_frames(tmp_path, "", "n", tmp_path, 81, 81, 0.40)[early] == 82
        assert starts == [81, 77]

    def missing(folder, name, header, netlist, root, start, top, level, step_ns):
        return reads({(0, 0): 82, (1, 0): 82, (0, 1): 82}), {}

    monkeypatch.setattr(testmode, "run_frame", missing)
    with pytest.raises(ForcedFrameError, match="not read"):
        testmode.nominal_frames(tmp_path, "", "n", tmp_path, 81, 81, 0.40)


def test_nominal_frame_passes_the_step_on(tmp_path, monkeypatch):
    print("every try of the mismatch-free frame runs at the step cap it was given")
    import taplog.testmode as testmode
    steps = []

    def frame(folder, name, header, netlist, root, start, top, level, step_ns):
        steps.append(step_ns)
        return reads({pixel: 82 if start < 81 else 81 for pixel in testmode.PIXELS}), {}

    monkeypatch.setattr(testmode, "run_frame", frame)
    testmode.nominal_frames(tmp_path, "", "n", tmp_path, 81, 81, 0.40, 10)
    assert steps == [10, 10]


def test_step_is_parsed_or_fails():
    print("the step cap is 20 ns unless a smaller one is asked; garbage or a larger one fails")
    from taplog.testmode import MAX_STEP_NS, parse_step
    assert parse_step(None) == MAX_STEP_NS == 20
    assert parse_step("") == 20 and parse_step("  ") == 20
    assert parse_step("10") == 10 and parse_step("20") == 20
    for text in ("10n", "ten", "0", "-10", "21", "1000", "nan", "inf"):
        with pytest.raises(ForcedFrameError):
            parse_step(text)


def test_deck_caps_the_step():
    print("the deck's transient takes the step cap, 20 ns when none is given")
    from taplog.testmode import deck_text
    locks = [f"v(l{n})" for n in range(4)]
    assert "\ntran 100n 37u 0 20n\n" in deck_text("h", "n", "/root", 81, 36, locks)
    deck = deck_text("h", "n", "/root", 81, 36, locks, 0.4, 10)
    assert "\ntran 100n 37u 0 10n\n" in deck and "20n" not in deck


def test_deck_reads_out_after_the_last_lock():
    print("the deck stops once all four pixels have locked and runs on 2.5 us for the read port")
    from taplog.testmode import deck_text
    locks = [f"v(l{n})" for n in range(4)]
    deck = deck_text("h", "n", "/root", 81, 36, locks)
    assert "stop when time > 3u when v(l0) > 0.5 when v(l1) > 0.5 when v(l2) > 0.5 when v(l3) > 0.5" in deck
    assert "+ 2.5e-6\n" in deck and ".option" not in deck


def test_usage_from_the_log():
    print("time points and analysis time come from the log, None where ngspice gave none")
    from taplog.testmode import frame_usage
    log = ("Total analysis time (seconds) = 12.5\n\nAccepted timepoints = 2100\n\n"
           "Rejected timepoints = 40\n\nTransient iterations = 7000\n")
    assert frame_usage(log) == (2100, 40, 12.5)
    assert frame_usage("no usage here") == (None, None, None)


def test_failure_lines_name_the_stop():
    print("a failed run shows the lines of its log that name the stop")
    from taplog.testmode import failure_lines
    log = "Circuit: test frame\ndoAnalyses: TRAN:  Timestep too small; time = 1.38591e-05\nsimulation(s) aborted\n"
    assert failure_lines(log) == ["doAnalyses: TRAN:  Timestep too small; time = 1.38591e-05",
                                  "simulation(s) aborted"]
    assert failure_lines("all well\n") == []


def sample_env(tmp_path, monkeypatch, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cluster\n.ends cluster\n")
    run = tmp_path / "run"
    run.mkdir()
    for name, value in {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "0", "SIGNOFF_SEED": "3"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("TAPLOG_TEST_LEVEL", raising=False)
    monkeypatch.delenv("TAPLOG_TEST_MAX_STEP_NS", raising=False)
    return run


def test_each_sample_runs_both_frames_in_its_own_folder(tmp_path, monkeypatch, capsys):
    print("a sample simulates the mismatch-free frame and then its own, both in its run folder")
    import taplog.testmode as testmode
    run = sample_env(tmp_path, monkeypatch)
    calls = []

    def frame(folder, name, header, netlist, root, start, top, level, step_ns):
        calls.append((folder, name, "_mismatch" in header, start, step_ns))
        if name == "nominal":
            return reads({pixel: 82 for pixel in testmode.PIXELS}), {}
        return reads({(0, 0): 83, (1, 0): 80, (0, 1): 82, (1, 1): 84}), {}

    monkeypatch.setattr(testmode, "run_frame", frame)
    for _ in range(2):
        assert testmode.main([]) == 0
    assert calls == [(run, "nominal", False, 81, 20), (run, "sample", True, 78, 20)] * 2
    output = capsys.readouterr().out
    assert "code_error_lsb = 2\n" in output and "start_code = 78\n" in output
    assert not (tmp_path / "build").exists()


def test_reference_run_caps_both_frames(tmp_path, monkeypatch):
    print("the step variable reaches both frames of a sample")
    import taplog.testmode as testmode
    sample_env(tmp_path, monkeypatch)
    monkeypatch.setenv("TAPLOG_TEST_MAX_STEP_NS", "10")
    steps = []

    def frame(folder, name, header, netlist, root, start, top, level, step_ns):
        steps.append(step_ns)
        return reads({pixel: 82 for pixel in testmode.PIXELS}), {}

    monkeypatch.setattr(testmode, "run_frame", frame)
    assert testmode.main([]) == 0
    assert steps == [10, 10]
    monkeypatch.setenv("TAPLOG_TEST_MAX_STEP_NS", "2000")
    assert testmode.main([]) == 1
    assert steps == [10, 10]


def test_failed_nominal_frame_fails_the_sample(tmp_path, monkeypatch, capsys):
    print("a mismatch-free frame that stops fails the sample, and its measured frame is not run")
    import taplog.testmode as testmode
    sample_env(tmp_path, monkeypatch)
    names = []

    def frame(folder, name, header, netlist, root, start, top, level, step_ns):
        names.append(name)
        raise ForcedFrameError(f"ngspice failed on the {name} frame")

    monkeypatch.setattr(testmode, "run_frame", frame)
    assert testmode.main([]) == 1
    assert names == ["nominal"]
    captured = capsys.readouterr()
    assert "mismatch-free frame failed: ngspice failed on the nominal frame" in captured.err
    assert "code_error_lsb" not in captured.out


def test_failed_sample_frame_fails_the_sample(tmp_path, monkeypatch, capsys):
    print("a measured frame that stops, or misses a pixel, fails the sample")
    import taplog.testmode as testmode
    sample_env(tmp_path, monkeypatch)

    def stops(folder, name, header, netlist, root, start, top, level, step_ns):
        if name == "sample":
            raise ForcedFrameError("ngspice failed on the sample frame")
        return reads({pixel: 82 for pixel in testmode.PIXELS}), {}

    def misses(folder, name, header, netlist, root, start, top, level, step_ns):
        if name == "sample":
            return reads({(0, 0): 83, (1, 0): 80, (0, 1): 82}), {}
        return reads({pixel: 82 for pixel in testmode.PIXELS}), {}

    for frame, message in ((stops, "ngspice failed on the sample frame"), (misses, "not read")):
        monkeypatch.setattr(testmode, "run_frame", frame)
        assert testmode.main([]) == 1
        captured = capsys.readouterr()
        assert message in captured.err and "code_error_lsb" not in captured.out


def test_sample_needs_its_inputs(tmp_path, monkeypatch):
    print("a missing header or netlist, or a header without mismatch, is no sample")
    import taplog.testmode as testmode
    sample_env(tmp_path, monkeypatch, header=nominal_header(HEADER))
    monkeypatch.setattr(testmode, "run_frame", lambda *args: pytest.fail("no frame may run"))
    assert testmode.main([]) == 2
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert testmode.main([]) == 2


def test_run_frame_fails_loudly_and_keeps_its_log(tmp_path, monkeypatch, capsys):
    print("an ngspice stop fails the frame, names its log, and leaves the log in the frame's folder")
    import subprocess

    import taplog.testmode as testmode
    root = tmp_path / "root"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "readout_ctrl.vvp").write_text("")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cluster\n.ends cluster\n")
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 1.38591e-05\nsimulation(s) aborted\n"

    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout="Circuit: test frame\n", stderr=stopped)

    monkeypatch.setattr(testmode.subprocess, "run", ngspice)
    with pytest.raises(ForcedFrameError, match="ngspice failed on the nominal frame"):
        testmode.run_frame(tmp_path / "run", "nominal", HEADER, netlist, root, 81, 81)
    assert "Timestep too small" in (tmp_path / "run" / "nominal" / "frame.log").read_text()
    assert "Timestep too small" in capsys.readouterr().err
