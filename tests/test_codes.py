# Code extraction tests
import numpy as np
import pytest

from taplog.codes import WaveformError, extract_reads, load_waveforms, tally
from taplog.frame import frame_figures

VDD = 1.2


def readout_file(path, reads, vdd=VDD, edge=2e-9, swap_strobe=False):
    """Synthetic readout waveform: one 1 us strobe a read, address and code valid from 100 ns ahead to 100 ns after."""
    names = ["time", "v(lstb)", "v(lrow)", "v(lcol)"] + [f"v(lc{b})" for b in range(7)]
    points = []
    level = {name: 0.0 for name in names[1:]}
    t = 0.0
    points.append([t] + [level[n] for n in names[1:]])
    for start, column, row, code in reads:
        t_set = start - 100e-9
        points.append([t_set] + [level[n] for n in names[1:]])
        level["v(lrow)"] = vdd * row
        level["v(lcol)"] = vdd * column
        for b in range(7):
            level[f"v(lc{b})"] = vdd * ((code >> b) & 1)
        points.append([t_set + edge] + [level[n] for n in names[1:]])
        points.append([start] + [level[n] for n in names[1:]])
        level["v(lstb)"] = 0.0 if swap_strobe else vdd
        points.append([start + edge] + [level[n] for n in names[1:]])
        points.append([start + 1e-6] + [level[n] for n in names[1:]])
        level["v(lstb)"] = vdd if swap_strobe else 0.0
        points.append([start + 1e-6 + edge] + [level[n] for n in names[1:]])
        points.append([start + 1.1e-6] + [level[n] for n in names[1:]])
        for name in names[2:]:
            level[name] = 0.0
        points.append([start + 1.1e-6 + edge] + [level[n] for n in names[1:]])
    points.append([points[-1][0] + 1e-6] + [level[n] for n in names[1:]])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in points:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


FRAME = [(430e-6, 0, 0, 38), (455e-6, 1, 0, 66), (480e-6, 0, 1, 93), (494e-6, 1, 1, 107)]
PIXELS = {(0, 0): 100e-12, (1, 0): 10e-9, (0, 1): 1e-6, (1, 1): 10e-6}


def test_known_frame_is_read_back(tmp_path):
    print("extracting four reads from a synthetic frame")
    reads = extract_reads(load_waveforms(readout_file(tmp_path / "f.dat", FRAME)), VDD)
    assert [(r.column, r.row, r.code) for r in reads] == [(c, r, k) for _, c, r, k in FRAME]
    assert reads[0].time == pytest.approx(430e-6, abs=5e-9)


def test_only_rising_strobe_edges_count(tmp_path):
    print("a strobe idling high and pulsing low must not be read as the frame")
    reads = extract_reads(load_waveforms(readout_file(tmp_path / "f.dat", FRAME, swap_strobe=True)), VDD)
    assert [(r.column, r.row, r.code) for r in reads] != [(c, r, k) for _, c, r, k in FRAME]


def test_frame_figures_ordered(tmp_path):
    print("figures of a well ordered frame")
    reads = extract_reads(load_waveforms(readout_file(tmp_path / "f.dat", FRAME)), VDD)
    figures, counts, codes = frame_figures(reads, PIXELS)
    assert figures["wrong_reads"] == 0
    assert figures["min_code_step"] == 14
    assert figures["slope_lsb_per_decade"] == pytest.approx(np.polyfit([-10, -8, -6, -5], [38, 66, 93, 107], 1)[0])


def test_double_and_missing_reads_count(tmp_path):
    print("a double read and a missing pixel are both wrong reads")
    frame = FRAME[:3] + [(500e-6, 0, 0, 40)]
    reads = extract_reads(load_waveforms(readout_file(tmp_path / "f.dat", frame)), VDD)
    figures, counts, _ = frame_figures(reads, PIXELS)
    assert counts[(0, 0)] == 2 and counts[(1, 1)] == 0
    assert figures["wrong_reads"] == 2
    assert "min_code_step" not in figures


def test_stray_address_counts():
    print("a read of no listed pixel is a wrong read")
    _, strays = tally([type("R", (), {"column": 1, "row": 1})()], {(0, 0): 1e-9})
    assert strays == 1


def test_missing_file_fails(tmp_path):
    print("a missing waveform file must fail")
    with pytest.raises(WaveformError):
        load_waveforms(tmp_path / "none.dat")


