# Bench measurement tests

import bisect
import re
import tomllib
from pathlib import Path

import pytest

from nerasdm import measure
from nerasdm.decode import CLOCK_PERIOD, Word

VDD, B = 1.8, 0.6
KAPPA, DELTA = 10e-6, 0.3
EDGE = 2e-9
CASES = Path(__file__).parent / "cases"


def widths(x):
    return 2 * KAPPA * DELTA / (B - x), 2 * KAPPA * DELTA / (B + x)


def levels(initial, toggles, end):
    """Breakpoints of a logic level that starts at initial and toggles at the given times."""
    points, level = [(0.0, initial)], initial
    for time in toggles:
        points += [(time, level), (time + EDGE, VDD - level)]
        level = VDD - level
    return points + [(end, level)]


def pulses(pairs, start):
    """Toggle times of OUT for (high, low) pairs from start, closed by a last rising edge."""
    toggles, time = [], start
    for high, low in pairs:
        toggles += [time, time + high]
        time += high + low
    return toggles + [time]


def write(path, columns):
    """Piecewise-linear columns of (time, value) breakpoints, written on one time grid as wrdata does."""
    grid = sorted({time for points in columns.values() for time, _ in points})
    table = {"time": grid}
    for name, points in columns.items():
        times = [time for time, _ in points]
        values = []
        for time in grid:
            index = min(max(bisect.bisect_right(times, time), 1), len(times) - 1)
            (t0, v0), (t1, v1) = points[index - 1], points[index]
            values.append(v1 if time >= t1 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
        table[name] = values
    rows = zip(*table.values())
    path.write_text(" ".join(table) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run(path, pairs, start, pd_toggles=(0.5e-6,)):
    """OUT of the given pairs from start. PD starts high, or low where it toggles an even number of times."""
    out = pulses(pairs, start)
    end = out[-1] + 1e-6
    pd = levels(VDD if len(pd_toggles) % 2 else 0.0, pd_toggles, end)
    write(path, {"v(pd)": pd, "v(out)": levels(0.0, out, end)})


def counted(pairs, start, release):
    """Words that the counter makes of the given pairs from start, running from release, with the time each ends."""
    toggles = pulses(pairs, start)
    ends = [release + CLOCK_PERIOD * round((time - release) / CLOCK_PERIOD) for time in toggles]
    counts = [round((later - earlier) / CLOCK_PERIOD) for earlier, later in zip([release] + ends, ends)]
    return [Word(index % 2, count, index == 0) for index, count in enumerate(counts)], ends


def write_words(path, channel, words, ends):
    """An eprvcd file of one channel in which each word is held a cycle before ack takes it."""
    codes = {signal: chr(33 + index) for index, signal in enumerate(measure.WORD_SIGNALS)}
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {code} {signal}_{channel} $end" for signal, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes.values()] + ["$end"]
    for word, end in zip(words, ends):
        hold = end + (measure.READ_LATENCY - 1) * CLOCK_PERIOD
        fields = {"valid": 1, "level": int(word.level), "partial": int(word.partial), "saturated": int(word.saturated),
                  "overrun": int(word.overrun)} | {f"count{bit}": word.count >> bit & 1 for bit in range(10)}
        lines += [f"#{round(hold * 1e12)}"] + [f"{value}{codes[signal]}" for signal, value in fields.items()]
        lines += [f"#{round((hold + CLOCK_PERIOD) * 1e12)}", f"1{codes['ack']}"]
        lines += [f"#{round((hold + 2 * CLOCK_PERIOD) * 1e12)}", f"0{codes['ack']}", f"0{codes['valid']}"]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out):
        found.setdefault(name, []).append(float(value))
    return found


# waveform files
def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.convert(tmp_path, VDD, B)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "convert_minus.txt").write_text("time v(out)\n0 0\n1e-6 x\n2e-6 0\n")
    with pytest.raises(measure.MeasureError, match=":3: "):
        measure.convert(tmp_path, VDD, B)


def test_binary_waveform_fails(tmp_path):
    (tmp_path / "convert_minus.txt").write_bytes(b"time v(out)\n" + bytes(range(128, 256)))
    with pytest.raises(measure.MeasureError, match="convert_minus.txt: not a text file"):
        measure.convert(tmp_path, VDD, B)


def test_waveform_without_a_time_column_fails(tmp_path):
    (tmp_path / "convert_minus.txt").write_text("t v(pd) v(out)\n0 1.8 0\n1e-6 0 0\n2e-6 0 1.8\n")
    with pytest.raises(measure.MeasureError, match="first column is 't', not time"):
        measure.convert(tmp_path, VDD, B)


# convert
def convert_case(tmp_path, shift=0.0, pairs=6, early=(), start=2e-6, pd_toggles=(0.5e-6,)):
    for name, share in measure.CONVERT_INPUTS.items():
        train = list(early) + [widths(share * B + shift)] * pairs
        run(tmp_path / f"convert_{name}.txt", train, start, pd_toggles)
        write_words(tmp_path / f"convert_{name}_words.vcd", name, *counted(train, start, ([0.0] + list(pd_toggles))[-1]))


