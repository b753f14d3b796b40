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
