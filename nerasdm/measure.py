# Bench measurements from OUT waveforms

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from .decode import CLOCK_PERIOD, DecodeError, Edge, Word, decode_edges, decode_words

# Run lengths and windows, shared with the decks
CONVERT_INPUTS = {"minus": -0.5, "zero": 0.0, "plus": 0.5}
DUTY_SPAN = 0.5
WAKE_CASES = {"minus": 1, "zero": 1, "plus": 1, "pulse": 2}
LINEARITY_PAIRS = 4
LINEARITY_STEPS = 9
WAKE_TOLERANCE = 0.02

# Settled pairs begin no earlier than the specification's wake-up limit after PD release.
WAKE_LIMIT = 50e-6
SETTLED_PAIRS = 3

# Signals of one counter channel in its word file, each named SIGNAL_CHANNEL
WORD_SIGNALS = ("ack", "valid", "level", "partial", "saturated", "overrun") + tuple(f"count{bit}" for bit in range(10))

# The reader raises ack four clock cycles after the edge of OUT that ends a word: two in the
# synchronizer, one each in the capture and output registers. That holds while the output register
# is free when the word is captured, as it is with words microseconds apart.
READ_LATENCY = 4
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class MeasureError(RuntimeError):
    pass


def read_text(path, missing):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: {missing}")
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if "\0" in text:
        raise MeasureError(f"{path}: not a text file")
    return text


def read_trace(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_text(path, "no such waveform (did the simulation run?)").split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: the first line names no vectors")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is '{names[0]}', not time")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()[:60]}' is not a row of numbers") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {len(names)} finite numbers")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: time does not advance")
    return {name.lower(): column for name, column in zip(names, columns)}


def read_word_trace(path, channel):
    """Words of one counter channel from an eprvcd file, each with the time at which ack rose.

    The reader raises ack for one cycle a word while the word is held, so a rising ack is one
    word taken. Every signal of the channel must be present and known whenever a word is taken.
    """
    text = read_text(path, "no such word file (did the counting logic run?)")
    header, found, body = text.partition("$enddefinitions")
    if not found:
        raise MeasureError(f"{path}: no $enddefinitions, so not a VCD file")
    scale = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise MeasureError(f"{path}: no $timescale")
    tick = int(scale.group(1)) * VCD_UNITS[scale.group(2)]
    codes = {name: code for code, name in re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", header)}
    missing = [signal for signal in WORD_SIGNALS if f"{signal}_{channel}" not in codes]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(f'{signal}_{channel}' for signal in missing)}")
    signals = {codes[f"{signal}_{channel}"]: signal for signal in WORD_SIGNALS}

    # replay the changes from the dumped values on, taking a word at each rising ack
    values, taken, time, acked = {}, [], None, None

    def settle():
        nonlocal acked
        if time is not None and values.get("ack") == "1" and acked == "0":
            word = [values.get(signal) for signal in ("valid", "level", "partial", "saturated", "overrun")]
            bits = [values.get(f"count{bit}") for bit in range(10)]
            if any(value not in ("0", "1") for value in word + bits):
                raise MeasureError(f"{path}: a word with unknown bits was taken at {time * tick:.9g} s")
            if word[0] != "1":
                raise MeasureError(f"{path}: ack rose at {time * tick:.9g} s while valid was low")
            count = sum(1 << bit for bit, value in enumerate(bits) if value == "1")
            taken.append((Word(int(word[1]), count, *(value == "1" for value in word[2:])), time * tick))
        acked = values.get("ack")

    offset = header.count("\n") + 1
    for number, line in enumerate(body.split("\n")[1:], offset + 1):
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#") and line[1:].isdigit():
            settle()
            if time is not None and int(line[1:]) < time:
                raise MeasureError(f"{path}:{number}: time goes back")
            time = int(line[1:])
        elif len(line) > 1 and line[0] in "01xz" and line[1:] in signals:
            values[signals[line[1:]]] = line[0]
        else:
            raise MeasureError(f"{path}:{number}: '{line[:60]}' is not a change of a {channel} word signal")
    settle()
    return taken