def test_convert_reads_period_and_error(tmp_path, capsys):
    convert_case(tmp_path, pairs=8)
    measure.convert(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["period_us"] == [pytest.approx(4 * KAPPA * DELTA / B * 1e6, rel=1e-4)]
    assert found["err_pct_fs"] == [pytest.approx(0, abs=0.01)] * 3
    assert found["duty_minus"] == [pytest.approx(0.25, abs=1e-4)]
    assert found["duty_plus"] == [pytest.approx(0.75, abs=1e-4)]


def test_convert_error_has_its_sign(tmp_path, capsys):
    convert_case(tmp_path, shift=0.006, pairs=8)
    measure.convert(tmp_path, VDD, B)
    assert figures(capsys)["err_pct_fs"] == [pytest.approx(1.0, abs=0.01)] * 3


def test_settle_window_is_the_wake_up_limit():
    limits = tomllib.loads((Path(__file__).parents[1] / "signoff" / "nerasdm.limits.toml").read_text())
    wake_up = next(row for row in limits["spec"] if row["name"] == "wake_up")
    assert measure.WAKE_LIMIT == pytest.approx(wake_up["max"] * 1e-6)


# PD rises at 0.5 us and is released at 20 us. Three pairs of 12 and 8 us begin before the wake-up
# limit (25, 45 and 65 us), and the good pairs begin at 85 us and later.
WRONG = [(12e-6, 8e-6)] * 3


def test_convert_takes_pairs_from_the_wake_up_limit_after_release(tmp_path, capsys):
    convert_case(tmp_path, pairs=4, early=WRONG, start=25e-6, pd_toggles=(0.5e-6, 20e-6))
    measure.convert(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["pairs_minus"] == found["pairs_zero"] == found["pairs_plus"] == [4]
    assert found["err_pct_fs"] == [pytest.approx(0, abs=0.01)] * 3
    assert found["period_us"] == [pytest.approx(20, abs=1e-3)]


@pytest.mark.parametrize("start, pairs", [(29.9e-6, 3), (10.1e-6, 4)])
def test_convert_window_starts_exactly_at_the_limit(tmp_path, capsys, start, pairs):
    # the last wrong pair begins 49.9 us after release, or the first good one 50.1 us after it
    convert_case(tmp_path, pairs=pairs, early=WRONG, start=start, pd_toggles=(0.5e-6, 20e-6))
    measure.convert(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["pairs_zero"] == [pairs]
    assert found["err_pct_fs"] == [pytest.approx(0, abs=0.01)] * 3


def test_convert_needs_three_settled_pairs(tmp_path, capsys):
    convert_case(tmp_path, pairs=2, early=WRONG, start=25e-6, pd_toggles=(0.5e-6, 20e-6))
    with pytest.raises(measure.MeasureError, match="convert_minus: 2 settled pulse pairs from 50 us after PD release, 3 needed"):
        measure.convert(tmp_path, VDD, B)
    convert_case(tmp_path, pairs=3, early=WRONG, start=25e-6, pd_toggles=(0.5e-6, 20e-6))
    measure.convert(tmp_path, VDD, B)
    assert figures(capsys)["pairs_zero"] == [3]


def test_convert_with_too_few_pairs_fails(tmp_path):
    convert_case(tmp_path, pairs=1)
    with pytest.raises(measure.MeasureError, match="settled pulse pairs"):
        measure.convert(tmp_path, VDD, B)


# counted words of the convert bench
def test_convert_prints_the_word_error_beside_the_edge_error(tmp_path, capsys):
    convert_case(tmp_path, pairs=8)
    measure.convert(tmp_path, VDD, B)
    found = figures(capsys)
    for name in measure.CONVERT_INPUTS:
        assert found[f"word_pairs_{name}"] == found[f"pairs_{name}"]
    assert found["err_word_pct_fs"] == [pytest.approx(0, abs=0.3)] * 3


# Each run counts x = share b + 0.006 V in 400 counts a pair (102 and 298, 202 and 198, 302 and 98),
# which decodes to exactly 1% FS. A word decoded at twice or half its size, or with its level
# swapped, lands far from it.
KNOWN_COUNTS = {"minus": (102, 298), "zero": (202, 198), "plus": (302, 98)}


def known_words(tmp_path, pairs=6, level=lambda level: level, slip=0, edge_pairs=None):
    """OUT and the counted words of the known counts, the first word partial, the edges on the words' ends.

    slip adds counts to the second high word, as a lost bit would.
    """
    for name, (high, low) in KNOWN_COUNTS.items():
        words = [Word(level(0), 120, True)] + [Word(level(1), high), Word(level(0), low)] * pairs
        words[1] = Word(words[1].level, words[1].count + slip)
        ends = [60.5e-6 + CLOCK_PERIOD * sum(word.count for word in words[:index + 1]) for index in range(len(words))]
        write_words(tmp_path / f"convert_{name}_words.vcd", name, words, ends)
        run(tmp_path / f"convert_{name}.txt", [(high * CLOCK_PERIOD, low * CLOCK_PERIOD)] * (edge_pairs or pairs), ends[0])


def test_convert_words_give_the_known_error(tmp_path, capsys):
    known_words(tmp_path)
    measure.convert(tmp_path, VDD, B)
    found = figures(capsys)
    assert [found[f"word_pairs_{name}"][0] for name in measure.CONVERT_INPUTS] == [6, 6, 6]
    assert found["err_word_pct_fs"] == [pytest.approx(1.0, abs=1e-9)] * 3
    assert found["err_pct_fs"] == [pytest.approx(1.0, abs=1e-6)] * 3


def test_convert_words_with_swapped_levels_are_refused(tmp_path):
    known_words(tmp_path, level=lambda level: 1 - level)
    with pytest.raises(measure.MeasureError, match="convert_minus: the word pair at .* (has no edge pair|counts 298 for its high)"):
        measure.convert(tmp_path, VDD, B)


@pytest.mark.parametrize("slip", [4, -4, 2])
def test_convert_words_that_differ_from_the_edges_are_refused(tmp_path, slip):
    known_words(tmp_path, slip=slip)
    with pytest.raises(measure.MeasureError, match=f"counts {102 + slip} for its high width, where the edges give 102.0"):
        measure.convert(tmp_path, VDD, B)


def test_convert_words_within_one_count_of_the_edges_pass(tmp_path, capsys):
    known_words(tmp_path, slip=1)
    measure.convert(tmp_path, VDD, B)
    assert len(figures(capsys)["err_word_pct_fs"]) == 3


def test_convert_words_take_the_edge_window(tmp_path, capsys):
    convert_case(tmp_path, pairs=4, early=WRONG, start=25e-6, pd_toggles=(0.5e-6, 20e-6))
    measure.convert(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["word_pairs_minus"] == found["word_pairs_zero"] == found["word_pairs_plus"] == [4]
    assert found["err_word_pct_fs"] == [pytest.approx(0, abs=0.3)] * 3


def test_convert_needs_three_settled_word_pairs(tmp_path):
    known_words(tmp_path, pairs=2, edge_pairs=6)
    with pytest.raises(measure.MeasureError, match="convert_minus: 2 settled word pairs from 50 us after PD release, 3 needed"):
        measure.convert(tmp_path, VDD, B)


def test_convert_without_words_fails(tmp_path):
    convert_case(tmp_path)
    (tmp_path / "convert_zero_words.vcd").unlink()
    with pytest.raises(measure.MeasureError, match="convert_zero_words.vcd: no such word file"):
        measure.convert(tmp_path, VDD, B)


def test_convert_with_no_word_taken_fails(tmp_path):
    convert_case(tmp_path)
    write_words(tmp_path / "convert_plus_words.vcd", "plus", [], [])
    with pytest.raises(measure.MeasureError, match="convert_plus_words.vcd: no word was taken"):
        measure.convert(tmp_path, VDD, B)


def test_convert_with_an_empty_word_file_fails(tmp_path):
    convert_case(tmp_path)
    (tmp_path / "convert_minus_words.vcd").write_text("")
    with pytest.raises(measure.MeasureError, match="not a VCD file"):
        measure.convert(tmp_path, VDD, B)


@pytest.mark.parametrize("change, text", [
    (lambda lines: lines.insert(-3, "#12x"), r":\d+: '#12x' is not a change"),
    (lambda lines: lines.insert(-3, "1?"), r":\d+: '1\?' is not a change"),
    (lambda lines: lines.insert(-6, "x-"), "a word with unknown bits was taken"),
    (lambda lines: lines.insert(-5, "0\""), "ack rose at .* while valid was low"),
])
def test_convert_with_a_garbled_word_file_fails(tmp_path, change, text):
    convert_case(tmp_path)
    path = tmp_path / "convert_plus_words.vcd"
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=text):
        measure.convert(tmp_path, VDD, B)


def test_convert_needs_the_words_of_its_own_channel(tmp_path):
    convert_case(tmp_path)
    path = tmp_path / "convert_minus_words.vcd"
    path.write_text(path.read_text().replace("_minus $end", "_zero $end"))
    with pytest.raises(measure.MeasureError, match="convert_minus_words.vcd: no ack_minus, valid_minus"):
        measure.convert(tmp_path, VDD, B)


def eprvcd_words(path):
    """Words of the plus channel in the layout of ngspice's eprvcd, ack 4 cycles after each ending edge.

    The file is written by the test, because a committed waveform file is not kept in the project.
    """
    signals = ["ack", "valid", "level"] + [f"count{bit}" for bit in range(9, -1, -1)] + ["partial", "saturated", "overrun"]
    codes = {signal: chr(33 + index) for index, signal in enumerate(signals)}
    lines = ["$comment in the layout of the eprvcd command of ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {signal}_plus $end" for signal, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes.values()] + ["$end"]
    end = 2.2e-6
    for level, count, partial in [(0, 30, 1)] + [(1, 400, 0), (0, 133, 0)] * 3:
        end += CLOCK_PERIOD * count if not partial else 0
        fields = {"valid": 1, "level": level, "partial": partial} | {f"count{bit}": count >> bit & 1 for bit in range(10)}
        lines += [f"#{round((end + 3 * CLOCK_PERIOD) * 1e12)}"] + [f"{value}{codes[signal]}" for signal, value in fields.items()]
        lines += [f"#{round((end + 4 * CLOCK_PERIOD) * 1e12)}", f"1{codes['ack']}"]
        lines += [f"#{round((end + 5 * CLOCK_PERIOD) * 1e12)}", f"0{codes['ack']}", f"0{codes['valid']}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_eprvcd_word_file_of_known_duty(tmp_path):
    path = eprvcd_words(tmp_path / "words_eprvcd.vcd")
    taken = measure.read_word_trace(path, "plus")
    words = [word for word, _ in taken]
    assert words[0] == Word(0, 30, partial=True)
    assert words[1:] == [Word(1, 400), Word(0, 133)] * 3
    assert taken[1][1] == pytest.approx(22.2e-6 + measure.READ_LATENCY * CLOCK_PERIOD)
    samples = measure.counted_pairs(path, "plus", 0.0, 1.0, B)
    assert [sample.x for sample in samples] == [pytest.approx(B * 267 / 533)] * 3


@pytest.mark.parametrize("pd_toggles, text", [((), "0 PD releases, 1 expected"), ((0.5e-6, 5e-6, 6e-6, 7e-6), "2 PD releases, 1 expected")])
def test_convert_needs_one_release(tmp_path, pd_toggles, text):
    convert_case(tmp_path, pd_toggles=pd_toggles)
    with pytest.raises(measure.MeasureError, match=text):
        measure.convert(tmp_path, VDD, B)


def test_convert_without_pd_fails(tmp_path):
    for name in measure.CONVERT_INPUTS:
        out = pulses([widths(0.0)] * 6, 2e-6)
        write(tmp_path / f"convert_{name}.txt", {"v(out)": levels(0.0, out, out[-1] + 1e-6)})
    with pytest.raises(measure.MeasureError, match="convert_minus: the waveform has no v\\(pd\\)"):
        measure.convert(tmp_path, VDD, B)


# linearity
def linearity_case(tmp_path, bends, ramp_points=1):
    inputs = [B * (-0.5 + step / 8) for step in range(9)]
    pairs = [widths(x + bend) for x, bend in zip(inputs, bends) for _ in range(10)]
    out = pulses(pairs, 1e-6)
    end = out[-1] + 1e-6

    # step VIN at the start of every tenth pair, in ramp_points samples 5 ns apart
    starts = out[0:-1:20]
    vin = [(0.0, 0.9 + inputs[0])]
    for time, x in zip(starts[1:], inputs[1:]):
        before = vin[-1][1]
        vin += [(time - ramp_points * 5e-9 - EDGE, before)]
        vin += [(time - (ramp_points - point) * 5e-9, before + (0.9 + x - before) * point / ramp_points) for point in range(1, ramp_points + 1)]
    write(tmp_path / "linearity.txt", {"v(out)": levels(0.0, out, end), "v(vin_source)": vin + [(end, vin[-1][1])],
                                       "v(vcm_source)": [(0.0, 0.9), (end, 0.9)]})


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


def test_linearity_finds_steps_sampled_through_their_ramp(tmp_path, capsys):
    # 20 samples of 3.75 mV each, below the 6 mV that marks a step between two samples
    linearity_case(tmp_path, [0, 0, 0, 0.006, 0, -0.003, 0, 0, 0], ramp_points=20)
    measure.linearity(tmp_path, VDD, B)
    assert figures(capsys)["inl_pct_fs"] == [pytest.approx(0.921, abs=0.005)]


def test_linearity_of_a_straight_line_is_zero(tmp_path, capsys):
    linearity_case(tmp_path, [0] * 9)
    measure.linearity(tmp_path, VDD, B)
    assert figures(capsys)["inl_pct_fs"] == [pytest.approx(0, abs=0.005)]


def test_linearity_needs_nine_steps(tmp_path):
    out = pulses([widths(0.0)] * 20, 1e-6)
    end = out[-1] + 1e-6
    write(tmp_path / "linearity.txt", {"v(out)": levels(0.0, out, end), "v(vin_source)": [(0.0, 0.9), (end, 0.9)],
                                       "v(vcm_source)": [(0.0, 0.9), (end, 0.9)]})
    with pytest.raises(measure.MeasureError, match="1 input steps"):
        measure.linearity(tmp_path, VDD, B)


# wake
HIGH, LOW = widths(0.0)


def wake_case(tmp_path, name, first_widths, settled=4, tail=(), pulse_after=None, pd_toggles=None):
    """PD released at 5 us and OUT rising 7 us later. With pulse_after, that many whole pulses run,
    PD is high for 1 us from 3 us after the last one, and the listed widths follow the second release."""
    release, out, toggles = 5e-6, [], [5e-6]
    if pulse_after is not None:
        out = pulses([(HIGH, LOW)] * pulse_after, release + 7e-6)[:-1]
        entry = (out[-1] if out else release) + 3e-6
        release = entry + 1e-6
        toggles += [entry, release]
    out += pulses([(width, LOW) for width in list(first_widths) + [HIGH] * settled + list(tail)], release + 7e-6)[:-1]
    end = out[-1] + 1e-6
    toggles = toggles if pd_toggles is None else pd_toggles
    write(tmp_path / f"wake_{name}.txt", {"v(pd)": levels(VDD, toggles, end), "v(out)": levels(0.0, out, end)})


def wake_cases(tmp_path):
    for name in measure.WAKE_CASES:
        wake_case(tmp_path, name, [], pulse_after=2 if name == "pulse" else None)


def test_wake_finds_the_first_settled_pulse(tmp_path, capsys):
    wake_case(tmp_path, "minus", [0.9 * HIGH, 1.01 * HIGH])
    wake_case(tmp_path, "zero", [1.05 * HIGH])
    wake_case(tmp_path, "plus", [])
    wake_case(tmp_path, "pulse", [], pulse_after=2)
    measure.wake(tmp_path, VDD, B)
    found = figures(capsys)
    expected = [7.0 + 1e6 * (0.9 * HIGH + LOW), 7.0 + 1e6 * (1.05 * HIGH + LOW), 7.0, 7.0]
    assert [found[f"t_wake_{name}_us"][0] for name in measure.WAKE_CASES] == pytest.approx(expected, abs=0.01)
    assert found["t_wake_us"] == [pytest.approx(max(expected), abs=0.01)]
    assert found["width_zero_us"] == [pytest.approx(1e6 * HIGH, abs=0.01)]


def test_wake_takes_the_pulse_after_a_late_outlier(tmp_path, capsys):
    # a good pulse before the outlier must not count as settled
    for name in ("minus", "zero", "plus"):
        wake_case(tmp_path, name, [HIGH, 1.05 * HIGH])
    wake_case(tmp_path, "pulse", [HIGH, 0.95 * HIGH, HIGH], pulse_after=1)
    measure.wake(tmp_path, VDD, B)
    found = figures(capsys)
    expected = [7.0 + 1e6 * (2 * HIGH + 2 * LOW + 0.05 * HIGH)] * 3 + [7.0 + 1e6 * (2 * HIGH + 2 * LOW - 0.05 * HIGH)]
    assert [found[f"t_wake_{name}_us"][0] for name in measure.WAKE_CASES] == pytest.approx(expected, abs=0.01)
    assert found["t_wake_us"] == [pytest.approx(max(expected), abs=0.01)]


def test_wake_times_the_pulse_case_from_its_last_release(tmp_path, capsys):
    for name in ("minus", "zero", "plus"):
        wake_case(tmp_path, name, [])
    wake_case(tmp_path, "pulse", [1.1 * HIGH], pulse_after=3)
    measure.wake(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["t_wake_pulse_us"] == [pytest.approx(7.0 + 1e6 * (1.1 * HIGH + LOW), abs=0.01)]
    assert found["t_wake_us"] == found["t_wake_pulse_us"]


def test_wake_pulse_needs_a_running_loop(tmp_path):
    for name in ("minus", "zero", "plus"):
        wake_case(tmp_path, name, [])
    wake_case(tmp_path, "pulse", [], pulse_after=0)
    with pytest.raises(measure.MeasureError, match="wake_pulse: no whole high pulse before PD was pulsed"):
        measure.wake(tmp_path, VDD, B)


def test_wake_pulse_needs_two_releases(tmp_path):
    wake_cases(tmp_path)
    wake_case(tmp_path, "pulse", [])
    with pytest.raises(measure.MeasureError, match="wake_pulse: 1 PD releases, 2 expected"):
        measure.wake(tmp_path, VDD, B)


def test_wake_still_moving_at_the_end_fails(tmp_path):
    wake_cases(tmp_path)
    wake_case(tmp_path, "zero", [], tail=[1.03 * HIGH])
    with pytest.raises(measure.MeasureError, match="wake_zero: the high width is still moving"):
        measure.wake(tmp_path, VDD, B)


def test_wake_without_pd_release_fails(tmp_path):
    wake_cases(tmp_path)
    wake_case(tmp_path, "zero", [], pd_toggles=())
    with pytest.raises(measure.MeasureError, match="wake_zero: 0 PD releases, 1 expected"):
        measure.wake(tmp_path, VDD, B)


def test_wake_with_two_pulses_fails(tmp_path):
    wake_cases(tmp_path)
    wake_case(tmp_path, "minus", [], settled=2)
    with pytest.raises(measure.MeasureError, match="2 high pulses after release, 3 needed"):
        measure.wake(tmp_path, VDD, B)


# offset
def offset_case(tmp_path, pairs, start=2e-6, pd_toggles=(0.5e-6,)):
    run(tmp_path / "offset.txt", pairs, start, pd_toggles)


@pytest.mark.parametrize("x, expected", [(0.006, 1.0), (-0.012, -2.0)])
def test_offset_is_percent_of_the_duty_span(tmp_path, capsys, x, expected):
    offset_case(tmp_path, [widths(x)] * 8)
    measure.offset(tmp_path, VDD, B)
    assert figures(capsys)["duty_offset_pct_fs"] == [pytest.approx(expected, abs=0.01)]


def test_offset_takes_pairs_from_the_wake_up_limit_after_release(tmp_path, capsys):
    offset_case(tmp_path, WRONG + [widths(0.006)] * 3, start=25e-6, pd_toggles=(0.5e-6, 20e-6))
    measure.offset(tmp_path, VDD, B)
    assert figures(capsys)["duty_offset_pct_fs"] == [pytest.approx(1.0, abs=0.01)]


def test_offset_needs_three_settled_pairs(tmp_path):
    offset_case(tmp_path, WRONG + [widths(0.0)] * 2, start=25e-6, pd_toggles=(0.5e-6, 20e-6))
    with pytest.raises(measure.MeasureError, match="offset: 2 settled pulse pairs"):
        measure.offset(tmp_path, VDD, B)


# command line
def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert measure.main(["convert", "--folder", str(tmp_path), "--vdd", "1.8", "-b", "0.6"]) == 1
    assert "error: " in capsys.readouterr().out


def test_command_fails_on_a_binary_waveform(tmp_path, capsys):
    (tmp_path / "offset.txt").write_bytes(b"\x00\x01\x02\xff")
    assert measure.main(["offset", "--folder", str(tmp_path), "--vdd", "1.8", "-b", "0.6"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and "not a text file" in lines[0]


# nerasdm2
def hand_case(name, path):
    """Write a hand-written case of tests/cases as a waveform: SIGNAL LEVEL: toggle times in us, and end: in us."""
    columns, end = {}, None
    for line in (CASES / name).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        signal, _, times = line.partition(":")
        if signal == "end":
            end = float(times) * 1e-6
            continue
        column, level = signal.split()
        columns[column] = (VDD * int(level), [float(time) * 1e-6 for time in times.split()])
    write(path, {column: levels(level, toggles, end) for column, (level, toggles) in columns.items()})


@pytest.mark.parametrize("time, expected", [(25e-6, 90.0), (35e-6, 270.0), (20e-6, 0.0)])
def test_phase_is_taken_behind_the_leader(time, expected):
    assert measure.phase_deg([0.0, 20e-6, 40e-6], time) == pytest.approx(expected)


def test_phase_needs_a_leader_edge_on_both_sides():
    with pytest.raises(measure.MeasureError, match="no rising edge of the other channel on both sides"):
        measure.phase_deg([0.0, 20e-6], 25e-6)


# nerasdm2 convert
def nerasdm2_convert_case(tmp_path, shift=(0.0, 0.0), pairs=(6, 6), columns=("v(pd1)", "v(pd2)", "v(out1)", "v(out2)")):
    """Both channels released at 0.5 us, each at its input plus its own shift, channel 2 starting 3 us later."""
    for name, inputs in measure.NERASDM2_CONVERT.items():
        trains = [pulses([widths(share * B + extra)] * count, start)
                  for share, extra, count, start in zip(inputs, shift, pairs, (2e-6, 5e-6))]
        end = max(train[-1] for train in trains) + 1e-6
        waves = [levels(VDD, [0.5e-6], end), levels(VDD, [0.5e-6], end)] + [levels(0.0, train, end) for train in trains]
        write(tmp_path / f"nerasdm2_convert_{name}.txt", dict(zip(columns, waves)))


@pytest.mark.parametrize("shift", [(0.0, 0.006), (-0.003, 0.0)])
def test_nerasdm2_convert_gives_each_channel_its_own_error(tmp_path, capsys, shift):
    nerasdm2_convert_case(tmp_path, shift)
    measure.nerasdm2_convert(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["err_pct_fs"] == [pytest.approx(100 * value / B, abs=0.01) for value in shift] * 3
    assert found["period_us"] == [pytest.approx(4 * KAPPA * DELTA / B * 1e6, rel=1e-3)] * 2
    assert found["x_minus_plus_2_mv"] == [pytest.approx(1e3 * (0.5 * B + shift[1]), abs=0.05)]


def test_nerasdm2_convert_with_the_outputs_exchanged_is_far_off(tmp_path, capsys):
    nerasdm2_convert_case(tmp_path, columns=("v(pd1)", "v(pd2)", "v(out2)", "v(out1)"))
    measure.nerasdm2_convert(tmp_path, VDD, B)
    assert figures(capsys)["err_pct_fs"][:2] == [pytest.approx(100, abs=0.01), pytest.approx(-100, abs=0.01)]


def test_nerasdm2_convert_without_pd2_fails(tmp_path):
    nerasdm2_convert_case(tmp_path, columns=("v(pd1)", "v(pd)", "v(out1)", "v(out2)"))
    with pytest.raises(measure.MeasureError, match="nerasdm2_convert_minus_plus channel 2: the waveform has no v\\(pd2\\)"):
        measure.nerasdm2_convert(tmp_path, VDD, B)


def test_nerasdm2_convert_needs_settled_pairs_on_each_channel(tmp_path):
    nerasdm2_convert_case(tmp_path, pairs=(6, 3))
    with pytest.raises(measure.MeasureError, match="minus_plus channel 2: 1 settled pulse pairs from 50 us after PD release, 3 needed"):
        measure.nerasdm2_convert(tmp_path, VDD, B)


# nerasdm2 wake-up: after each release a 5 us high pulse, then pairs of 10 and 10 us, so the first
# settled high pulse rises 15 us after the first pulse
def nerasdm2_wake_case(tmp_path, delays=(10e-6, 12e-6)):
    releases = {"alone_then_running": (2e-6, 40e-6), "second_alone": (None, 2e-6), "together": (2e-6, 2e-6)}
    for run, times in releases.items():
        end = 200e-6
        columns = {}
        for channel, (release, delay) in enumerate(zip(times, delays), 1):
            columns[f"v(pd{channel})"] = levels(VDD, [release] if release else [], end)
            train = pulses([(5e-6, 10e-6)] + [(10e-6, 10e-6)] * 6, release + delay) if release else []
            columns[f"v(out{channel})"] = levels(0.0, train, end)
        write(tmp_path / f"nerasdm2_wake_{run}.txt", columns)


def test_nerasdm2_wake_times_each_case(tmp_path, capsys):
    nerasdm2_wake_case(tmp_path)
    measure.nerasdm2_wake(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["t_wake_us"] == [pytest.approx(value, abs=1e-3) for value in (25, 27, 27, 25, 27)]
    assert found["t_wake_worst_us"] == [pytest.approx(27, abs=1e-3)]


def test_nerasdm2_wake_needs_channel_1_running_before_channel_2(tmp_path):
    nerasdm2_wake_case(tmp_path, delays=(40e-6, 12e-6))
    with pytest.raises(measure.MeasureError, match="alone_then_running: channel 1 made no whole high pulse before channel 2's release at 40.00 us"):
        measure.nerasdm2_wake(tmp_path, VDD, B)


# nerasdm2 handover and pulling, from the hand-written cases
def handover_case(tmp_path, second_first="handover_overlap.txt", first_first="handover_gap.txt"):
    hand_case(second_first, tmp_path / "nerasdm2_handover_second_first.txt")
    hand_case(first_first, tmp_path / "nerasdm2_handover_first_first.txt")


def test_nerasdm2_handover_wake_up_of_each_order(tmp_path, capsys):
    handover_case(tmp_path)
    measure.nerasdm2_handover(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["t_wake_us"] == [pytest.approx(4.0, abs=1e-3), pytest.approx(33.99, abs=1e-3)]
    assert found["gap_second_first_ns"] == [pytest.approx(10, abs=0.1)]
    assert found["gap_first_first_ns"] == [pytest.approx(-10, abs=0.1)]


def test_nerasdm2_handover_in_the_wrong_order_fails(tmp_path):
    handover_case(tmp_path, second_first="handover_gap.txt")
    with pytest.raises(measure.MeasureError, match="second_first: PD1 rises -10.0 ns after PD2 falls"):
        measure.nerasdm2_handover(tmp_path, VDD, B)


def pulling_case(tmp_path, quarter="pulling_quarter.txt", half="pulling_half.txt"):
    for name, (_, lag) in measure.NERASDM2_PULLING.items():
        hand_case(quarter if lag == 0.25 else half, tmp_path / f"nerasdm2_pulling_{name}.txt")


def test_nerasdm2_pulling_phase_and_shift(tmp_path, capsys):
    pulling_case(tmp_path)
    measure.nerasdm2_pulling(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["pull_pct_fs"] == [pytest.approx(1.0, abs=1e-6), pytest.approx(0.0, abs=1e-6)] * 4
    assert found["phase_start_zero_quarter_deg"] == found["phase_end_zero_quarter_deg"] == [pytest.approx(90, abs=0.01)]
    assert found["phase_start_plus_half_deg"] == found["phase_end_plus_half_deg"] == [pytest.approx(180, abs=0.01)]
    assert found["lag_zero_half"] == [pytest.approx(0.5, abs=1e-4)]


def test_nerasdm2_pulling_with_the_wrong_lag_fails(tmp_path):
    pulling_case(tmp_path, half="pulling_quarter.txt")
    with pytest.raises(measure.MeasureError, match="zero_half: channel 2 is released 0.250 periods after channel 1, 0.5 expected"):
        measure.nerasdm2_pulling(tmp_path, VDD, B)


# nerasdm2 modes: one channel runs at zero from 3 us, and the other is released at 162 us, steps at
# 325 us and enters PD at 465 us
MODES = {"release": 162e-6, "step": 325e-6, "entry": 465e-6, "end": 545e-6}


def modes_case(tmp_path, crosstalk=(0.0, 0.0), kicks=((), ()), lost=(False, False), stop=None):
    """Pairs of the running channel at zero, shifted by crosstalk after the step.

    kicks hold the shifts of the pairs from the one in progress at the release, and lost doubles one
    pair after the PD entry.
    """
    for index, (running, other) in enumerate(((1, 2), (2, 1))):
        pairs, time, kick = [], 3e-6, list(kicks[index])
        while time < MODES["end"] - 25e-6 and time < (stop or 1):
            x = crosstalk[index] if time > MODES["step"] else 0.0
            if time + 20e-6 > MODES["release"] and kick:
                x = kick.pop(0)
            high, low = widths(x)
            if lost[index] and time > MODES["entry"] + 10e-6 and len(pairs) % 2:
                high, low, lost = 2 * high, 2 * low, (False, False)
            pairs.append((high, low))
            time += high + low
        end = MODES["end"]
        ramp = [(0.0, 0.6), (MODES["step"] - 50e-9, 0.6), (MODES["step"] + 50e-9, 1.2), (end, 1.2)]
        write(tmp_path / f"nerasdm2_modes_{running}.txt", {
            f"v(pd{running})": levels(VDD, [1e-6], end),
            f"v(pd{other})": levels(VDD, [MODES["release"], MODES["entry"]], end),
            f"v(out{running})": levels(0.0, pulses(pairs, 3e-6), end),
            f"v(out{other})": [(0.0, 0.0), (end, 0.0)],
            f"v(vin{running}_source)": [(0.0, 0.9), (end, 0.9)],
            f"v(vin{other}_source)": ramp,
            "v(vcm_source)": [(0.0, 0.9), (end, 0.9)],
        })


def test_nerasdm2_modes_quiet_channels(tmp_path, capsys):
    modes_case(tmp_path)
    measure.nerasdm2_modes(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["crosstalk_pct_fs"] == [pytest.approx(0, abs=1e-6)] * 2
    assert found["event_pct_fs"] == [pytest.approx(0, abs=1e-6)] * 4
    assert found["off_period_pairs"] == [0, 0]
    assert found["pairs_release_1"] == [4]


def test_nerasdm2_modes_crosstalk_of_each_channel(tmp_path, capsys):
    modes_case(tmp_path, crosstalk=(0.0012, -0.0006))
    measure.nerasdm2_modes(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["crosstalk_pct_fs"] == [pytest.approx(0.2, abs=1e-4), pytest.approx(-0.1, abs=1e-4)]
    assert found["event_entry_1_pct_fs"] == [pytest.approx(0, abs=1e-6)]


@pytest.mark.parametrize("kicks, expected", [((0.0006, -0.0012), -0.2), ((-0.0006, 0.0012), 0.2), ((0.0012, -0.0006), 0.2)])
def test_nerasdm2_modes_takes_the_largest_move_at_the_release(tmp_path, capsys, kicks, expected):
    modes_case(tmp_path, kicks=(kicks, ()))
    measure.nerasdm2_modes(tmp_path, VDD, B)
    found = figures(capsys)
    assert found["event_release_1_pct_fs"] == [pytest.approx(expected, abs=1e-4)]
    assert found["event_release_2_pct_fs"] == [pytest.approx(0, abs=1e-6)]


def test_nerasdm2_modes_counts_a_lost_pulse(tmp_path, capsys):
    modes_case(tmp_path, lost=(False, True))
    measure.nerasdm2_modes(tmp_path, VDD, B)
    assert figures(capsys)["off_period_pairs"] == [0, 1]


def test_nerasdm2_modes_with_a_channel_that_stops_fails(tmp_path):
    modes_case(tmp_path, stop=MODES["entry"] + 5e-6)
    with pytest.raises(measure.MeasureError, match="nerasdm2_modes_1: the pairs do not cover PD2's entry at 465.00 us"):
        measure.nerasdm2_modes(tmp_path, VDD, B)


def test_nerasdm2_modes_without_the_step_fails(tmp_path):
    modes_case(tmp_path)
    path = tmp_path / "nerasdm2_modes_1.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(vin2_source)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "6.0e-01"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(measure.MeasureError, match="VIN2 does not step from -0.5b to \\+0.5b"):
        measure.nerasdm2_modes(tmp_path, VDD, B)
