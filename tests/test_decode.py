# Decoder tests

import math
from pathlib import Path

import pytest

from nerasdm.decode import DecodeError, Edge, Word, decode_edges, decode_file, decode_words, main

CASES = Path(__file__).parent / "cases"


# known duty
@pytest.mark.parametrize("name, x", [("train_plus.txt", 0.3), ("train_minus.txt", -0.12)])
def test_train_of_known_duty(name, x):
    samples = decode_file(CASES / name, 0.6)
    assert len(samples) == 5
    assert all(sample.x == pytest.approx(x, abs=1e-6) for sample in samples)


def test_sign_and_scale_follow_b():
    high, low = 30e-6, 10e-6
    assert decode_edges([Edge(0, True), Edge(high, False), Edge(high + low, True)], 0.6)[0].x == pytest.approx(0.3)
    assert decode_edges([Edge(0, True), Edge(low, False), Edge(high + low, True)], 0.6)[0].x == pytest.approx(-0.3)
    assert decode_edges([Edge(0, True), Edge(high, False), Edge(high + low, True)], 1.2)[0].x == pytest.approx(0.6)


def test_pair_starts_at_a_rising_edge():
    edges = [Edge(0, False), Edge(1e-6, True), Edge(4e-6, False), Edge(5e-6, True)]
    samples = decode_edges(edges, 0.6)
    assert [(sample.high, sample.low) for sample in samples] == [pytest.approx((3e-6, 1e-6))]


# refused input
def test_swapped_edges_keep_what_was_decoded():
    with pytest.raises(DecodeError, match="edge 5 .* two rising edges") as caught:
        decode_file(CASES / "train_swapped.txt", 0.6)
    assert caught.value.index == 5
    assert [round(sample.x, 6) for sample in caught.value.decoded] == [0.3, 0.3]


def test_garbled_line_keeps_what_was_decoded():
    with pytest.raises(DecodeError, match=r"train_garbled.txt:8: '2.1e-05 high'") as caught:
        decode_file(CASES / "train_garbled.txt", 0.6)
    assert len(caught.value.decoded) == 2


def test_time_must_advance():
    with pytest.raises(DecodeError, match="edge 2 .* does not advance"):
        decode_edges([Edge(1e-6, True), Edge(2e-6, False), Edge(2e-6, True)], 0.6)


def test_infinite_time_is_refused():
    with pytest.raises(DecodeError, match="edge 5 at inf s: time is not a finite number") as caught:
        decode_file(CASES / "train_infinite.txt", 0.6)
    assert [round(sample.x, 6) for sample in caught.value.decoded] == [0.3, 0.3]
    with pytest.raises(DecodeError, match="edge 0 .* not a finite number"):
        decode_edges([Edge(math.nan, True), Edge(1e-6, False), Edge(2e-6, True)], 0.6)


@pytest.mark.parametrize("b", [0, 0.0, -0.6, math.nan, math.inf])
def test_reference_must_be_positive_and_finite(b):
    with pytest.raises(DecodeError, match="b must be a positive finite voltage"):
        decode_file(CASES / "train_plus.txt", b)
    with pytest.raises(DecodeError, match="b must be a positive finite voltage"):
        decode_words([Word(1, 300), Word(0, 100)], b)


# files that hold no pulse pair or can't be read
@pytest.mark.parametrize("name, words, text", [
    ("train_empty.txt", False, "no pulse pair in 0 edges"),
    ("train_short.txt", False, "no pulse pair in 2 edges"),
    ("words_single.txt", True, "no pulse pair in 1 word$"),
    ("absent.txt", False, "cannot be read"),
    ("train_binary.txt", False, "not a text file"),
    (".", False, "cannot be read"),
])
def test_file_without_a_pair_is_refused(name, words, text):
    with pytest.raises(DecodeError, match=text) as caught:
        decode_file(CASES / name, 0.6, words)
    assert caught.value.decoded == []


def test_zero_byte_file_is_refused(tmp_path):
    (tmp_path / "empty.txt").write_bytes(b"")
    with pytest.raises(DecodeError, match="no pulse pair in 0 edges"):
        decode_file(tmp_path / "empty.txt", 0.6)


# command line
def run(capsys, *argv):
    status = main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def test_command_prints_one_sample_a_pair(capsys):
    status, out, err = run(capsys, CASES / "train_plus.txt")
    assert (status, err, len(out)) == (0, [], 5)
    assert [float(line.split()[1]) for line in out] == pytest.approx([0.3] * 5)