def counted_pairs(path, channel, start, stop, b):
    """Word pairs of a channel that begin at or after start and end by stop.

    decode_words times its samples from the start of the first word. Each word's own start on
    the simulation's time axis comes from its ack, less the read latency and its count.
    """
    taken = read_word_trace(path, channel)
    if not taken:
        raise MeasureError(f"{path}: no word was taken (did the counting logic run?)")
    starts, elapsed = {}, 0
    for word, time in taken:
        starts[elapsed] = time - (READ_LATENCY + word.count) * CLOCK_PERIOD
        elapsed += word.count
    try:
        samples = decode_words([word for word, _ in taken], b)
    except DecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = []
    for sample in samples:
        begin = starts[round((sample.time - (sample.high + sample.low) / 2) / CLOCK_PERIOD)]
        if begin >= start and begin + sample.high + sample.low <= stop:
            found.append(dataclasses.replace(sample, time=begin + (sample.high + sample.low) / 2))
    return found


def matched(words, edges, name):
    """Check each word pair against the edge pair that it counted, within one count a width."""
    for word in words:
        nearest = min(edges, key=lambda edge: abs(edge.time - word.time), default=None)
        where = f"{name}: the word pair at {1e6 * word.time:.3f} us"
        if nearest is None or abs(nearest.time - word.time) > (word.high + word.low) / 4:
            raise MeasureError(f"{where} has no edge pair")
        for kind in ("high", "low"):
            counted, measured = getattr(word, kind) / CLOCK_PERIOD, getattr(nearest, kind) / CLOCK_PERIOD
            if abs(counted - measured) > 1.5:
                raise MeasureError(f"{where} counts {counted:.0f} for its {kind} width, where the edges give {measured:.1f}")


def crossings(times, values, threshold):
    """Edges where the values cross the threshold, with the time interpolated."""
    found, above = [], values[0] > threshold
    for index in range(1, len(values)):
        now = values[index] > threshold
        if now != above:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            found.append(Edge(times[index - 1] + share * (times[index] - times[index - 1]), now))
            above = now
    return found


def pairs_between(edges, start, stop, b):
    """Decoded pulse pairs that begin at or after start and end by stop."""
    return [sample for sample in decode_edges(edges, b)
            if sample.time - (sample.high + sample.low) / 2 >= start and sample.time + (sample.high + sample.low) / 2 <= stop]


def duty(samples):
    high = sum(sample.high for sample in samples)
    return high / (high + sum(sample.low for sample in samples))


def output_edges(trace, vdd, column="v(out)"):
    if column not in trace:
        raise MeasureError(f"the waveform has no {column} (only {', '.join(trace)})")
    return crossings(trace["time"], trace[column], vdd / 2)


def power_down_edges(trace, vdd, name, releases, column="v(pd)"):
    """PD edges of a run that must hold exactly the given number of releases."""
    if column not in trace:
        raise MeasureError(f"{name}: the waveform has no {column}")
    edges = crossings(trace["time"], trace[column], vdd / 2)
    count = sum(not edge.rising for edge in edges)
    if count != releases:
        raise MeasureError(f"{name}: {count} {column[2:-1].upper()} releases, {releases} expected")
    return edges


def line_fit(points):
    """Least-squares slope and intercept through (x, y) points."""
    count = len(points)
    if count < 2:
        raise MeasureError("a line needs two points or more")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("every point has the same input")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


# Benches

def window(trace, vdd, name):
    """From the wake-up limit after the one PD release of a run to the end of the run."""
    release = [edge.time for edge in power_down_edges(trace, vdd, name, 1) if not edge.rising][0]
    return release + WAKE_LIMIT, trace["time"][-1]


def enough(samples, name, kind="pulse"):
    if len(samples) < SETTLED_PAIRS:
        raise MeasureError(f"{name}: {len(samples)} settled {kind} pairs from {WAKE_LIMIT * 1e6:g} us after "
                           f"PD release, {SETTLED_PAIRS} needed")
    return samples


