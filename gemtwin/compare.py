# ----------------------------------------------------------------------------
# compare.py : bit comparison of serial streams against parallel words
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np


@dataclass
class Match:
    offsets: list
    errors: int
    bits: int
    consistent: bool


def match_lanes(serial, words, first, last, offsets):
    """Match bit j of word k against serial[8k + offset_j], words first..last-1.

    Each of the eight lanes takes the offset with the fewest mismatches. The
    offsets must then be eight consecutive serial positions, in any order,
    because the bit order inside a word depends on the dividers' start state.
    """
    serial = np.asarray(serial, dtype=np.uint8)
    words = np.asarray(words, dtype=np.uint8)
    if words.ndim != 2 or words.shape[1] != 8:
        raise ValueError("words must be an array of shape (count, 8)")
    if not 0 <= first < last <= words.shape[0]:
        raise ValueError(f"word window {first}..{last} is outside 0..{words.shape[0]}")
    candidates = list(offsets)
    if not candidates:
        raise ValueError("no candidate offsets")
    lowest = 8 * first + min(candidates)
    highest = 8 * (last - 1) + max(candidates)
    if lowest < 0 or highest >= serial.size:
        raise ValueError(f"serial stream of {serial.size} bits does not cover "
                         f"positions {lowest}..{highest}")

    index = 8 * np.arange(first, last)
    chosen, errors = [], 0
    for lane in range(8):
        received = words[first:last, lane]
        counts = [int(np.count_nonzero(serial[index + offset] != received))
                  for offset in candidates]
        best = int(np.argmin(counts))
        chosen.append(candidates[best])
        errors += counts[best]
    bits = 8 * (last - first)
    consistent = sorted(chosen) == list(range(min(chosen), min(chosen) + 8))
    return Match(chosen, errors, bits, consistent)


def count_errors(serial, words, first, last, offsets):
    """Mismatches of words first..last-1 against serial at fixed lane offsets."""
    serial = np.asarray(serial, dtype=np.uint8)
    words = np.asarray(words, dtype=np.uint8)
    index = 8 * np.arange(first, last)
    if index.size == 0:
        raise ValueError("empty word window")
    if index[0] + min(offsets) < 0 or index[-1] + max(offsets) >= serial.size:
        raise ValueError("serial stream does not cover the word window")
    errors = sum(int(np.count_nonzero(serial[index + offset] != words[first:last, lane]))
                 for lane, offset in enumerate(offsets))
    return errors, 8 * (last - first)


def words_inside(offsets, first_position, last_position, word_count):
    """Words whose eight serial positions all lie in first..last_position-1."""
    low = max(0, -(-(first_position - min(offsets)) // 8))
    high = min(word_count, (last_position - 1 - max(offsets)) // 8 + 1)
    return low, high
