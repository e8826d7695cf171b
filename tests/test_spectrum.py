# Spectrum and model-bench helpers

import math
import struct

import numpy
import pytest

from nerasdm.decode import Edge, Sample, decode_edges
from nerasdm.measure import MeasureError
from nerasdm.model import ModelError, fit, kit_cells, swap_in_model
from nerasdm.spectrum import SpectrumError, counted, decoded_sndr, resample, sndr
from nerasdm.sndr import read_raw

RATE = 2000.0


def tone(amplitude, frequency, count=64):
    times = numpy.arange(count) / RATE
    return amplitude * numpy.sin(2 * math.pi * frequency * times)


def asdm_edges(x, b=0.6, kappa_delta=3e-6, stop=20e-3):
    """Edges of an ideal ASDM at a constant input, high first."""
    high, low = 2 * kappa_delta / (b - x), 2 * kappa_delta / (b + x)
    edges, time = [], 1.3e-9
    while time < stop:
        edges += [Edge(time, True), Edge(time + high, False)]
        time += high + low
    return edges


# SNDR of known records
def test_harmonic_at_minus_40_db_gives_40_db():
    record = tone(0.24, 250) + tone(0.0024, 750)
    assert sndr(record, RATE, 250, 1000) == pytest.approx(40.0, abs=0.01)


def test_louder_distortion_gives_lower_sndr():
    low = sndr(tone(0.24, 250) + tone(0.0048, 500), RATE, 250, 1000)
    high = sndr(tone(0.24, 250) + tone(0.0012, 500), RATE, 250, 1000)
    assert low == pytest.approx(20 * math.log10(50), abs=0.01)
    assert high == pytest.approx(20 * math.log10(200), abs=0.01)


def test_dc_is_not_counted_as_noise():
    record = tone(0.24, 250) + tone(0.0024, 750) + 0.05
    assert sndr(record, RATE, 250, 1000) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("record, frequency, text", [
    (tone(0.24, 250)[:4], 250, "too short"),
    (numpy.append(tone(0.24, 250)[:-1], numpy.nan), 250, "too short"),
    (tone(0.24, 260), 260, "not a whole number"),
    (tone(0.24, 250), 1250, "not a whole number|outside"),
    (tone(0.24, 250), 250, "no noise"),
])
def test_unusable_record_is_refused(record, frequency, text):
    with pytest.raises(SpectrumError, match=text):
        sndr(record, RATE, frequency, 1000)


# counting and resampling
def test_edges_move_to_the_next_clock_edge():
    moved = counted([Edge(10.01e-6, True), Edge(20.02e-6, False), Edge(30.0e-6, True)])
    assert [edge.time for edge in moved] == pytest.approx([10.05e-6, 20.05e-6, 30.0e-6], abs=1e-12)
    assert [edge.rising for edge in moved] == [True, False, True]


def test_two_edges_in_one_clock_period_are_refused():
    with pytest.raises(SpectrumError, match="one clock period"):
        counted([Edge(10.01e-6, True), Edge(10.03e-6, False)])


def test_constant_pairs_resample_to_their_value():
    samples = [Sample(10e-6 * index + 5e-6, 6e-6, 4e-6, 0.12) for index in range(2000)]
    record = resample(samples, 4e-3, 12e-3, RATE, 1000)
    assert len(record) == 16
    assert record == pytest.approx(numpy.full(16, 0.12), abs=1e-9)


def test_pairs_that_miss_the_filter_span_are_refused():
    samples = [Sample(10e-6 * index + 5e-6, 6e-6, 4e-6, 0.12) for index in range(2000)]
    with pytest.raises(SpectrumError, match="span"):
        resample(samples, 1e-3, 12e-3, RATE, 1000)
    with pytest.raises(SpectrumError, match="no decoded pairs"):
        resample([], 4e-3, 12e-3, RATE, 1000)