def settled(folder, name, vdd, b):
    """The pulse pairs of a waveform file that begin the wake-up limit or later after PD release."""
    trace = read_trace(folder / f"{name}.txt")
    return enough(pairs_between(output_edges(trace, vdd), *window(trace, vdd, name), b), name)


def convert(folder, vdd, b):
    """Period at zero input and decoded error at each input, from settled pairs of edges and of words.

    The word figure carries the counter's 50 ns quantization, so it is printed beside the edge
    figure and no row binds it.
    """
    for name, share in CONVERT_INPUTS.items():
        trace = read_trace(folder / f"convert_{name}.txt")
        start, stop = window(trace, vdd, f"convert_{name}")
        samples = enough(pairs_between(output_edges(trace, vdd), start, stop, b), f"convert_{name}")
        decoded = sum(sample.x for sample in samples) / len(samples)
        print(f"pairs_{name} = {len(samples)}")
        print(f"duty_{name} = {duty(samples):.6f}")
        print(f"x_{name}_mv = {1e3 * decoded:.4f}")
        print(f"err_pct_fs = {100 * (decoded - share * b) / b:.5f}")
        if name == "zero":
            period = sum(sample.high + sample.low for sample in samples) / len(samples)
            print(f"period_us = {1e6 * period:.5f}")

        # same window on the counted words
        words = enough(counted_pairs(folder / f"convert_{name}_words.vcd", name, start, stop, b), f"convert_{name}", "word")
        matched(words, samples, f"convert_{name}")
        decoded = sum(sample.x for sample in words) / len(words)
        print(f"word_pairs_{name} = {len(words)}")
        print(f"err_word_pct_fs = {100 * (decoded - share * b) / b:.5f}")


def whole_high(edges, start, stop):
    """Whether a whole high pulse lies between start and stop."""
    running = [edge for edge in edges if start < edge.time < stop]
    return any(rise.rising and not fall.rising for rise, fall in zip(running, running[1:]))


def wake_time(edges, release, name):
    """Release to the rising edge of the first high pulse within tolerance of its settled width, and that width."""
    edges = [edge for edge in edges if edge.time > release]
    highs = [(rise.time, fall.time - rise.time) for rise, fall in zip(edges, edges[1:]) if rise.rising and not fall.rising]
    if len(highs) < 3:
        raise MeasureError(f"{name}: {len(highs)} high pulses after release, 3 needed")
    settled = (highs[-1][1] + highs[-2][1]) / 2
    if abs(highs[-1][1] - highs[-2][1]) > WAKE_TOLERANCE * settled:
        raise MeasureError(f"{name}: the high width is still moving at the end of the run")

    # take the first pulse from which every later one is within tolerance
    first = len(highs) - 2
    while first > 0 and abs(highs[first - 1][1] - settled) <= WAKE_TOLERANCE * settled:
        first -= 1
    return highs[first][0] - release, settled


def wake(folder, vdd, b):
    """PD release to the rising edge of the first high pulse within tolerance of its settled width.

    The pulse case is released, runs, and gets a short PD pulse. It is timed from its last release,
    and the loop must have made a whole high pulse before PD was pulsed.
    """
    worst = None
    for name, releases in WAKE_CASES.items():
        trace = read_trace(folder / f"wake_{name}.txt")
        pd_edges = power_down_edges(trace, vdd, f"wake_{name}", releases)
        release = [edge.time for edge in pd_edges if not edge.rising][-1]
        edges = output_edges(trace, vdd)

        # check that the loop ran before a PD pulse
        if releases > 1:
            start = [edge.time for edge in pd_edges if not edge.rising][0]
            entry = min(edge.time for edge in pd_edges if edge.rising and edge.time > start)
            if not whole_high(edges, start, entry):
                raise MeasureError(f"wake_{name}: no whole high pulse before PD was pulsed at "
                                   f"{1e6 * entry:.2f} us, so the loop was not running")

        time, settled = wake_time(edges, release, f"wake_{name}")
        worst = time if worst is None else max(worst, time)
        print(f"width_{name}_us = {1e6 * settled:.4f}")
        print(f"t_wake_{name}_us = {1e6 * time:.4f}")
    print(f"t_wake_us = {1e6 * worst:.4f}")


