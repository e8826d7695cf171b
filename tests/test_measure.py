# Bench measurement tests

import re

import pytest

from nerasdm import measure

VDD, B = 1.8, 0.6
KAPPA, DELTA = 10e-6, 0.3


def widths(x):
    return 2 * KAPPA * DELTA / (B - x), 2 * KAPPA * DELTA / (B + x)


def square(segments, start=1e-6, edge=2e-9):
    """Times and OUT levels for (x, pairs) segments of an ideal modulator."""
    times, values, time = [0.0], [0.0], start
    for x, pairs in segments:
        high, low = widths(x)
        for _ in range(pairs):
            for level, width in ((VDD, high), (0.0, low)):
                times += [time, time + edge]
                values += [VDD - level, level]
                time += width
    return times + [time + 1e-6], values + [values[-1]]


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def figures(capsys):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out):
        found.setdefault(name, []).append(float(value))
    return found


# convert
def test_convert_reads_period_and_error(tmp_path, capsys):
    for name, share in measure.CONVERT_INPUTS.items():
        times, out = square([(share * B, 8)])
        write(tmp_path / f"convert_{name}.txt", {"time": times, "v(out)": out})
    measure.convert(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["period_us"] == [pytest.approx(4 * KAPPA * DELTA / B * 1e6, rel=1e-4)]
    assert found["err_pct_fs"] == [pytest.approx(0, abs=0.01)] * 3
    assert found["duty_plus"] == [pytest.approx(0.75, abs=1e-4)]


def test_convert_error_has_its_sign(tmp_path, capsys):
    for name, share in measure.CONVERT_INPUTS.items():
        times, out = square([(share * B + 0.006, 8)])
        write(tmp_path / f"convert_{name}.txt", {"time": times, "v(out)": out})
    measure.convert(tmp_path, VDD, B)
    assert figures(capsys)["err_pct_fs"] == [pytest.approx(1.0, abs=0.01)] * 3


def test_convert_without_a_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.convert(tmp_path, VDD, B)


def test_convert_with_too_few_pairs_fails(tmp_path):
    for name in measure.CONVERT_INPUTS:
        times, out = square([(0.0, 1)])
        write(tmp_path / f"convert_{name}.txt", {"time": times, "v(out)": out})
    with pytest.raises(measure.MeasureError, match="settled pulse pairs"):
        measure.convert(tmp_path, VDD, B)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "convert_minus.txt").write_text("time v(out)\n0 0\n1e-6 x\n2e-6 0\n")
    with pytest.raises(measure.MeasureError, match=":3: "):
        measure.convert(tmp_path, VDD, B)


# linearity
def linearity_case(tmp_path, bends):
    inputs = [B * (-0.5 + step / 8) for step in range(9)]
    segments = [(x + bend, 10) for x, bend in zip(inputs, bends)]
    times, out = square(segments)
    vin, boundary, index = [], 1e-6, 0
    starts = []
    for x, pairs in segments:
        starts.append(boundary)
        high, low = widths(x)
        boundary += pairs * (high + low)
    for time in times:
        while index + 1 < len(starts) and time >= starts[index + 1]:
            index += 1
        vin.append(0.9 + inputs[index])
    write(tmp_path / "linearity.txt", {"time": times, "v(out)": out, "v(vin_source)": vin, "v(vcm_source)": [0.9] * len(times)})


@pytest.mark.parametrize("bends, expected", [
    ([0, 0, 0, 0.006, 0, -0.003, 0, 0, 0], 0.921),
    ([0, 0, 0, -0.003, 0, 0.006, 0, 0, 0], 0.918),
])
def test_linearity_takes_the_largest_distance(tmp_path, capsys, bends, expected):
    linearity_case(tmp_path, bends)
    measure.linearity(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["span"] == [pytest.approx(0.5, rel=0.01)]
    assert found["inl_pct_fs"] == [pytest.approx(expected, abs=0.005)]


def test_linearity_of_a_straight_line_is_zero(tmp_path, capsys):
    linearity_case(tmp_path, [0] * 9)
    measure.linearity(tmp_path, VDD, B)
    assert figures(capsys)["inl_pct_fs"] == [pytest.approx(0, abs=0.005)]


def test_linearity_needs_nine_steps(tmp_path):
    times, out = square([(0.0, 20)])
    write(tmp_path / "linearity.txt", {"time": times, "v(out)": out, "v(vin_source)": [0.9] * len(times), "v(vcm_source)": [0.9] * len(times)})
    with pytest.raises(measure.MeasureError, match="1 input steps"):
        measure.linearity(tmp_path, VDD, B)


# wake
def wake_case(tmp_path, name, first_widths, x=0.0):
    high, low = widths(x)
    times, out, pd = [0.0, 5e-6, 5e-6 + 2e-9], [0.0, 0.0, 0.0], [VDD, VDD, 0.0]
    time = 12e-6
    for width in first_widths + [high] * 4:
        times += [time, time + 2e-9, time + width, time + width + 2e-9]
        out += [0.0, VDD, VDD, 0.0]
        pd += [0.0] * 4
        time += width + low
    write(tmp_path / f"wake_{name}.txt", {"time": times, "v(pd)": pd, "v(out)": out})
    return time


def test_wake_finds_the_first_settled_pulse(tmp_path, capsys):
    high = widths(0.0)[0]
    low = widths(0.0)[1]
    wake_case(tmp_path, "minus", [0.9 * high, 1.01 * high])
    wake_case(tmp_path, "zero", [1.05 * high])
    wake_case(tmp_path, "plus", [])
    measure.wake(tmp_path, VDD, B)
    assert figures(capsys)["t_wake_us"] == pytest.approx([7.0 + 1e6 * (0.9 * high + low), 7.0 + 1e6 * (1.05 * high + low), 7.0], abs=0.01)


def test_wake_without_pd_release_fails(tmp_path):
    for name in measure.CONVERT_INPUTS:
        wake_case(tmp_path, name, [])
    path = tmp_path / "wake_zero.txt"
    path.write_text(path.read_text().replace(f"{VDD:.12e}", f"{0:.12e}"))
    with pytest.raises(measure.MeasureError, match="0 PD releases"):
        measure.wake(tmp_path, VDD, B)


# offset
@pytest.mark.parametrize("x, expected", [(0.006, 1.0), (-0.012, -2.0)])
def test_offset_is_percent_of_the_duty_span(tmp_path, capsys, x, expected):
    times, out = square([(x, 8)])
    write(tmp_path / "offset.txt", {"time": times, "v(out)": out})
    measure.offset(tmp_path, VDD, B)
    assert figures(capsys)["duty_offset_pct_fs"] == [pytest.approx(expected, abs=0.01)]


def test_wake_with_two_pulses_fails(tmp_path):
    for name in measure.CONVERT_INPUTS:
        wake_case(tmp_path, name, [])
    path = tmp_path / "wake_minus.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:4 + 2 * 4]) + "\n")
    with pytest.raises(measure.MeasureError, match="2 high pulses after release, 3 needed"):
        measure.wake(tmp_path, VDD, B)


# command line
def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert measure.main(["convert", "--folder", str(tmp_path), "--vdd", "1.8", "-b", "0.6"]) == 1
    assert "error: " in capsys.readouterr().out
