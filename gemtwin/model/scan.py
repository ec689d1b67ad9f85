# ----------------------------------------------------------------------------
# scan.py : eye scan counts against the statistical eye
# ----------------------------------------------------------------------------
import numpy as np

from gemtwin.codes import ROT_CODES
from gemtwin.model.pulses import UI, ModelError
from gemtwin.model.statistics import open_run

# A wrong bit upsets the self-synchronising PRBS7 checker three times (x^7 +
# x^6 + 1): at the bit itself and where it enters each tap.
CHECKER_ERRORS = 3
WORD_BITS = 32
ROT_SPAN = 4 * UI          # the 128 rot codes of one 4 GHz period
LEVEL_STEP = 0.1e-3        # grid of the reference's DAC shift (V)


def measured_ratio(count, dwell):
    """Error ratio that an engine count over dwell words stands for."""
    if dwell <= 0:
        raise ModelError(f"dwell {dwell} words is not positive")
    return np.asarray(count, dtype=float) / (CHECKER_ERRORS * WORD_BITS * dwell)


def open_span(positions, ratios, limit, centre):
    """Edges of the run of positions round centre whose ratio is at most
    limit, each half way between its last open and first closed position.
    (centre, centre) when centre itself is closed."""
    positions = np.asarray(positions, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if positions.size != ratios.size or positions.size < 3:
        raise ModelError("an open span needs matching positions and ratios, three at least")
    if np.any(np.diff(positions) <= 0):
        raise ModelError("scan positions must rise")
    where = np.nonzero(positions == centre)[0]
    if where.size != 1:
        raise ModelError(f"the scan holds no point at its centre {centre}")
    run = open_run(ratios, limit, int(where[0]))
    if run is None:
        return float(centre), float(centre)
    low, high = run
    if low == 0 or high == positions.size - 1:
        raise ModelError("the scan stays open to the edge of its sweep")
    return (0.5 * (positions[low - 1] + positions[low]),
            0.5 * (positions[high] + positions[high + 1]))


# ----------------------------------------------------------------------------
# Code transfers
# ----------------------------------------------------------------------------

def dac_volts(receiver, code):
    """Measured DAC offset at a code, fractional codes interpolated."""
    offsets = np.asarray(receiver.tables["dac_offsets"], dtype=float)
    return float(np.interp(code, np.arange(-128, 128), offsets))


def rot_seconds(receiver, code):
    """Mean sampling instant of the four comparators at a rot code, which may
    lie outside 0..127 (a whole rot span on) or between codes."""
    def at(whole):
        turns, rot = divmod(int(whole), ROT_CODES)
        instants = receiver.sampling_instants({"rot": rot})
        return float(np.mean(instants)) + turns * ROT_SPAN

    below = int(np.floor(code))
    fraction = code - below
    return at(below) + fraction * (at(below + 1) - at(below)) if fraction else at(below)


# ----------------------------------------------------------------------------
# Scan figures
# ----------------------------------------------------------------------------

def scan_height(receiver, codes, counts, dwell, ratio):
    """Opening in volts of a sweep of DAC codes at the trained rot code."""
    points = sorted((dac, count) for (rot, dac), count in counts.items() if rot == 0)
    if len(points) != len(counts):
        raise ModelError("a height sweep holds points off the trained rot code")
    dacs, found = zip(*points)
    low, high = open_span(dacs, measured_ratio(found, dwell), ratio, codes["dac"])
    return abs(dac_volts(receiver, high) - dac_volts(receiver, low))


def scan_width(receiver, codes, counts, dwell, ratio):
    """Opening in UI of a sweep of rot offsets at the trained DAC code."""
    points = sorted((rot, count) for (rot, dac), count in counts.items()
                    if dac == codes["dac"])
    if len(points) != len(counts):
        raise ModelError("a width sweep holds points off the trained DAC code")
    offsets, found = zip(*points)
    low, high = open_span(offsets, measured_ratio(found, dwell), ratio, 0)
    rot = codes["rot"]
    return abs(rot_seconds(receiver, rot + high) - rot_seconds(receiver, rot + low)) / UI


# ----------------------------------------------------------------------------
# Statistical eye read as the scan reads the lane
# ----------------------------------------------------------------------------

class Reference:
    """The four comparators' statistical error ratios, averaged as the lane's
    one checker counts them, against a DAC shift and a common time shift."""

    def __init__(self, receiver, codes):
        self.eye = receiver.statistical_eye(codes).jittered(
            float(receiver.tables["jitter_rms"]), float(receiver.tables["duty_residue"]))
        self.phases = [receiver.comparator_phase(comparator, codes) for comparator in range(4)]
        self.thresholds = [-receiver.offset(comparator, codes) for comparator in range(4)]

    def ratio(self, shifts, delay=0.0):
        """Mean error ratio at each DAC shift (V) with every instant delay later."""
        shifts = np.atleast_1d(np.asarray(shifts, dtype=float))
        eye = self.eye
        total = np.zeros(shifts.size)
        for phase, threshold in zip(self.phases, self.thresholds):
            row = eye.index(phase + delay)
            level = threshold - shifts
            total += 0.5 * (np.interp(level, eye.levels, eye.below[row])
                            + np.interp(level, eye.levels, eye.above[row]))
        return total / 4

    def height(self, ratio):
        reach = 0.5 * (self.eye.levels[-1] - self.eye.levels[0])
        shifts = LEVEL_STEP * np.arange(-int(reach / LEVEL_STEP), int(reach / LEVEL_STEP) + 1)
        low, high = open_span(shifts, self.ratio(shifts), ratio, 0.0)
        return high - low

    def width(self, ratio):
        step = self.eye.phases[1] - self.eye.phases[0]
        first = max(self.eye.phases[0] - phase for phase in self.phases)
        last = min(self.eye.phases[-1] - phase for phase in self.phases)
        delays = step * np.arange(int(np.ceil(first / step)), int(np.floor(last / step)) + 1)
        errors = np.array([self.ratio([0.0], delay)[0] for delay in delays])
        centre = float(delays[np.argmin(np.abs(delays))])
        low, high = open_span(delays, errors, ratio, centre)
        return (high - low) / UI


def compare(receiver, codes, height_counts, width_counts, dwell, ratio):
    """Scan and reference openings at ratio, and their differences."""
    reference = Reference(receiver, codes)
    height = scan_height(receiver, codes, height_counts, dwell, ratio)
    width = scan_width(receiver, codes, width_counts, dwell, ratio)
    reference_height = reference.height(ratio)
    reference_width = reference.width(ratio)
    if reference_height <= 0:
        raise ModelError("the statistical eye is closed at the scan's ratio")
    return {"scan_height_mv": height * 1e3, "statistical_height_mv": reference_height * 1e3,
            "scan_height_error_pct": 100 * abs(height - reference_height) / reference_height,
            "scan_width_ui": width, "statistical_width_ui": reference_width,
            "scan_width_error_ui": abs(width - reference_width)}


# ----------------------------------------------------------------------------
# Margin scan plot
# ----------------------------------------------------------------------------

def plot(receiver, codes, counts, dwell, ratio, path, title=""):
    """Scanned error ratios on the grid of one sweep, with the scan's and the
    statistical eye's contours at ratio."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = sorted({rot for rot, _ in counts})
    dacs = sorted({dac for _, dac in counts})
    if len(offsets) * len(dacs) != len(counts):
        raise ModelError("a margin scan must fill its grid")
    grid = np.array([[counts[(rot, dac)] for rot in offsets] for dac in dacs])
    measured = np.clip(measured_ratio(grid, dwell), 0.5 / (CHECKER_ERRORS * WORD_BITS * dwell),
                       0.5)
    origin_time = rot_seconds(receiver, codes["rot"])
    times = np.array([(rot_seconds(receiver, codes["rot"] + rot) - origin_time) / UI
                      for rot in offsets])
    origin_level = dac_volts(receiver, codes["dac"])
    levels = np.array([(dac_volts(receiver, dac) - origin_level) * 1e3 for dac in dacs])

    reference = Reference(receiver, codes)
    fine_times = np.linspace(times[0], times[-1], 121)
    fine_levels = np.linspace(levels[0], levels[-1], 161)
    expected = np.array([reference.ratio(fine_levels * 1e-3, time * UI) for time in fine_times]).T

    figure, axes = plt.subplots(figsize=(4.8, 3.4), dpi=80)
    shown = axes.pcolormesh(times, levels, np.log10(measured), shading="nearest",
                            cmap="viridis", vmin=np.log10(measured.min()), vmax=np.log10(0.5))
    axes.contour(times, levels, np.log10(measured), levels=[np.log10(ratio)], colors="white",
                 linewidths=1.0)
    axes.contour(fine_times, fine_levels, np.log10(np.clip(expected, 1e-30, 1)),
                 levels=[np.log10(ratio)], colors="tab:red", linewidths=1.4, linestyles="--")
    axes.set_xlabel("rot offset from trained code (UI)")
    axes.set_ylabel("DAC shift (mV)")
    axes.set_title(title, fontsize=9)
    bar = figure.colorbar(shown, ax=axes)
    bar.set_label("log10 counted error ratio", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
