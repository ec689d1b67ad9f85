# ----------------------------------------------------------------------------
# statistics.py : statistical eye from cursors, noise and jitter
# ----------------------------------------------------------------------------
import numpy as np
from scipy.ndimage import correlate1d
from scipy.special import ndtr

from gemtwin.model.pulses import UI, ModelError

BIN = 0.1e-3          # voltage bin of the densities (V)
PHASE_STEP = 0.25e-12
SMALLEST = BIN / 8    # cursors below this join the Gaussian term


def shifted(values, amount):
    """values moved by a fractional number of bins, split between the two
    nearest whole moves; what leaves the grid is dropped."""
    whole = int(np.floor(amount))
    part = amount - whole
    moved = np.zeros_like(values)
    for offset, share in ((whole, 1 - part), (whole + 1, part)):
        if share == 0 or abs(offset) >= values.size:
            continue
        if offset >= 0:
            moved[offset:] += share * values[:values.size - offset]
        else:
            moved[:offset] += share * values[-offset:]
    return moved


def density(cursors, sigma, bins):
    """Density on `bins` of a sum of +-a terms (equally likely) and Gaussian noise.

    Each cursor moves the density by a fraction of a bin, split between the
    two neighbouring bins. Cursors below SMALLEST add their power to sigma.
    """
    cursors = np.abs(np.asarray(cursors, dtype=float))
    small = cursors < SMALLEST
    sigma = float(np.sqrt(sigma ** 2 + np.sum(cursors[small] ** 2)))
    width = bins[1] - bins[0]
    centre = bins.size // 2
    values = np.zeros(bins.size)
    values[centre] = 1.0
    for amplitude in cursors[~small]:
        values = 0.5 * (shifted(values, amplitude / width) + shifted(values, -amplitude / width))
    if sigma > 0:
        half = int(np.ceil(9 * sigma / width))
        kernel = np.diff(ndtr((np.arange(-half, half + 2) - 0.5) * width / sigma))
        values = np.convolve(values, kernel, mode="same")
    return values


