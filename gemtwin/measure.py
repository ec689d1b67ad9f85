# ----------------------------------------------------------------------------
# measure.py : far-end slicer, eye opening and energy per bit
# ----------------------------------------------------------------------------
import numpy as np

from gemtwin.waveform import WaveformError, mean_between, sample

RATE_GBPS = 32.0


def eye_opening(values, bits):
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        return -np.inf
    return float(ones.min() - zeros.max())


def slice_bits(time, signal, start, ui, count, steps=64):
    """Decide `count` bits from signal at the centre of its eye.

    The eye is the longest run of phases that decide every bit alike. The
    sweep covers two UI so that the eye lies whole inside it wherever it
    sits. An opening scored on the slicer's own decisions would prefer a
    phase at which one weak bit is called wrong, so it only reports the
    opening at the chosen phase. The threshold is the signal's mean over
    the instants, which suits a balanced pattern such as PRBS7. Returns
    bits, phase (s, within one UI) and opening (V).
    """
    def decide(phase):
        values = sample(time, signal, start + phase + ui * np.arange(count))
        return values, (values > values.mean()).astype(np.uint8)

    phases = ui * np.arange(2 * steps) / steps
    keys = [decide(phase)[1].tobytes() for phase in phases]
    best_start, best_length, run_start = 0, 1, 0
    for index in range(1, len(keys) + 1):
        if index == len(keys) or keys[index] != keys[run_start]:
            if index - run_start > best_length:
                best_start, best_length = run_start, index - run_start
            run_start = index
    phase = phases[best_start + (best_length - 1) // 2]
    if phase >= ui:
        phase -= ui
    values, bits = decide(phase)
    return bits, phase, eye_opening(values, bits)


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
