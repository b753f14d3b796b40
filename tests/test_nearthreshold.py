# Near-threshold measurement tests
import math

import numpy as np
import pytest

from taplog import nearthreshold as nt

VDD = 1.08


def test_dwell_of_a_linear_fall():
    # outb falls from VDD to 0 over 100 ns, so it spends 60 ns between 20% and 80%
    time = np.linspace(0, 1e-6, 1001)
    outb = np.clip(VDD * (1 - (time - 400e-9) / 100e-9), 0, VDD)
    dwell = nt.longest_dwell(time, outb, 0.2 * VDD, 0.8 * VDD)
    assert dwell == pytest.approx(60e-9, rel=1e-3)


def test_dwell_picks_the_longer_stretch_in_either_order():
    time = np.linspace(0, 2e-6, 2001)
    for first, second in ((30e-9, 300e-9), (300e-9, 30e-9)):
        middle = ((time > 200e-9) & (time < 200e-9 + first)) | ((time > 1.2e-6) & (time < 1.2e-6 + second))
        signal = np.where(middle, VDD / 2, VDD)
        assert nt.longest_dwell(time, signal, 0.2 * VDD, 0.8 * VDD) == pytest.approx(300e-9, abs=2e-9)


def test_dwell_is_zero_for_a_clean_rail():
    time = np.linspace(0, 1e-6, 11)
    assert nt.longest_dwell(time, np.full(11, VDD), 0.2 * VDD, 0.8 * VDD) == 0.0


def test_dwell_runs_to_the_end_of_the_window():
    time = np.linspace(0, 1e-6, 101)
    outb = np.where(time > 0.75e-6, VDD / 2, VDD)
    assert nt.longest_dwell(time, outb, 0.2 * VDD, 0.8 * VDD) == pytest.approx(0.25e-6, abs=1e-8)


def sweep_waves(overdrives, fire_at, rest_levels, switch_level=0.5, dwell=10e-9):
    """Waveforms of a sweep: each pixel rests or fires in each period as told."""
    count = len(overdrives)
    time = np.arange(0, count * nt.PERIOD, 5e-9)
    node = 0.4
    waves = {"time": time, "vddpix": np.full(time.size, VDD), "ramp": np.full(time.size, node - 0.05)}
    for column, row in nt.PIXELS:
        waves[f"pd_{column}_{row}"] = np.full(time.size, node)
        for signal in ("o2", "outb", "req"):
            waves[nt.column_name((column, row), signal)] = np.zeros(time.size)
    for index, overdrive in enumerate(overdrives):
        start = index * nt.PERIOD
        step = start + nt.STEP
        window = (time >= start) & (time < start + nt.PERIOD)
        after = window & (time >= step)
        waves["ramp"][after] = node + overdrive * 1e-3
        for pixel in nt.PIXELS:
            o2 = waves[nt.column_name(pixel, "o2")]
            outb = waves[nt.column_name(pixel, "outb")]
            req = waves[nt.column_name(pixel, "req")]
            outb[window] = VDD
            if index in fire_at:
                fire = step + fire_at[index]
                rising = after & (time < fire)
                o2[rising] = switch_level * (time[rising] - step) / (fire - step)
                fallen = window & (time >= fire)
                o2[fallen] = VDD
                edge = window & (time >= fire) & (time < fire + dwell)
                outb[edge] = VDD * (1 - 0.8 * (time[edge] - fire) / dwell)
                outb[window & (time >= fire + dwell)] = 0.0
                req[window & (time >= fire + dwell)] = VDD
            else:
                o2[after] = rest_levels[index]
    return waves


def test_figures_of_a_sweep():
    overdrives = [0.0, 0.1, 0.2, 0.3]
    rests = {0: 0.05, 1: 0.30, 2: 0.20}
    waves = sweep_waves(overdrives, {3: 2e-6}, rests)
    nodes = nt.found_node(waves, count=2)
    results = nt.decisions(waves, overdrives, nodes)
    values = nt.figures(results)
    assert values["rest_v"] == pytest.approx(0.30)
    # outb leaves 80% one point after the fire, at 5 ns of a 10 ns fall through 0.8 VDD
    assert values["switch_v"] == pytest.approx(VDD, abs=1e-9)
    assert values["threshold_mv"] == pytest.approx(0.3, abs=1e-6)
    assert values["slowest_request_us"] == pytest.approx(2.01, abs=0.01)
    assert values["outb_dwell_ns"] < 10


def test_highest_rest_wins_in_either_order():
    overdrives = [0.0, 0.1, 0.2]
    for rests in ({0: 0.1, 1: 0.4}, {0: 0.4, 1: 0.1}):
        waves = sweep_waves(overdrives, {2: 1e-6}, rests)
        values = nt.figures(nt.decisions(waves, overdrives, nt.found_node(waves, count=2)))
        assert values["rest_v"] == pytest.approx(0.4)