def test_garbled_file_fails(tmp_path):
    print("a garbled waveform file must fail")
    path = tmp_path / "g.dat"
    path.write_text("time v(lstb)\n0 0\n1e-6 x\n")
    with pytest.raises(WaveformError):
        load_waveforms(path)


def test_missing_column_fails(tmp_path):
    print("waveforms without the code bits must fail")
    path = tmp_path / "m.dat"
    path.write_text("time v(lstb) v(lrow) v(lcol)\n0 0 0 0\n1e-6 1.2 0 0\n2e-6 0 0 0\n")
    with pytest.raises(WaveformError):
        extract_reads(load_waveforms(path), VDD)


def test_short_columns_fail(tmp_path):
    print("a line with too few columns must fail")
    path = tmp_path / "s.dat"
    path.write_text("time v(lstb) v(lrow)\n0 0 0\n1e-6 1.2\n")
    with pytest.raises(WaveformError):
        load_waveforms(path)


def test_burst_strobe_gives_one_read_a_cycle(tmp_path):
    print("a strobe held for two cycles carries two reads, each with its own address")
    names = ["time", "v(lstb)", "v(lrow)", "v(lcol)"] + [f"v(lc{b})" for b in range(7)]
    code = 83
    bits = [VDD * ((code >> b) & 1) for b in range(7)]
    rows = [
        [0.0, 0, 0, 0] + [0] * 7,
        [20.0e-6, 0, 0, 0] + bits,
        [20.002e-6, VDD, 0, 0] + bits,
        [21.0e-6, VDD, 0, 0] + bits,
        [21.002e-6, VDD, 0, VDD] + bits,
        [22.0e-6, VDD, 0, VDD] + bits,
        [22.002e-6, 0, 0, VDD] + bits,
        [23.0e-6, 0, 0, 0] + [0] * 7,
    ]
    path = tmp_path / "burst.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    reads = extract_reads(load_waveforms(path), VDD)
    assert [(r.column, r.row, r.code) for r in reads] == [(0, 0, 83), (1, 0, 83)]
    assert reads[1].time - reads[0].time == pytest.approx(1e-6)
    assert len(extract_reads(load_waveforms(path), VDD, cycle=2e-6)) == 1


def test_window_picks_one_frame_of_two():
    print("reads are kept by strobe time, and a window that ends first is refused")
    import argparse
    from taplog.codes import Read
    from taplog.frame import parse_window, within
    reads = [Read(430e-6, 0, 0, 38), Read(513.9e-6, 1, 1, 126), Read(942e-6, 0, 0, 45)]
    assert within(reads, parse_window("0,514.5e-6")) == reads[:2]
    assert within(reads, parse_window("514.5e-6,1027e-6")) == reads[2:]
    assert within(reads, None) == reads
    with pytest.raises(argparse.ArgumentTypeError):
        parse_window("5e-4,1e-4")
    with pytest.raises(argparse.ArgumentTypeError):
        parse_window("soon")


def test_second_frame_against_the_first_line():
    print("a second frame on the first frame's line reads 0 wrong, a missing pixel gives no distance")
    from taplog.codes import Read
    from taplog.frame import between_figures
    first = [Read(430e-6, 0, 0, 40), Read(455e-6, 1, 0, 68), Read(482e-6, 0, 1, 96), Read(496e-6, 1, 1, 110)]
    pixels = {(0, 0): 1e-10, (1, 0): 1e-8, (0, 1): 1e-6, (1, 1): 1e-5}
    between = {(0, 0): 1e-9, (1, 0): 1e-7}
    on_line = [Read(950e-6, 0, 0, 54), Read(960e-6, 1, 0, 82)]
    values = between_figures(first, pixels, on_line, between)[3]
    assert values["between_wrong_reads"] == 0
    assert values["between_line_distance_lsb"] == pytest.approx(0.0, abs=1e-9)
    off_line = [Read(950e-6, 0, 0, 54), Read(960e-6, 1, 0, 85)]
    assert between_figures(first, pixels, off_line, between)[3]["between_line_distance_lsb"] == pytest.approx(3.0)
    missing = between_figures(first, pixels, on_line[:1], between)[3]
    assert missing["between_wrong_reads"] == 1 and "between_line_distance_lsb" not in missing