def input_offsets(trace, column, name):
    """An input source's waveform less VCM's, sample by sample."""
    for needed in (column, "v(vcm_source)"):
        if needed not in trace:
            raise MeasureError(f"{name}: the waveform has no {needed}")
    return [vin - vcm for vin, vcm in zip(trace[column], trace["v(vcm_source)"])]


def linearity_points(folder, vdd, b, name="linearity", source="v(vin_source)", output="v(out)"):
    """The settled duty cycle at each input step, and the least-squares line through them."""
    trace = read_trace(folder / f"{name}.txt")
    times, inputs = trace["time"], input_offsets(trace, source, name)

    # find the steps from the input waveform
    # Each sample is held against the level of the step so far, not against the sample before it,
    # because a simulator that steps finely through a ramp moves the input by little at a time.
    starts, level = [0.0], inputs[0]
    for time, value in zip(times, inputs):
        if abs(value - level) > 0.01 * b:
            starts.append(time)
        if abs(value - level) > 0.01 * b or time - starts[-1] < 1e-6:
            level = value
    steps = [start for index, start in enumerate(starts) if index == 0 or start - starts[index - 1] > 1e-6]
    if len(steps) != LINEARITY_STEPS:
        raise MeasureError(f"{name}: {len(steps)} input steps, {LINEARITY_STEPS} expected")
    bounds = steps[1:] + [times[-1]]
    edges = output_edges(trace, vdd, output)
    points = []
    for start, stop in zip(steps, bounds):
        samples = pairs_between(edges, start, stop, b)
        if len(samples) < LINEARITY_PAIRS + 1:
            raise MeasureError(f"{name}: step at {1e6 * start:.1f} us holds {len(samples)} pairs, "
                               f"{LINEARITY_PAIRS + 1} needed")
        level = [value for time, value in zip(times, inputs) if start + 0.5 * (stop - start) < time < stop]
        points.append((sum(level) / len(level), duty(samples[-LINEARITY_PAIRS:])))
    slope, intercept = line_fit(points)
    span = slope * b
    if span <= 0:
        raise MeasureError(f"{name}: the duty cycle falls with the input (slope {slope:.4g}/V)")
    return points, slope, intercept


def linearity(folder, vdd, b):
    """Largest distance of the duty cycle from its least-squares line, in percent of the fitted span."""
    print_linearity(*linearity_points(folder, vdd, b), b)


def print_linearity(points, slope, intercept, b):
    span = slope * b
    worst = max(abs(value - (slope * x + intercept)) for x, value in points)
    for x, value in points:
        print(f"duty_at_{1e3 * x:+.0f}mv = {value:.6f}".replace("+", "p").replace("-", "m"))
    print(f"span = {span:.6f}")
    print(f"inl_pct_fs = {100 * worst / span:.5f}")


def offset(folder, vdd, b):
    """Duty cycle at zero input less 50%, in percent of the full-scale duty span of 0.5."""
    samples = settled(folder, "offset", vdd, b)
    print(f"duty_offset_pct_fs = {100 * (duty(samples) - 0.5) / DUTY_SPAN:.5f}")


# Two-channel macro

def pd_releases(trace, vdd, name, channel, count):
    """Times at which a channel's PD falls, exactly count of them."""
    edges = power_down_edges(trace, vdd, name, count, f"v(pd{channel})")
    return [edge.time for edge in edges if not edge.rising]


def pd_entries(trace, vdd, name, channel):
    """Times at which a channel's PD rises after its first release."""
    edges = power_down_edges(trace, vdd, name, 1, f"v(pd{channel})")
    release = [edge.time for edge in edges if not edge.rising][0]
    return [edge.time for edge in edges if edge.rising and edge.time > release]


def channel_edges(trace, vdd, channel):
    return output_edges(trace, vdd, f"v(out{channel})")


