# ----------------------------------------------------------------------------
# pulses.py : sampled pulse responses and bit-stream sums
# ----------------------------------------------------------------------------
import numpy as np

UI = 62.5e-12


class ModelError(RuntimeError):
    pass


class Pulse:
    """Response to one symbol (+1 against mid level) lasting one UI.

    values[n] is the response at start + n*step, in seconds after the launch
    of the symbol. The response is zero outside the table.
    """

    def __init__(self, start, step, values):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise ModelError("a pulse needs a one-dimensional table of two or more points")
        if not np.all(np.isfinite(values)):
            raise ModelError("a pulse table holds a value that is not finite")
        if not step > 0:
            raise ModelError(f"pulse step {step} is not positive")
        self.start = float(start)
        self.step = float(step)
        self.values = values

    @property
    def stop(self):
        return self.start + self.step * (self.values.size - 1)

    def at(self, times):
        times = np.asarray(times, dtype=float)
        return np.interp(times, self.start + self.step * np.arange(self.values.size),
                         self.values, left=0.0, right=0.0)

    def peak_time(self):
        return self.start + self.step * int(np.argmax(self.values))

    def cursors(self, offset):
        """Response at offset + m*UI for every m that falls inside the table.

        Returns (first, values): values[i] belongs to m = first + i, that is
        to the symbol launched m UI before the instant.
        """
        first = int(np.ceil((self.start - offset) / UI))
        last = int(np.floor((self.stop - offset) / UI))
        if last < first:
            return first, np.zeros(0)
        return first, self.at(offset + UI * np.arange(first, last + 1))


def stream_sum(pulse, symbols, launch, instants):
    """Sum of symbols[k] * pulse(t - launch - k*UI) at each instant.

    Symbols before the first and after the last are taken as mid level (0).
    """
    symbols = np.asarray(symbols, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if symbols.size == 0 or instants.size == 0:
        return np.zeros(instants.size)
    elapsed = instants - launch
    newest = np.floor((elapsed - pulse.start) / UI).astype(int)
    span = int(np.ceil((pulse.stop - pulse.start) / UI)) + 1
    bits = newest[:, None] - np.arange(span)[None, :]
    inside = (bits >= 0) & (bits < symbols.size)
    weights = pulse.at(elapsed[:, None] - UI * bits)
    return np.sum(np.where(inside, symbols[np.clip(bits, 0, symbols.size - 1)] * weights, 0.0), axis=1)


def symbols(bits):
    """NRZ bits 0/1 as symbols -1/+1."""
    bits = np.asarray(bits)
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be 0 or 1")
    return 2.0 * bits - 1.0


def transitions(bits):
    """1 where a bit differs from the one before, 0 where it repeats; bit 0
    leaves mid level, a half transition."""
    bits = np.asarray(bits)
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be 0 or 1")
    moved = np.abs(np.diff(bits.astype(float)))
    return np.concatenate([[0.5], moved]) if bits.size else moved


def regular_sum(pulse, symbols, launch, first, stride, count):
    """stream_sum at first + i*stride*UI for i < count; every instant has the
    same phase in the UI, so the cursors are read once."""
    symbols = np.asarray(symbols, dtype=float)
    elapsed = first - launch
    newest = int(np.floor((elapsed - pulse.start) / UI))
    span = int(np.ceil((pulse.stop - pulse.start) / UI)) + 1
    offsets = np.arange(span)
    weights = pulse.at(elapsed - UI * (newest - offsets))
    # full[n] sums weights[m] * symbols[n - m] over the symbols that exist
    full = np.convolve(symbols, weights)
    index = newest + stride * np.arange(count)
    values = np.zeros(count)
    valid = (index >= 0) & (index < full.size)
    values[valid] = full[index[valid]]
    return values
