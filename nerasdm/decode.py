# Pulse-pair decoder

import argparse
import dataclasses
import math
import sys

CLOCK_PERIOD = 50e-9
COUNT_LIMIT = 1023


class DecodeError(ValueError):
    """A refused edge or word. decoded holds every sample decoded before it."""

    def __init__(self, message, index, decoded):
        super().__init__(message)
        self.index = index
        self.decoded = list(decoded)


@dataclasses.dataclass(frozen=True)
class Edge:
    time: float
    rising: bool


@dataclasses.dataclass(frozen=True)
class Word:
    level: int
    count: int
    partial: bool = False
    saturated: bool = False
    overrun: bool = False


@dataclasses.dataclass(frozen=True)
class Sample:
    """One pulse pair: a high width and the low width that follows it."""

    time: float
    high: float
    low: float
    x: float


def pair_value(high, low, b):
    return b * (high - low) / (high + low)


def check_reference(b):
    """Refuse a reference b that is not a positive finite voltage."""
    if isinstance(b, bool) or not isinstance(b, (int, float)) or not math.isfinite(b) or b <= 0:
        raise DecodeError(f"b must be a positive finite voltage, not {b!r}", 0, [])


def decode_edges(edges, b):
    """One Sample for each high pulse and the low that follows it, timed at the pair's middle."""
    check_reference(b)
    decoded, start, fall, last = [], None, None, None
    for index, edge in enumerate(edges):
        where = f"edge {index} at {edge.time:.9g} s"
        if not math.isfinite(edge.time):
            raise DecodeError(f"{where}: time is not a finite number", index, decoded)
        if last is not None and not edge.time > last.time:
            raise DecodeError(f"{where}: time does not advance past {last.time:.9g} s", index, decoded)
        if last is not None and edge.rising == last.rising:
            kind = "rising" if edge.rising else "falling"
            raise DecodeError(f"{where}: two {kind} edges in a row (a swapped or missing edge)", index, decoded)
        last = edge

        # close a pair at each rising edge after a full high and low
        if edge.rising:
            if start is not None and fall is not None:
                high, low = fall - start, edge.time - fall
                decoded.append(Sample((start + edge.time) / 2, high, low, pair_value(high, low, b)))
            start, fall = edge.time, None
        elif start is not None:
            fall = edge.time
    return decoded


def decode_words(words, b, clock_period=CLOCK_PERIOD):
    """Pair each high word with the low word after it, under the drop rules of the counting logic.

    A pair is dropped when it holds a partial or saturated word, or is the first pair after a
    saturated word. An overrun word says that words were lost before it, so no pair is made
    across it and any unpaired earlier word is discarded. Sample times count from the first word
    and leave lost words out.
    """
    check_reference(b)
    decoded, pending, skip_next, previous, elapsed = [], None, False, None, 0.0
    for index, word in enumerate(words):
        where = f"word {index} (level {word.level}, count {word.count})"
        if word.level not in (0, 1):
            raise DecodeError(f"{where}: level must be 0 or 1", index, decoded)
        if not 1 <= word.count <= COUNT_LIMIT:
            raise DecodeError(f"{where}: count must lie in 1..{COUNT_LIMIT}", index, decoded)
        if word.saturated and word.count != COUNT_LIMIT:
            raise DecodeError(f"{where}: a saturated word holds {COUNT_LIMIT} counts", index, decoded)
        # a partial word follows PD or reset, which may end with either level
        if previous is not None and word.level == previous.level and not (previous.saturated or word.overrun or word.partial):
            raise DecodeError(f"{where}: level repeats with no saturation, overrun or partial word between", index, decoded)
        previous = word
        start = elapsed
        elapsed += word.count * clock_period

        # never pair across lost words
        if word.overrun:
            pending = None
        skip_next = skip_next or word.saturated

        if word.level == 1:
            pending = (word, start)
            continue
        if pending is None:
            continue
        (high_word, high_start), pending = pending, None

        # drop flawed pairs, then the first clean pair after a saturation
        if high_word.partial or high_word.saturated or word.partial or word.saturated:
            continue
        if skip_next:
            skip_next = False
            continue
        high, low = high_word.count * clock_period, word.count * clock_period
        decoded.append(Sample(high_start + (high + low) / 2, high, low, pair_value(high, low, b)))
    return decoded


def _records(path, fields, make):
    """Records of a text file, one a line; '#' starts a comment. A bad line raises with the records before it."""
    records = []
    try:
        with open(path, encoding="utf-8") as stream:
            for number, line in enumerate(stream, 1):
                if "\0" in line:
                    raise UnicodeError
                text = line.split("#", 1)[0].replace(",", " ").split()
                if not text:
                    continue
                try:
                    records.append(make(text))
                except (ValueError, IndexError):
                    error = DecodeError(f"{path}:{number}: '{line.strip()}' is not '{fields}'", len(records), [])
                    error.records = records
                    raise error from None
    except OSError as error:
        raise DecodeError(f"{path}: cannot be read ({error.strerror or error})", 0, []) from None
    except UnicodeError:
        raise DecodeError(f"{path}: not a text file", 0, []) from None
    return records


def _edge(text):
    if len(text) != 2 or text[1] not in ("0", "1"):
        raise ValueError
    return Edge(float(text[0]), text[1] == "1")


def _word(text):
    fields = [int(field) for field in text]
    if len(fields) != 5 or any(flag not in (0, 1) for flag in fields[2:]):
        raise ValueError
    return Word(fields[0], fields[1], *map(bool, fields[2:]))


def read_edges(path):
    """Edges from 'time_s level' lines, level 1 for a rising edge and 0 for a falling one."""
    return _records(path, "time_s level", _edge)


def read_words(path):
    """Words from 'level count partial saturated overrun' lines."""
    return _records(path, "level count partial saturated overrun", _word)


def decode_file(path, b, words=False):
    """Decode a whole file into one sample a pulse pair, or raise DecodeError.

    A refused line or record raises with every sample decoded before it. A file that gives no
    sample at all is refused too, so that an empty or cut-off file never passes as a clean one.
    """
    check_reference(b)
    read, decode, unit = (read_words, decode_words, "word") if words else (read_edges, decode_edges, "edge")

    def decode_records(records):
        try:
            return decode(records, b)
        except DecodeError as error:
            raise DecodeError(f"{path}: {error}", error.index, error.decoded) from None

    try:
        records = read(path)
    except DecodeError as error:
        if hasattr(error, "records"):
            # a record that the decoder refuses before the bad line is reported in its place
            error.decoded = decode_records(error.records)
        raise
    decoded = decode_records(records)
    if not decoded:
        count = f"{len(records)} {unit}{'' if len(records) == 1 else 's'}"
        raise DecodeError(f"{path}: no pulse pair in {count}", len(records), [])
    return decoded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nerasdm.decode", description="Decode OUT edges or counted words.")
    parser.add_argument("path", help="edge file ('time_s level') or, with --words, a word file")
    parser.add_argument("--words", action="store_true", help="read counted words in place of edges")
    parser.add_argument("-b", type=float, default=0.6, help="reference b in volts (default 0.6)")
    args = parser.parse_args(argv)
    try:
        samples = decode_file(args.path, args.b, args.words)
    except DecodeError as error:
        for sample in error.decoded:
            print(f"{sample.time:.9g} {sample.x:.6f}")
        print(f"error: {error}", file=sys.stderr)
        return 1
    for sample in samples:
        print(f"{sample.time:.9g} {sample.x:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