def settled_channel(trace, vdd, b, name, channel, stop=None):
    """A channel's pulse pairs from the wake-up limit after its one release to stop or the end of the run."""
    release = pd_releases(trace, vdd, name, channel, 1)[0]
    stop = trace["time"][-1] if stop is None else stop
    return enough(pairs_between(channel_edges(trace, vdd, channel), release + WAKE_LIMIT, stop, b), name)


def mean_x(samples):
    return sum(sample.x for sample in samples) / len(samples)


def input_step(trace, channel, b, name):
    """The one time at which a channel's input crosses VCM, rising from -0.5b to +0.5b."""
    inputs = input_offsets(trace, f"v(vin{channel}_source)", name)
    if abs(inputs[0] + DUTY_SPAN * b) > 0.01 * b or abs(inputs[-1] - DUTY_SPAN * b) > 0.01 * b:
        raise MeasureError(f"{name}: VIN{channel} does not step from -0.5b to +0.5b")
    edges = crossings(trace["time"], inputs, 0.0)
    if len(edges) != 1:
        raise MeasureError(f"{name}: VIN{channel} crosses VCM {len(edges)} times, once expected")
    return edges[0].time


def fixed_input(trace, channel, b, name):
    """Check that a channel's input holds one value through the run."""
    inputs = input_offsets(trace, f"v(vin{channel}_source)", name)
    if max(inputs) - min(inputs) > 0.01 * b:
        raise MeasureError(f"{name}: VIN{channel} moves by {1e3 * (max(inputs) - min(inputs)):.1f} mV, a fixed input expected")
    return inputs[0]


def phase_deg(leader, time):
    """Phase of a rising edge at time behind the leader's rising edges around it, in degrees."""
    before = [edge for edge in leader if edge <= time]
    after = [edge for edge in leader if edge > time]
    if not before or not after:
        raise MeasureError(f"no rising edge of the other channel on both sides of {1e6 * time:.3f} us")
    return 360 * (time - before[-1]) / (after[0] - before[-1])


# Inputs of channels 1 and 2 in each run of the convert bench
NERASDM2_CONVERT = {"minus_plus": (-0.5, 0.5), "zero_zero": (0.0, 0.0), "plus_minus": (0.5, -0.5)}

# Wake-up cases: run and channel, with the PD releases of channels 1 and 2 in each run
NERASDM2_WAKE = {"first_alone": ("alone_then_running", 1), "second_running": ("alone_then_running", 2),
                 "second_alone": ("second_alone", 2), "together_1": ("together", 1), "together_2": ("together", 2)}
NERASDM2_WAKE_RELEASES = {"alone_then_running": (1, 1), "second_alone": (0, 1), "together": (1, 1)}

# Handover runs, by the PD edge that comes first, and the largest gap between the two edges
NERASDM2_HANDOVER = ("second_first", "first_first")
HANDOVER_GAP = 20e-9

# Pulling runs: input of both channels, and channel 2's release after channel 1 in periods
NERASDM2_PULLING = {"zero_quarter": (0.0, 0.25), "zero_half": (0.0, 0.5), "plus_quarter": (0.4, 0.25), "plus_half": (0.4, 0.5)}

# A pair is counted as lost or added when its period is off the run's median by more than this share.
# Pulling between the channels moves a period by well under 1%, and a lost or added edge by half
# a period or more.
PERIOD_TOLERANCE = 0.05


def nerasdm2_convert(folder, vdd, b):
    """Period at zero input and decoded error of both channels at opposite and at zero inputs, from edges."""
    for name, inputs in NERASDM2_CONVERT.items():
        trace = read_trace(folder / f"nerasdm2_convert_{name}.txt")
        for channel, share in zip((1, 2), inputs):
            samples = settled_channel(trace, vdd, b, f"nerasdm2_convert_{name} channel {channel}", channel)
            decoded = mean_x(samples)
            print(f"pairs_{name}_{channel} = {len(samples)}")
            print(f"x_{name}_{channel}_mv = {1e3 * decoded:.4f}")
            print(f"err_pct_fs = {100 * (decoded - share * b) / b:.5f}")
            if share == 0:
                print(f"period_us = {1e6 * sum(sample.high + sample.low for sample in samples) / len(samples):.5f}")