@pytest.mark.parametrize("x", [0.1, -0.1])
def test_counted_train_decodes_to_its_input_with_its_sign(x):
    edges = asdm_edges(x)
    moved = counted(edges)
    assert len(moved) == len(edges)
    record = resample(decode_edges(moved, 0.6), 4e-3, 12e-3, RATE, 1000)
    assert record == pytest.approx(numpy.full(16, x), abs=1e-3)


def test_phases_average_the_powers():
    # a DC input has no tone, so every phase is refused the same way
    with pytest.raises(SpectrumError, match="not a whole number|no noise"):
        decoded_sndr(asdm_edges(0.1), 0.6, 4e-3, 12e-3, RATE, 260, 1000, phases=4)
    with pytest.raises(SpectrumError, match="at least one"):
        decoded_sndr(asdm_edges(0.1), 0.6, 4e-3, 12e-3, RATE, 250, 1000, phases=0)


# raw files
def write_raw(path, times, values, flags="real"):
    header = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: " + flags +
              f"\nNo. Variables: 2\nNo. Points: {len(times)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    body = b"".join(struct.pack("<2d", time, value) for time, value in zip(times, values))
    path.write_bytes(header.encode() + body)


def test_raw_file_is_read(tmp_path):
    write_raw(tmp_path / "out.raw", [0.0, 1e-6, 2e-6], [0.0, 1.8, 0.0])
    times, values = read_raw(tmp_path / "out.raw")
    assert list(times) == [0.0, 1e-6, 2e-6]
    assert list(values) == [0.0, 1.8, 0.0]


def test_missing_or_garbled_raw_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "short.raw", [0.0, 1e-6, 2e-6], [0.0, 1.8, 0.0])
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(MeasureError, match="values where"):
        read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "complex.raw", [0.0], [0.0], flags="complex")
    with pytest.raises(MeasureError, match="not real"):
        read_raw(tmp_path / "complex.raw")


# model fit
FIGURES = {
    "ramp": {"kappa_us": 9.5, "lag_ns": 130.0, "t_rdy_us": 2.4},
    "hysteresis": {"delta_s_mv": 300.0, "centre_s_mv": -0.3, "td_up_ns": 205.0, "td_dn_ns": 220.0,
                   "ron_p_kohm": 1.2, "ron_n_kohm": 1.3, "r_load_kohm": 640.0},
}


def test_fit_scales_each_figure():
    values = fit(FIGURES)
    assert values["kappa"] == pytest.approx(9.5e-6)
    assert values["tau_int"] == pytest.approx(130e-9)
    assert values["delta"] == pytest.approx(0.3)
    assert values["y_offset"] == pytest.approx(-0.3e-3)
    assert values["t_up"] == pytest.approx(205e-9)
    assert values["t_down"] == pytest.approx(220e-9)
    assert values["r_on_p"] == pytest.approx(1200)
    assert values["r_in"] == pytest.approx(640e3)


def test_fit_refuses_a_missing_or_negative_figure():
    missing = {"ramp": dict(FIGURES["ramp"]), "hysteresis": dict(FIGURES["hysteresis"])}
    del missing["hysteresis"]["td_up_ns"]
    with pytest.raises(ModelError, match="td_up_ns"):
        fit(missing)
    negative = {"ramp": dict(FIGURES["ramp"], kappa_us=-9.5), "hysteresis": FIGURES["hysteresis"]}
    with pytest.raises(ModelError, match="kappa"):
        fit(negative)


def test_model_takes_the_macro_instance_place():
    body = "* title\nxdut vdd 0 vin vcm vrefp vrefn pd out nerasdm\nwrdata model_zero.txt v(out)\n"
    swapped = swap_in_model(body, {"kappa": 9.5e-6})
    assert "ndut vdd 0 vin vcm vrefp vrefn pd out nerasdm_model" in swapped
    assert ".model nerasdm_model nerasdm_va kappa=9.5e-06" in swapped
    assert "va_zero.txt" in swapped and "xdut" not in swapped
    with pytest.raises(ModelError, match="no 'xdut"):
        swap_in_model("* title\nxother a b nerasdm_core\n", {})


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(ModelError, match="no such kit netlist"):
        kit_cells(tmp_path / "nokit")