def test_a_sweep_that_never_fires_fails():
    overdrives = [0.0, 0.1]
    waves = sweep_waves(overdrives, {}, {0: 0.1, 1: 0.2})
    results = nt.decisions(waves, overdrives, nt.found_node(waves, count=2))
    with pytest.raises(nt.NearThresholdError, match="reach the threshold"):
        nt.figures(results)


def test_a_sweep_that_always_fires_fails():
    overdrives = [0.0, 0.1]
    waves = sweep_waves(overdrives, {0: 1e-6, 1: 0.5e-6}, {})
    results = nt.decisions(waves, overdrives, nt.found_node(waves, count=2))
    with pytest.raises(nt.NearThresholdError, match="below the threshold"):
        nt.figures(results)


def test_a_moving_node_fails():
    waves = sweep_waves([0.0, 0.1], {}, {0: 0.1, 1: 0.2})
    waves["pd_1_1"] = waves["pd_1_1"] + np.where(waves["time"] > nt.PERIOD, 1e-4, 0)
    with pytest.raises(nt.NearThresholdError, match="moved"):
        nt.found_node(waves, count=2)


def test_a_missing_vector_fails():
    overdrives = [0.0, 0.1]
    waves = sweep_waves(overdrives, {1: 1e-6}, {0: 0.1})
    nodes = nt.found_node(waves, count=2)
    del waves[nt.column_name((1, 0), "outb")]
    with pytest.raises(nt.NearThresholdError, match="lacks"):
        nt.decisions(waves, overdrives, nodes)


def test_a_short_sweep_fails():
    overdrives = [0.0, 0.1]
    waves = sweep_waves(overdrives, {1: 1e-6}, {0: 0.1})
    nodes = nt.found_node(waves, count=2)
    with pytest.raises(nt.NearThresholdError, match="ended"):
        nt.decisions(waves, overdrives + [0.2], nodes)


def test_a_request_before_the_step_fails():
    overdrives = [0.0, 0.1]
    waves = sweep_waves(overdrives, {1: 1e-6}, {0: 0.1})
    nodes = nt.found_node(waves, count=2)
    req = waves[nt.column_name((0, 1), "req")]
    req[(waves["time"] > 2e-6) & (waves["time"] < 2.5e-6)] = VDD
    with pytest.raises(nt.NearThresholdError, match="before"):
        nt.decisions(waves, overdrives, nodes)


def test_probe_names_follow_the_netlist():
    flat = nt.probes("X1 xp00_xcmp_o2 a b c sg13_lv_nmos")
    assert flat[(1, 0)]["outb"] == "xcl.xp10_xcmp_outb"
    schematic = nt.probes(".subckt cluster\nXP00 a b pixel")
    assert schematic[(0, 1)]["o2"] == "xcl.xp01.xcmp.o2"
    assert schematic[(0, 1)]["req"] == "xcl.xp01.req"


def test_ramp_points_run_forward_and_hold_each_level():
    points = nt.ramp_points(0.4, [0.0, 0.5])
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    at_step = [v for t, v in points if math.isclose(t, nt.PERIOD + nt.STEP + 1e-9)]
    assert at_step == [pytest.approx(0.4005)]


def decision(nominal, pixel, fired):
    return nt.Decision(nominal_mv=nominal, overdrive_mv=nominal, pixel=pixel,
                       request_us=1.0 if fired else float("nan"), rest_v=float("nan") if fired else 0.2,
                       switch_v=0.5 if fired else float("nan"), dwell_ns=5.0)


def test_bracket_between_resting_and_firing_levels():
    results = [decision(level, pixel, level >= 0.3) for level in (0.0, 0.1, 0.2, 0.3, 0.4) for pixel in nt.PIXELS]
    assert nt.bracket(results) == (0.2, 0.3)
    # a level where the pixels split belongs to neither side
    results += [decision(0.25, pixel, pixel == (1, 1)) for pixel in nt.PIXELS]
    assert nt.bracket(results) == (0.2, 0.3)


def test_bracket_fails_when_the_levels_miss_the_threshold():
    with pytest.raises(nt.NearThresholdError, match="span"):
        nt.bracket([decision(level, pixel, True) for level in (0.0, 0.1) for pixel in nt.PIXELS])
    with pytest.raises(nt.NearThresholdError, match="span"):
        nt.bracket([decision(level, pixel, False) for level in (0.0, 0.1) for pixel in nt.PIXELS])


def test_bracket_fails_on_a_rest_above_a_fire():
    results = [decision(0.1, pixel, True) for pixel in nt.PIXELS] + [decision(0.2, pixel, False) for pixel in nt.PIXELS]
    with pytest.raises(nt.NearThresholdError, match="rested"):
        nt.bracket(results)