def nerasdm2_wake(folder, vdd, b):
    """Wake-up of each channel alone, of both together, and of channel 2 released beside a running channel 1."""
    traces = {}
    for run, counts in NERASDM2_WAKE_RELEASES.items():
        name = f"nerasdm2_wake_{run}"
        trace = traces[run] = read_trace(folder / f"{name}.txt")
        releases = [pd_releases(trace, vdd, name, channel, count) for channel, count in zip((1, 2), counts)]

        # check the order of the releases
        if run == "alone_then_running":
            (first,), (second,) = releases
            if not first < second:
                raise MeasureError(f"{name}: channel 2 is released before channel 1")
            if not whole_high(channel_edges(trace, vdd, 1), first, second):
                raise MeasureError(f"{name}: channel 1 made no whole high pulse before channel 2's release at "
                                   f"{1e6 * second:.2f} us, so it was not running")
        if run == "together" and abs(releases[0][0] - releases[1][0]) > HANDOVER_GAP:
            raise MeasureError(f"{name}: the channels are released {1e9 * abs(releases[0][0] - releases[1][0]):.0f} ns apart")

    worst = None
    for case, (run, channel) in NERASDM2_WAKE.items():
        trace = traces[run]
        name = f"nerasdm2_wake_{run} channel {channel}"
        release = pd_releases(trace, vdd, name, channel, 1)[0]
        time, settled = wake_time(channel_edges(trace, vdd, channel), release, name)
        worst = time if worst is None else max(worst, time)
        print(f"width_{case}_us = {1e6 * settled:.4f}")
        print(f"t_wake_{case}_us = {1e6 * time:.4f}")
        print(f"t_wake_us = {1e6 * time:.4f}")
    print(f"t_wake_worst_us = {1e6 * worst:.4f}")


def nerasdm2_handover(folder, vdd, b):
    """Wake-up of channel 2 released as channel 1 enters PD, within a few ns in either order."""
    for case in NERASDM2_HANDOVER:
        name = f"nerasdm2_handover_{case}"
        trace = read_trace(folder / f"{name}.txt")
        start = pd_releases(trace, vdd, name, 1, 1)[0]
        entries = pd_entries(trace, vdd, name, 1)
        release = pd_releases(trace, vdd, name, 2, 1)[0]
        if len(entries) != 1:
            raise MeasureError(f"{name}: PD1 rises {len(entries)} times after its release, once expected")

        # check the handover's order and gap, and that channel 1 ran before it
        gap = entries[0] - release
        if abs(gap) > HANDOVER_GAP or (gap > 0) != (case == "second_first"):
            raise MeasureError(f"{name}: PD1 rises {1e9 * gap:+.1f} ns after PD2 falls, "
                               f"which is not the case's order within {1e9 * HANDOVER_GAP:.0f} ns")
        if not whole_high(channel_edges(trace, vdd, 1), start, entries[0]):
            raise MeasureError(f"{name}: channel 1 made no whole high pulse before its PD entry, so it was not running")

        time, settled = wake_time(channel_edges(trace, vdd, 2), release, name)
        print(f"gap_{case}_ns = {1e9 * gap:.3f}")
        print(f"width_{case}_us = {1e6 * settled:.4f}")
        print(f"t_wake_us = {1e6 * time:.4f}")


