import math

import numpy as np
import pytest

from rastank.measure import crossings
from rastank.raw import RawError, read_raw
from rastank.spice import figures, run_ngspice

TAU = 1e3 * 1e-9  # r1 times c1 in the deck
NAMES = ["time", "v(in)", "v(out)", "i(v1)"]


@pytest.fixture(scope="module")
def run(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    stdout = run_ngspice(cases / "rc_step.sp", folder, timeout_s=60)
    return folder, figures(stdout)


def damaged(source, target, edit):
    target.write_bytes(edit(source.read_bytes()))
    return target


def header_end(blob):
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in blob:
            return blob.index(marker) + len(marker)
    raise AssertionError("no data marker")


# GOOD FILES

@pytest.mark.parametrize("name", ["rc_ascii.raw", "rc_binary.raw"])
def test_transient_plot(run, name):
    folder, _ = run
    plots = read_raw(folder / name)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.name == "Transient Analysis"
    assert plot.names == NAMES
    assert plot["time"].dtype == np.float64

    # Time constant from the slope of log(1 - v) during the charge
    time, out = plot["time"], plot["v(out)"]
    charging = (out > 0.05) & (out < 0.95)
    slope = np.polyfit(time[charging], np.log(1 - out[charging]), 1)[0]
    assert -1 / slope == pytest.approx(TAU, rel=0.01)

    assert np.allclose(plot["i(v1)"], -(plot["v(in)"] - out) / 1e3, atol=1e-9)


def test_formats_agree_and_match_measure(run):
    folder, found = run
    ascii_plot = read_raw(folder / "rc_ascii.raw")[0]
    binary_plot = read_raw(folder / "rc_binary.raw")[0]
    for name in NAMES:
        assert np.allclose(ascii_plot[name], binary_plot[name], rtol=1e-14, atol=1e-30)

    time = binary_plot["time"]
    start = crossings(time, binary_plot["v(in)"], 0.5)[0]
    half = crossings(time, binary_plot["v(out)"], 0.5)[0]
    assert half - start == pytest.approx(found["t_half"], rel=1e-3)
    assert found["t_half"] == pytest.approx(TAU * math.log(2), rel=0.01)


@pytest.mark.parametrize("name", ["rc_ac_ascii.raw", "rc_ac_binary.raw"])
def test_complex_plot(run, name):
    folder, _ = run
    plot = read_raw(folder / name)[0]
    assert plot.flags == "complex"
    assert plot["v(out)"].dtype == np.complex128
    frequency = plot["frequency"].real
    expected = 1 / (1 + 2j * np.pi * frequency * TAU)
    assert np.allclose(plot["v(out)"] / plot["v(in)"], expected, rtol=1e-6)


def test_plots_in_sequence(run, tmp_path):
    folder, _ = run
    joined = tmp_path / "joined.raw"
    joined.write_bytes((folder / "rc_binary.raw").read_bytes() + (folder / "rc_ac_ascii.raw").read_bytes())
    plots = read_raw(joined)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert plots[1].names == ["frequency", "v(in)", "v(out)"]


# DAMAGED FILES

def cut_mid_header(blob):
    return blob[: blob.index(b"No. Points:") + 5]


def cut_mid_data(blob):
    start = header_end(blob)
    return blob[: start + (len(blob) - start) // 2]


def cut_last_point(blob):
    if b"Values:\n" in blob:
        return blob[: blob.rindex(b"\n\n ") + 2]
    return blob[: -8 * len(NAMES)]


def cut_inside_value(blob):
    return blob.rstrip(b"\n")[:-1]


@pytest.mark.parametrize("name", ["rc_ascii.raw", "rc_binary.raw"])
@pytest.mark.parametrize("cut", [cut_mid_header, cut_mid_data, cut_last_point, cut_inside_value])
def test_truncated(run, tmp_path, name, cut):
    folder, _ = run
    path = damaged(folder / name, tmp_path / name, cut)
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_ascii.raw", "rc_binary.raw"])
@pytest.mark.parametrize("field", [b"No. Points:", b"Flags:", b"Plotname:"])
def test_missing_field(run, tmp_path, name, field):
    folder, _ = run

    def drop(blob):
        start = blob.index(field)
        return blob[:start] + blob[blob.index(b"\n", start) + 1:]

    with pytest.raises(RawError, match="field"):
        read_raw(damaged(folder / name, tmp_path / name, drop))


@pytest.mark.parametrize("name", ["rc_ascii.raw", "rc_binary.raw"])
def test_variable_count_disagrees(run, tmp_path, name):
    folder, _ = run
    path = damaged(folder / name, tmp_path / name,
                   lambda blob: blob.replace(b"No. Variables: 4", b"No. Variables: 5"))
    with pytest.raises(RawError, match="variables"):
        read_raw(path)


def test_garbled_number(run, tmp_path):
    folder, _ = run

    def garble(blob):
        start = blob.index(b"\n 5\t")
        value = blob.index(b"\t", start + 4) + 1
        return blob[:value] + b"4.5e-0x7" + blob[blob.index(b"\n", value):]

    with pytest.raises(RawError, match="garbled"):
        read_raw(damaged(folder / "rc_ascii.raw", tmp_path / "garbled.raw", garble))
