import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import lane, measure
from model.link import ModelError

ROOT = Path(__file__).resolve().parents[1]
REPLAY = ROOT / "build" / "logic" / "wurrel_replay"


def test_captures_are_written_d7_first(tmp_path):
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]])
    lane.write_captures(tmp_path / "captures.txt", words, np.array([1, 0]))
    assert (tmp_path / "captures.txt").read_text().splitlines() == ["00000001 1", "11000000 0"]


def test_words_are_read_oldest_bit_first(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("0" * 31 + "1 0000\n" + "1" + "0" * 31 + " 1111\n")
    bits = lane.read_words(path)
    assert bits.size == 64
    assert np.flatnonzero(bits).tolist() == [0, 63]


@pytest.mark.parametrize("text", ["0101 0000\n", "0" * 32 + " 000\n", "0" * 31 + "2 0000\n", ""])
def test_garbled_words_fail(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        lane.read_words(path)


def test_missing_words_fail(tmp_path):
    with pytest.raises(ModelError):
        lane.read_words(tmp_path / "none.txt")


def test_the_logic_passes_captures_through_in_order(tmp_path):
    # The lane counts its errors on the words that wurrel_dig assembles, so the replay must
    # hand back every capture in order behind exactly REPLAY_FILLER_BITS of reset state.
    assert REPLAY.is_file(), f"{REPLAY} is missing; run make logic"
    stream = measure.prbs7(8 * 40, 0x5A)
    words = stream.reshape(-1, 8)
    lane.write_captures(tmp_path / "captures.txt", words, np.zeros(len(words), dtype=int))
    subprocess.run([REPLAY, "--captures", tmp_path / "captures.txt", "--words", tmp_path / "words.txt"],
                   check=True, capture_output=True)
    received = lane.read_words(tmp_path / "words.txt")
    assert received[:lane.REPLAY_FILLER_BITS].sum() == 0
    assert received[lane.REPLAY_FILLER_BITS:lane.REPLAY_FILLER_BITS + stream.size].tolist() == stream.tolist()