def nerasdm2_linearity(folder, vdd, b):
    """Linearity of channel 1 over nine inputs while channel 2 runs at a fixed input."""
    print_linearity(*linearity_points(folder, vdd, b, "nerasdm2_linearity", "v(vin1_source)", "v(out1)"), b)

    # check that channel 2 ran through every step
    trace = read_trace(folder / "nerasdm2_linearity.txt")
    samples = settled_channel(trace, vdd, b, "nerasdm2_linearity channel 2", 2)
    late = trace["time"][-1] - (samples[-1].time + (samples[-1].high + samples[-1].low) / 2)
    if late > 2 * (samples[-1].high + samples[-1].low):
        raise MeasureError(f"nerasdm2_linearity: channel 2 stopped {1e6 * late:.1f} us before the end of the run")
    print(f"pairs_2 = {len(samples)}")
    print(f"x_2_mv = {1e3 * mean_x(samples):.4f}")
    print(f"x_2_spread_pct_fs = {100 * (max(sample.x for sample in samples) - min(sample.x for sample in samples)) / b:.5f}")


def nerasdm2_offset(folder, vdd, b):
    """Duty cycle of each channel at zero input less 50%, in percent of the full-scale duty span of 0.5."""
    trace = read_trace(folder / "nerasdm2_offset.txt")
    for channel in (1, 2):
        samples = settled_channel(trace, vdd, b, f"nerasdm2_offset channel {channel}", channel)
        print(f"duty_offset_{channel}_pct_fs = {100 * (duty(samples) - 0.5) / DUTY_SPAN:.5f}")


def event_pairs(edges, event, b, name, what):
    """The pairs from the one in progress at an event to the last that begins within the wake-up limit after it."""
    found = [sample for sample in decode_edges(edges, b)
             if sample.time + (sample.high + sample.low) / 2 > event and sample.time - (sample.high + sample.low) / 2 < event + WAKE_LIMIT]
    if not found or found[0].time - (found[0].high + found[0].low) / 2 > event or found[-1].time + (found[-1].high + found[-1].low) / 2 < event + WAKE_LIMIT:
        raise MeasureError(f"{name}: the pairs do not cover {what} at {1e6 * event:.2f} us and the "
                           f"{1e6 * WAKE_LIMIT:g} us after it, so the channel stopped or the run is short")
    return found