def chain_density(data, edges, width):
    """Density on bins of `width` centred on zero (an odd number of them, no
    more than the sum can reach) of sum_i data[i]*s[i] - edges[i]/2*s[i]*s[i+1] over
    equally likely independent symbols s, index i counting back in time.

    This is the local bits' echo without its constant part: each edge term
    belongs to a transition between a symbol and the one before it, so it is
    carried as a function of both rather than as a term of its own.
    """
    data = np.asarray(data, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if data.shape != edges.shape:
        raise ModelError("the local chain needs one edge term for each data term")
    half = int(np.ceil((np.abs(data).sum() + 0.5 * np.abs(edges).sum()) / width)) + 2
    plus = np.zeros(2 * half + 1)
    minus = np.zeros(2 * half + 1)
    plus[half] = minus[half] = 0.5
    for value, edge in zip(data[::-1], edges[::-1]):
        # a repeated symbol adds +-value - edge/2, a changed one +-value + edge/2
        plus, minus = (0.5 * (shifted(plus, (value - edge / 2) / width)
                              + shifted(minus, (value + edge / 2) / width)),
                       0.5 * (shifted(minus, (-value - edge / 2) / width)
                              + shifted(plus, (-value + edge / 2) / width)))
    return plus + minus


class Eye:
    """Conditional error probabilities against phase for one set of cursors.

    phases are offsets from the main cursor's peak. below[i, j] is P(v <
    levels[j]) given a one at phase i, above[i, j] is P(v > levels[j]) given
    a zero, both before jitter.
    """

    def __init__(self, phases, levels, below, above):
        self.phases = phases
        self.levels = levels
        self.below = below
        self.above = above

    @classmethod
    def build(cls, main, interference, sigma, phases, shifts=None, chains=None):
        """main[i] is the main cursor at phases[i], interference[i] the list of
        every other independent +-1 term there (far ISI, crosstalk), shifts[i]
        a constant part of the signal there, and chains[i] the local bits'
        (data, edges) cursors there as chain_density takes them."""
        main = np.asarray(main, dtype=float)
        shifts = np.zeros(main.size) if shifts is None else np.asarray(shifts, dtype=float)
        if shifts.shape != main.shape:
            raise ModelError("the eye needs one shift for each phase")
        if chains is not None and len(chains) != main.size:
            raise ModelError("the eye needs one local chain for each phase")
        chain_reach = 0.0 if chains is None else max(
            np.abs(np.asarray(data)).sum() + 0.5 * np.abs(np.asarray(edges)).sum()
            for data, edges in chains)
        reach = max(np.abs(main).max() + np.abs(shifts).max()
                    + max(np.abs(np.asarray(terms)).sum() for terms in interference)
                    + chain_reach, 1e-3) + 10 * sigma + 10 * BIN
        half = int(np.ceil(reach / BIN))
        bins = BIN * np.arange(-half, half + 1)
        levels = BIN * np.arange(-half, half + 1)
        below = np.empty((phases.size, levels.size))
        above = np.empty((phases.size, levels.size))
        for index, terms in enumerate(interference):
            values = density(terms, sigma, bins)
            if chains is not None:
                data, edges = chains[index]
                local = chain_density(data, edges, BIN)
                if local.size > values.size:
                    raise ModelError("the local chain reaches beyond the eye's levels")
                values = np.convolve(values, local, mode="same")
            cumulative = np.cumsum(values)
            total = cumulative[-1]
            if not 0.999 < total < 1.001:
                raise ModelError(f"eye density lost mass ({total:.4f}) at phase {phases[index]:.4g} s")
            # one: v = main + shift + x, so P(v < level) = F(level - main - shift)
            centred = levels - shifts[index]
            below[index] = np.interp(centred - main[index], bins + BIN / 2, cumulative / total,
                                     left=0.0, right=1.0)
            above[index] = 1.0 - np.interp(centred + main[index], bins + BIN / 2, cumulative / total,
                                           left=0.0, right=1.0)
        return cls(phases, levels, below, above)

    def jittered(self, rms, residue):
        """Both tables averaged over Gaussian jitter and a dual-Dirac duty residue."""
        step = self.phases[1] - self.phases[0]
        weights = jitter_weights(rms, residue, step)
        below = correlate1d(self.below, weights, axis=0, mode="nearest")
        above = correlate1d(self.above, weights, axis=0, mode="nearest")
        return Eye(self.phases, self.levels, below, above)

    def error_ratio(self, threshold):
        """Error ratio against phase with the decision threshold at `threshold`."""
        column_below = np.array([np.interp(threshold, self.levels, row) for row in self.below])
        column_above = np.array([np.interp(threshold, self.levels, row) for row in self.above])
        return 0.5 * (column_below + column_above)

    def height(self, phase, ratio):
        """Vertical opening at a phase where each conditional tail equals ratio."""
        index = self.index(phase)
        lowest_one = level_at(self.levels, self.below[index], ratio)
        highest_zero = level_at(self.levels[::-1], self.above[index][::-1], ratio)
        return lowest_one - highest_zero

    def width(self, phase, threshold, ratio):
        """Span of phases around `phase` whose error ratio stays at or below ratio."""
        errors = self.error_ratio(threshold)
        run = open_run(errors, ratio, self.index(phase))
        if run is None:
            return 0.0
        low, high = run
        if low == 0 or high == errors.size - 1:
            raise ModelError("the eye stays open to the edge of the phase table")
        step = self.phases[1] - self.phases[0]
        return (high - low + 1) * step / UI

    def index(self, phase):
        if not self.phases[0] <= phase <= self.phases[-1]:
            raise ModelError(f"phase {phase:.4g} s is outside the eye table")
        return int(round((phase - self.phases[0]) / (self.phases[1] - self.phases[0])))


def open_run(values, limit, index):
    """First and last index of the run round index whose values stay at or
    below limit, or None when the value at index is above it."""
    if values[index] > limit:
        return None
    low = index
    while low > 0 and values[low - 1] <= limit:
        low -= 1
    high = index
    while high < len(values) - 1 and values[high + 1] <= limit:
        high += 1
    return low, high


def level_at(levels, tail, ratio):
    """First level along `levels` at which the rising tail reaches ratio."""
    crossing = np.nonzero(tail >= ratio)[0]
    if crossing.size == 0:
        return levels[-1]
    at = crossing[0]
    if at == 0:
        return levels[0]
    low, high = tail[at - 1], tail[at]
    # interpolate on the log of the tail, which is near linear in the far tail
    if low > 0:
        fraction = (np.log(ratio) - np.log(low)) / (np.log(high) - np.log(low))
    else:
        fraction = 1.0
    return levels[at - 1] + fraction * (levels[at] - levels[at - 1])


def jitter_weights(rms, residue, step):
    """Weights on a phase grid of Gaussian jitter convolved with +-residue."""
    half = int(np.ceil((8 * rms + abs(residue)) / step)) + 1
    offsets = step * np.arange(-half, half + 1)
    weights = np.zeros(offsets.size)
    for centre in (-residue, residue):
        if rms > 0:
            edges = (offsets - centre)
            weights += 0.5 * np.diff(ndtr(np.append(edges - step / 2, edges[-1] + step / 2) / rms))
        else:
            weights[int(np.argmin(np.abs(offsets - centre)))] += 0.5
    return weights / weights.sum()
