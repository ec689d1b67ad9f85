# ----------------------------------------------------------------------------
# measure.py : far-end slicer, eye opening and energy per bit
# ----------------------------------------------------------------------------
import numpy as np

from gemtwin.timing import plateau_centre
from gemtwin.waveform import WaveformError, mean_between, sample

RATE_GBPS = 32.0


def eye_opening(values, bits):
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        return -np.inf
    return float(ones.min() - zeros.max())


def slice_bits(time, signal, start, ui, count, steps=64):
    """Decide `count` bits from signal at the centre of its widest eye in the UI.

    The threshold is the signal's mean over the instants, which suits a
    balanced pattern such as PRBS7. Returns bits, phase (s) and opening (V).
    """
    decisions = []
    for step in range(steps):
        phase = ui * step / steps
        values = sample(time, signal, start + phase + ui * np.arange(count))
        bits = (values > values.mean()).astype(np.uint8)
        decisions.append((bits, phase, eye_opening(values, bits)))
    openings = np.array([opening for _, _, opening in decisions])
    return decisions[plateau_centre(openings)]


def far_slicer(time, far_pad, far_own, start, ui, count):
    """Outbound bits at the far pad once the bench's own half drive is taken off."""
    return slice_bits(time, np.asarray(far_pad) - np.asarray(far_own), start, ui, count)


def power_mw(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is negative when it delivers."""
    power = -mean_between(time, supply_current, start, stop) * vdd * 1e3
    if power <= 0:
        raise WaveformError(f"supply delivers no power ({power:.4g} mW): wrong sign or source")
    return power


def energy_pj_per_bit(power, rate_gbps=RATE_GBPS):
    return power / rate_gbps