def nerasdm2_modes(folder, vdd, b):
    """A running channel across the other's release, input step and PD entry.

    The running channel's pairs across each event are held to its mean before the event. Its
    crosstalk is the mean of its settled pairs after the other's input step, the first pair left
    out, less the mean of those before it.
    """
    for running, other in ((1, 2), (2, 1)):
        name = f"nerasdm2_modes_{running}"
        trace = read_trace(folder / f"{name}.txt")
        start = pd_releases(trace, vdd, name, running, 1)[0]
        release = pd_releases(trace, vdd, name, other, 1)[0]
        entries = pd_entries(trace, vdd, name, other)
        if len(entries) != 1:
            raise MeasureError(f"{name}: PD{other} rises {len(entries)} times after its release, once expected")
        entry = entries[0]
        step = input_step(trace, other, b, name)
        level = fixed_input(trace, running, b, name)
        if not start + WAKE_LIMIT < release < release + WAKE_LIMIT < step < entry:
            raise MeasureError(f"{name}: the events are out of order or closer than the wake-up limit")
        edges = channel_edges(trace, vdd, running)

        # pairs across the release and the PD entry
        before_release = enough(pairs_between(edges, start + WAKE_LIMIT, release, b), f"{name} before PD{other} falls")
        before_step = enough(pairs_between(edges, release + WAKE_LIMIT, step, b), f"{name} before VIN{other} steps")
        after_step = enough(pairs_between(edges, step, entry, b)[1:], f"{name} after VIN{other} steps")
        for event, what, baseline in ((release, "release", before_release), (entry, "entry", after_step)):
            found = event_pairs(edges, event, b, name, f"PD{other}'s {what}")
            worst = max((sample.x - mean_x(baseline) for sample in found), key=abs)
            print(f"pairs_{what}_{running} = {len(found)}")
            print(f"event_{what}_{running}_pct_fs = {100 * worst / b:.5f}")
            print(f"event_pct_fs = {100 * worst / b:.5f}")

        # crosstalk of the other's full-scale step
        print(f"x_{running}_mv = {1e3 * level:.3f}")
        print(f"crosstalk_pct_fs = {100 * (mean_x(after_step) - mean_x(before_step)) / b:.5f}")

        # pairs lost or added over the whole run
        samples = pairs_between(edges, start + WAKE_LIMIT, trace["time"][-1], b)
        periods = sorted(sample.high + sample.low for sample in samples)
        median = periods[len(periods) // 2]
        off = sum(abs(period - median) > PERIOD_TOLERANCE * median for period in periods)
        print(f"pairs_{running} = {len(samples)}")
        print(f"period_spread_{running}_pct = {100 * (periods[-1] - periods[0]) / median:.4f}")
        print(f"off_period_pairs = {off}")


def nerasdm2_pulling(folder, vdd, b):
    """Phase between channels released apart, and each channel's decoded shift from the one-channel macro."""
    for name, (share, lag) in NERASDM2_PULLING.items():
        label = f"nerasdm2_pulling_{name}"
        trace = read_trace(folder / f"{label}.txt")
        first = pd_releases(trace, vdd, label, 1, 1)[0]
        second = pd_releases(trace, vdd, label, 2, 1)[0]
        reference = pd_releases(trace, vdd, label, "_ref", 1)[0]
        if abs(reference - first) > HANDOVER_GAP:
            raise MeasureError(f"{label}: the one-channel macro is not released with channel 1")

        # check the release lag against the one-channel macro's period
        samples = enough(pairs_between(output_edges(trace, vdd, "v(out_ref)"), reference + WAKE_LIMIT, trace["time"][-1], b), label)
        period = sum(sample.high + sample.low for sample in samples) / len(samples)
        if abs((second - first) / period - lag) > 0.05:
            raise MeasureError(f"{label}: channel 2 is released {(second - first) / period:.3f} periods after channel 1, "
                               f"{lag} expected")
        single = mean_x(samples)
        print(f"lag_{name} = {(second - first) / period:.4f}")
        print(f"x_single_{name}_mv = {1e3 * single:.4f}")

        # phase of channel 2 behind channel 1 at its first whole pair and at its last rising edge
        rises = [[edge.time for edge in channel_edges(trace, vdd, channel) if edge.rising] for channel in (1, 2)]
        pairs = decode_edges(channel_edges(trace, vdd, 2), b)
        if not pairs:
            raise MeasureError(f"{label}: channel 2 made no whole pulse pair")
        begin = pairs[0].time - (pairs[0].high + pairs[0].low) / 2
        end = max((time for time in rises[1] if time < rises[0][-1]), default=begin)
        print(f"phase_start_{name}_deg = {phase_deg(rises[0], begin):.2f}")
        print(f"phase_end_{name}_deg = {phase_deg(rises[0], end):.2f}")

        # shift of each channel's settled pairs from the one-channel macro's
        for channel in (1, 2):
            decoded = mean_x(settled_channel(trace, vdd, b, f"{label} channel {channel}", channel))
            print(f"x_{name}_{channel}_mv = {1e3 * decoded:.4f}")
            print(f"pull_pct_fs = {100 * (decoded - single) / b:.5f}")


BENCHES = {"convert": convert, "wake": wake, "linearity": linearity, "offset": offset,
           "nerasdm2_convert": nerasdm2_convert, "nerasdm2_wake": nerasdm2_wake, "nerasdm2_handover": nerasdm2_handover,
           "nerasdm2_linearity": nerasdm2_linearity, "nerasdm2_offset": nerasdm2_offset, "nerasdm2_modes": nerasdm2_modes,
           "nerasdm2_pulling": nerasdm2_pulling}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nerasdm.measure", description="Figures from a bench's waveforms.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply (default $SIGNOFF_VDD)")
    parser.add_argument("-b", type=float, default=os.environ.get("SIGNOFF_B"), help="reference b (default $SIGNOFF_B)")
    args = parser.parse_args(argv)
    if args.vdd is None or args.b is None:
        parser.error("give --vdd and -b, or run under signoff")
    print(f"measuring {args.bench} in {args.folder}", file=sys.stderr)
    try:
        BENCHES[args.bench](Path(args.folder), args.vdd, args.b)
    except (MeasureError, DecodeError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
