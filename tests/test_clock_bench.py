import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from rastank.raw import Plot

SPEC = importlib.util.spec_from_file_location("clock_bench", ROOT / "bench" / "clock.py")
clock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock)

F_TANK = 4e9
VDD = 1.8


def square(time, frequency, duty=0.5, high=VDD):
    return np.where((time * frequency) % 1.0 < duty, high, 0.0)


def record(stop=48e-9, points=400001):
    return np.linspace(0.0, stop, points)


# EDGE FREQUENCY

def test_edge_frequency_of_square():
    time = record()
    value = clock.edge_frequency(time, square(time, F_TANK), VDD / 2, 24e-9, 48e-9)
    assert value == pytest.approx(F_TANK, rel=1e-4)


def test_edge_frequency_counts_rising_edges_only():
    time = record()
    wave = square(time, F_TANK / 32, duty=0.3)
    assert clock.edge_frequency(time, wave, VDD / 2, 0.0, 48e-9) == pytest.approx(F_TANK / 32, rel=1e-3)


def test_edge_frequency_of_static_or_weak_output_is_zero():
    time = record()
    assert clock.edge_frequency(time, np.full_like(time, VDD), VDD / 2, 24e-9, 48e-9) == 0.0
    weak = 0.3 + 0.29 * np.sin(2 * np.pi * F_TANK * time)
    assert clock.edge_frequency(time, weak, VDD / 2, 24e-9, 48e-9) == 0.0


def test_edge_frequency_rejects_window_outside_record():
    time = record()
    with pytest.raises(ValueError):
        clock.edge_frequency(time, square(time, F_TANK), VDD / 2, 24e-9, 60e-9)


def test_edge_frequency_rejects_garbled_input():
    time = record()
    wave = square(time, F_TANK)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        clock.edge_frequency(time, wave, VDD / 2, 24e-9, 48e-9)
    with pytest.raises(ValueError):
        clock.edge_frequency(time[:-1], square(time, F_TANK), VDD / 2, 24e-9, 48e-9)


# RATIO ERROR

def test_ratio_error_of_exact_divider_is_zero():
    assert clock.ratio_error_pct(F_TANK, F_TANK / 32, 32) == pytest.approx(0.0, abs=1e-12)


def test_ratio_error_of_lost_cycles():
    # 38.6 tank cycles a divider period read as 32
    assert clock.ratio_error_pct(F_TANK, F_TANK / 38.6, 32) == pytest.approx(100 * (1 - 32 / 38.6), rel=1e-9)
    assert clock.ratio_error_pct(F_TANK, F_TANK / 16, 32) == pytest.approx(100.0, rel=1e-9)


def test_ratio_error_of_static_output_is_full():
    assert clock.ratio_error_pct(F_TANK, 0.0, 1) == pytest.approx(100.0)


def test_ratio_error_rejects_bad_input():
    for args in ((0.0, 1e9, 1), (np.nan, 1e9, 1), (F_TANK, -1.0, 1), (F_TANK, np.inf, 1), (F_TANK, 1e9, 0)):
        with pytest.raises(ValueError):
            clock.ratio_error_pct(*args)


# FIGURES OF A RECORD

def plot_of(time, vectors):
    data = dict(vectors, time=time)
    return Plot(title="test", name="tran", flags="real", names=list(data), data=data)


def clocks_record(clkp_frequency=F_TANK, pdiv_frequency=F_TANK / 32):
    time = record()
    wave = 0.3 * np.sin(2 * np.pi * F_TANK * time)
    vectors = {"v(xchip.vcop)": VDD + wave, "v(xchip.vcon)": VDD - wave,
               "v(clkp)": square(time, clkp_frequency), "v(clkn)": square(time + 0.125e-9, F_TANK),
               "v(xchip.dclk)": square(time, F_TANK), "v(xchip.pdiv)": square(time, pdiv_frequency)}
    return plot_of(time, vectors)


def test_clock_figures_of_healthy_record():
    figures = clock.clock_figures(clocks_record(), VDD)
    assert figures["tank_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["tank_swing_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["error_pct"] < 0.01


def test_clock_figures_take_the_worse_of_clock_and_divider():
    figures = clock.clock_figures(clocks_record(pdiv_frequency=F_TANK / 38.6), VDD)
    assert figures["error_pct"] == pytest.approx(figures["pdiv_error_pct"])
    assert figures["error_pct"] == pytest.approx(100 * (1 - 32 / 38.6), rel=1e-2)
    figures = clock.clock_figures(clocks_record(clkp_frequency=F_TANK / 2), VDD)
    assert figures["error_pct"] == pytest.approx(figures["clkp_error_pct"])
    assert figures["error_pct"] == pytest.approx(50.0, rel=1e-3)


def test_clock_figures_reject_short_record():
    plot = clocks_record()
    short = plot_of(plot["time"][:1000], {name: plot[name][:1000] for name in plot.names if name != "time"})
    with pytest.raises(clock.BenchError):
        clock.clock_figures(short, VDD)


def test_clock_figures_reject_missing_vector():
    plot = clocks_record()
    vectors = {name: plot[name] for name in plot.names if name not in ("time", "v(xchip.pdiv)")}
    with pytest.raises(KeyError):
        clock.clock_figures(plot_of(plot["time"], vectors), VDD)


# OPERATING POINT PATH

def test_op_temperatures_step_from_27():
    assert clock.op_temperatures(27.0) == [27.0]
    steps = clock.op_temperatures(-40.0)
    assert steps[0] == 27.0 and steps[-1] == -40.0 and len(steps) == 4
    assert max(abs(np.diff(steps))) <= clock.TEMP_STEP
    steps = clock.op_temperatures(125.0)
    assert steps[0] == 27.0 and steps[-1] == 125.0 and max(abs(np.diff(steps))) <= clock.TEMP_STEP
    with pytest.raises(ValueError):
        clock.op_temperatures(np.nan)


def test_nodeset_lines_skip_device_nodes_and_branches():
    data = {"v(a)": np.array([0.5]), "v(m.x1.msky130#body)": np.array([0.1]), "i(vdd)": np.array([1e-3])}
    lines = clock.nodeset_lines(plot_of(np.array([0.0]), data))
    assert lines == [".nodeset v(a)=0.5"]
    assert clock.nodeset_lines(plot_of(np.array([0.0]), data), ".ic") == [".ic v(a)=0.5"]


def test_nodeset_lines_reject_empty_or_nan():
    with pytest.raises(clock.BenchError):
        clock.nodeset_lines(plot_of(np.array([0.0]), {"i(vdd)": np.array([1e-3])}))
    with pytest.raises(ValueError):
        clock.nodeset_lines(plot_of(np.array([0.0]), {"v(a)": np.array([np.nan])}))