@pytest.mark.parametrize("argv, text, printed", [
    ((CASES / "train_empty.txt",), "no pulse pair", 0),
    ((CASES / "train_short.txt",), "no pulse pair", 0),
    (("--words", CASES / "words_single.txt"), "no pulse pair", 0),
    ((CASES / "absent.txt",), "cannot be read", 0),
    ((CASES / "train_binary.txt",), "not a text file", 0),
    ((CASES / "train_infinite.txt",), "not a finite number", 2),
    ((CASES / "train_plus.txt", "-b", "0"), "b must be", 0),
    ((CASES / "train_plus.txt", "-b", "nan"), "b must be", 0),
    ((CASES / "train_plus.txt", "-b", "-0.6"), "b must be", 0),
])
def test_command_fails_in_one_line(capsys, argv, text, printed):
    status, out, err = run(capsys, *argv)
    assert status == 1
    assert len(err) == 1 and err[0].startswith("error: ") and text in err[0]
    assert len(out) == printed


# sample times
def test_edge_sample_sits_at_the_middle_of_its_pair():
    samples = decode_file(CASES / "train_plus.txt", 0.6)
    period = 20e-6 + 20e-6 / 3
    assert [sample.time for sample in samples] == pytest.approx([1e-6 + (index + 0.5) * period for index in range(5)])


# counted words
def test_word_sample_times_count_every_word_read():
    samples = decode_file(CASES / "words_plain.txt", 0.6, words=True)
    assert [sample.time for sample in samples] == pytest.approx([13.325e-6, 39.975e-6])

    # the dropped partial pair still takes its time, the lost words take none
    words = [Word(1, 100, partial=True), Word(0, 300), Word(1, 300), Word(0, 100)]
    assert [sample.time for sample in decode_words(words, 0.6)] == pytest.approx([30e-6])
    samples = decode_file(CASES / "words_overrun.txt", 0.6, words=True)
    assert [sample.time for sample in samples] == pytest.approx([10e-6, 70e-6])


def test_words_decode_at_50_ns():
    samples = decode_file(CASES / "words_plain.txt", 0.6, words=True)
    assert [sample.high for sample in samples] == pytest.approx([20e-6, 20e-6])
    assert all(sample.x == pytest.approx(0.6 * 267 / 533) for sample in samples)


def test_overrun_never_pairs_across_lost_words():
    samples = decode_file(CASES / "words_overrun.txt", 0.6, words=True)
    assert [round(sample.x, 6) for sample in samples] == [0.0, 0.3]


def test_partial_word_drops_its_pair():
    words = [Word(1, 100, partial=True), Word(0, 300), Word(1, 300), Word(0, 100)]
    assert [round(sample.x, 6) for sample in decode_words(words, 0.6)] == [0.3]
    words = [Word(1, 300), Word(0, 100, partial=True), Word(1, 100), Word(0, 300)]
    assert [round(sample.x, 6) for sample in decode_words(words, 0.6)] == [-0.3]



def test_partial_word_may_repeat_the_level():
    # PD in a low phase: the last full low, then the partial low that follows the release
    words = [Word(1, 300), Word(0, 100), Word(0, 87, partial=True), Word(1, 100), Word(0, 300)]
    assert [round(sample.x, 6) for sample in decode_words(words, 0.6)] == [0.3, -0.3]
    with pytest.raises(DecodeError, match="word 2 .*level repeats"):
        decode_words([Word(1, 300), Word(0, 100), Word(0, 87), Word(1, 100), Word(0, 300)], 0.6)


def test_saturation_drops_the_next_pair():
    words = [Word(1, 1023, saturated=True), Word(1, 500), Word(0, 100), Word(1, 100), Word(0, 300), Word(1, 200), Word(0, 200)]
    assert [round(sample.x, 6) for sample in decode_words(words, 0.6)] == [-0.3, 0.0]


@pytest.mark.parametrize("word, text", [
    (Word(2, 100), "level must be 0 or 1"),
    (Word(0, 0), "count must lie"),
    (Word(0, 1024), "count must lie"),
    (Word(1, 100, saturated=True), "saturated word holds 1023"),
    (Word(0, 100), "level repeats"),
])
def test_garbled_word_is_refused(word, text):
    words = [Word(1, 200), Word(0, 200), Word(1, 300), Word(0, 100)]
    with pytest.raises(DecodeError, match=f"word 4 .*{text}") as caught:
        decode_words(words + [word], 0.6)
    assert len(caught.value.decoded) == 2
