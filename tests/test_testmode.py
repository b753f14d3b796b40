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


def test_reference_key_ignores_title_and_seed_only():
    print("samples of one corner share the mismatch-free frame, other temperatures and netlists do not")
    from taplog.testmode import reference_key
    nominal = nominal_header(HEADER + ".temp 0\n")
    other_sample = nominal.replace("sample 3", "sample 17").replace("seed=3", "seed=17")
    key = reference_key(nominal, "netlist", [b"deck"])
    assert reference_key(other_sample, "netlist", [b"deck"]) == key
    assert reference_key(nominal.replace(".temp 0", ".temp 70"), "netlist", [b"deck"]) != key
    assert reference_key(nominal.replace("mos_ss", "mos_ff"), "netlist", [b"deck"]) != key
    assert reference_key(nominal, "netlist with one more device", [b"deck"]) != key
    assert reference_key(nominal, "netlist", [b"other deck"]) != key


def test_shared_failure_fails_every_sample(tmp_path, monkeypatch):
    print("a mismatch-free frame that failed once fails the samples that read it")
    import taplog.testmode as testmode
    calls = []

    def failing_frame(*args):
        calls.append(args)
        raise ForcedFrameError("ngspice failed")

    monkeypatch.setattr(testmode, "deck_inputs", lambda root: [b"inputs"])
    monkeypatch.setattr(testmode, "run_frame", failing_frame)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cluster\n.ends cluster\n")
    for _ in range(2):
        with pytest.raises(ForcedFrameError, match="ngspice failed"):
            testmode.shared_nominal(tmp_path, nominal_header(HEADER), netlist, 77, 81)
    assert len(calls) == 1


def test_shared_codes_are_read_back(tmp_path, monkeypatch):
    print("the second sample reads the codes that the first one simulated")
    import taplog.testmode as testmode
    codes = {(0, 0): 83, (1, 0): 82, (0, 1): 83, (1, 1): 84}
    calls = []

    def frame(*args):
        calls.append(args)
        return reads(codes), {}

    monkeypatch.setattr(testmode, "deck_inputs", lambda root: [b"inputs"])
    monkeypatch.setattr(testmode, "run_frame", frame)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cluster\n.ends cluster\n")
    first, simulated = testmode.shared_nominal(tmp_path, nominal_header(HEADER), netlist, 77, 81)
    second, again = testmode.shared_nominal(tmp_path, nominal_header(HEADER).replace("seed=3", "seed=4"), netlist, 77, 81)
    assert first == second == codes
    assert simulated is not None and again is None
    assert len(calls) == 1


def test_header_includes_key_the_frame(tmp_path):
    print("a change in a file that the header includes changes the key; a missing one fails")
    from taplog.testmode import header_includes, reference_key
    cell = tmp_path / "comparator.sp"
    cell.write_text(".subckt comparator\n.ends\n")
    header = nominal_header(HEADER) + f'.include "{cell}"\n'
    key = reference_key(header, "netlist", header_includes(header))
    cell.write_text(".subckt comparator\nXM5 o2 n1 0 0 nmos w=0.5u\n.ends\n")
    assert reference_key(header, "netlist", header_includes(header)) != key
    cell.unlink()
    with pytest.raises(ForcedFrameError):
        header_includes(header)


def test_level_code_and_first_start():
    print("the start code follows the level: 77 at 0.40 V as before, lower and higher levels move it")
    from taplog.testmode import first_start, level_code
    assert level_code(0.40) == 81 and first_start(0.40) == 77
    assert level_code(0.20) == 35 and first_start(0.20) == 31
    assert level_code(0.55) == 115 and first_start(0.55) == 111
    assert first_start(0.06) == 0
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
    print("a mismatch-free frame that fires at its start code runs again sixteen codes lower")
    import taplog.testmode as testmode
    node = {(0, 0): 104, (1, 0): 103, (0, 1): 105, (1, 1): 104}
    starts = []

    def frame(folder, name, header, netlist, root, start, top, level):
        starts.append(start)
        return reads({pixel: max(code, start) for pixel, code in node.items()}), {}

    monkeypatch.setattr(testmode, "run_frame", frame)
    assert testmode.nominal_frames(tmp_path, "", "n", tmp_path, 111, 115, 0.55) == node
    assert starts == [111, 95]


def test_nominal_frame_gives_up_after_its_tries(tmp_path, monkeypatch):
    print("a frame that fires at its start code every time fails after four starts, the last one included")
    import taplog.testmode as testmode
    starts = []

    def frame(folder, name, header, netlist, root, start, top, level):
        starts.append(start)
        return reads({pixel: start for pixel in testmode.PIXELS}), {}

    monkeypatch.setattr(testmode, "run_frame", frame)
    with pytest.raises(ForcedFrameError, match="start code"):
        testmode.nominal_frames(tmp_path, "", "n", tmp_path, 77, 81, 0.40)
    assert starts == [77, 61, 45, 29]


def test_nominal_frame_one_pixel_early_is_enough(tmp_path, monkeypatch):
    print("one early pixel, whichever it is, sends the frame lower; a missing pixel fails at once")
    import taplog.testmode as testmode
    for early in testmode.PIXELS:
        starts = []

        def frame(folder, name, header, netlist, root, start, top, level):
            starts.append(start)
            codes = {pixel: 80 for pixel in testmode.PIXELS}
            if start == 77:
                codes[early] = 77
            return reads(codes), {}

        monkeypatch.setattr(testmode, "run_frame", frame)
        assert testmode.nominal_frames(tmp_path, "", "n", tmp_path, 77, 81, 0.40)[early] == 80
        assert starts == [77, 61]

    def missing(folder, name, header, netlist, root, start, top, level):
        return reads({(0, 0): 80, (1, 0): 80, (0, 1): 80}), {}

    monkeypatch.setattr(testmode, "run_frame", missing)
    with pytest.raises(ForcedFrameError, match="not read"):
        testmode.nominal_frames(tmp_path, "", "n", tmp_path, 77, 81, 0.40)
