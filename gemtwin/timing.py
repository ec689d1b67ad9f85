# ----------------------------------------------------------------------------
# timing.py : edges, phases and eye openings from short runs
# ----------------------------------------------------------------------------
import numpy as np

from gemtwin.waveform import WaveformError, sample


def crossings(time, values, level, rising=True, start=None, stop=None):
    """Interpolated times at which values cross level in the given sense."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    found = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found < stop]
    return found


def phase(times, period):
    """Circular mean of times modulo period, in 0..period."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise WaveformError("no edges to take a phase from")
    angle = 2 * np.pi * times / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean % (2 * np.pi)) * period / (2 * np.pi))


def spread(times, period):
    """Largest distance of any time from the circular mean, modulo period."""
    centre = phase(times, period)
    offset = (np.asarray(times) - centre + period / 2) % period - period / 2
    return float(np.max(np.abs(offset)))


def distance(first, second, period):
    """Circular distance between two phases."""
    gap = (first - second) % period
    return float(min(gap, period - gap))


def eye_by_phase(time, signal, bits, start, ui, longest, step=1e-12):
    """Eye opening against sampling phase in the UI, taking at each phase the
    bit alignment (whole UIs of delay) that opens widest.

    Bit n is launched at start + n*ui. Returns (phases, openings).
    """
    bits = np.asarray(bits, dtype=np.uint8)
    count = int(round(ui / step))
    phases = np.arange(count) * step
    openings = np.full(count, -np.inf)
    for delay in np.arange(0.0, longest, step):
        values = sample(time, signal, start + delay + ui * np.arange(bits.size))
        opening = values[bits == 1].min() - values[bits == 0].max()
        index = int(round(((start + delay) % ui) / step)) % count
        openings[index] = max(openings[index], opening)
    return phases, openings


def opening_at(phases, openings, phase, ui):
    """Opening at a phase, read from an eye_by_phase curve."""
    step = phases[1] - phases[0]
    index = int(round((phase % ui) / step)) % phases.size
    return float(openings[index])


def plateau_centre(openings, share=0.02):
    """Middle of the run of values within `share` of the largest, around it."""
    best = int(np.argmax(openings))
    floor = openings[best] - share * abs(openings[best])
    low = best
    while low > 0 and openings[low - 1] >= floor:
        low -= 1
    high = best
    while high < openings.size - 1 and openings[high + 1] >= floor:
        high += 1
    return (low + high) // 2


def lag(time, reference, delayed, longest, step=0.5e-12):
    """Delay of one waveform behind another, by the peak of their correlation."""
    grid = np.arange(time[0] + longest, time[-1] - longest, step)
    first = np.interp(grid, time, reference)
    first = first - first.mean()
    scores = []
    shifts = np.arange(0.0, longest, step)
    for shift in shifts:
        second = np.interp(grid + shift, time, delayed)
        scores.append(float(np.dot(first, second - second.mean())))
    return float(shifts[int(np.argmax(scores))])
