# ----------------------------------------------------------------------------
# receiver.py : one end's receive path at one corner
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from gemtwin import prbs
from gemtwin.model.pulses import UI, ModelError, Pulse, regular_sum, stream_sum, symbols
from gemtwin.model.statistics import PHASE_STEP, Eye

FAR_SEED = 0x7F
LOCAL_SEED = 0x2D2D2D2D
SAMPLES = 127 * 16       # decisions a comparator makes in one statistics call
JITTER_NODES = 7


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

DEFAULT_CODES = {"rot": 0, "dac": 0, "trim": [32, 32, 32, 32], "step": 16, "tail": 8,
                 "launch": 0, "dcc": 8, "peak": 2, "cal": 0}
LIMITS = {"rot": (0, 127), "dac": (-128, 127), "step": (0, 31), "tail": (0, 15),
          "launch": (0, 7), "dcc": (0, 15), "peak": (0, 3), "cal": (0, 1)}


def full_codes(codes):
    merged = dict(DEFAULT_CODES)
    merged.update(codes or {})
    for name, (low, high) in LIMITS.items():
        value = merged[name]
        if int(value) != value or not low <= value <= high:
            raise ModelError(f"code {name} = {value} is outside {low}..{high}")
        merged[name] = int(value)
    trims = list(merged["trim"])
    if len(trims) != 4 or any(int(t) != t or not 0 <= t <= 63 for t in trims):
        raise ModelError(f"trim must be four codes in 0..63, not {trims}")
    merged["trim"] = [int(t) for t in trims]
    return merged


def check_comparator(comparator):
    if comparator not in (0, 1, 2, 3):
        raise ModelError(f"comparator {comparator} is not one of 0..3")


# ----------------------------------------------------------------------------
# Receiver
# ----------------------------------------------------------------------------

class Receiver:
    """Tables of one receive path as the block runs give them.

    Voltages are at the comparator inputs (outp - outn), times in seconds
    from the launch of the far clock. A comparator gives a one when the
    input plus its offsets exceeds zero.

    Table               Shape      Contents
    far                 Pulse      far symbol response
    echo_step           (n, m)     echo at each echo_step_codes entry, tail at reference
    echo_tail           (k, m)     echo at each echo_tail_codes entry, step at reference
    neighbours          4 Pulse    crosstalk of a_near, a_far, b_near, b_far
    launch_times        (8,)       local pad edge for each launch code
    sample_times        (4, 64)    sampling instant of each comparator for rot 0..63
    turn                scalar     move of every instant from rot c to c + 64
    dac_offsets         (256,)     margin DAC offset for dac -128..127
    trim_offsets        (4, 64)    comparator offset for each trim code
    duty_inputs         (16,)      duty detector input for each dcc code
    """

    def __init__(self, tables, notes=None):
        self.notes = dict(notes or {})
        self.tables = {}
        for name, value in tables.items():
            self.tables[name] = value if isinstance(value, (int, float, str)) else np.asarray(value)
        self._check()
        self._cache = {}

    # ------------------------------------------------------------------------
    # Table access
    # ------------------------------------------------------------------------

    SHAPES = {"far_values": 1, "echo_step_codes": 1, "echo_step_values": 2,
              "echo_tail_codes": 1, "echo_tail_values": 2, "neighbour_values": 2,
              "neighbour_starts": 1, "neighbour_launches": 1, "launch_times": 1,
              "sample_times": 2, "dac_offsets": 1, "trim_offsets": 2, "duty_inputs": 1}
    SCALARS = ("pulse_step", "far_start", "echo_start", "step_reference", "tail_reference",
               "cal_offset", "dc_offset", "supply_offset_per_volt", "supply_difference",
               "noise_ctle", "noise_comparator", "noise_duty", "jitter_rms", "duty_residue",
               "peak", "turn")

    def _check(self):
        for name, rank in self.SHAPES.items():
            if name not in self.tables:
                raise ModelError(f"receiver table {name} is missing")
            value = self.tables[name]
            if value.ndim != rank or not np.all(np.isfinite(value)):
                raise ModelError(f"receiver table {name} is garbled")
        for name in self.SCALARS:
            if name not in self.tables or not np.isfinite(float(self.tables[name])):
                raise ModelError(f"receiver value {name} is missing or not finite")
        shapes = {"launch_times": (8,), "sample_times": (4, 64), "dac_offsets": (256,),
                  "trim_offsets": (4, 64), "duty_inputs": (16,),
                  "neighbour_starts": (4,), "neighbour_launches": (4,)}
        for name, shape in shapes.items():
            if self.tables[name].shape != shape:
                raise ModelError(f"receiver table {name} has shape {self.tables[name].shape}, "
                                 f"not {shape}")
        t = self.tables
        if t["echo_step_values"].shape[0] != t["echo_step_codes"].size or \
           t["echo_tail_values"].shape[0] != t["echo_tail_codes"].size or \
           t["echo_step_values"].shape[1] != t["echo_tail_values"].shape[1]:
            raise ModelError("echo tables do not match their codes")
        if t["neighbour_values"].shape[0] != 4:
            raise ModelError("crosstalk needs four pulses (two neighbours, both ends)")
        if float(t["step_reference"]) not in t["echo_step_codes"] or \
           float(t["tail_reference"]) not in t["echo_tail_codes"]:
            raise ModelError("the echo reference codes are not in the echo tables")
        if np.any(np.diff(t["echo_step_codes"]) <= 0) or np.any(np.diff(t["echo_tail_codes"]) <= 0):
            raise ModelError("echo codes must rise")
        if not t["pulse_step"] > 0:
            raise ModelError("pulse step must be positive")

    @property
    def far(self):
        t = self.tables
        return Pulse(t["far_start"], t["pulse_step"], t["far_values"])

    def neighbour(self, index):
        t = self.tables
        return Pulse(t["neighbour_starts"][index], t["pulse_step"], t["neighbour_values"][index])

    def echo(self, step, tail):
        """Echo pulse at step and tail: the step and tail tables are each
        interpolated linearly between their codes and their changes from the
        reference codes add."""
        key = ("echo", step, tail)
        if key not in self._cache:
            t = self.tables
            step_values = interpolate_rows(t["echo_step_codes"], t["echo_step_values"], step)
            tail_values = interpolate_rows(t["echo_tail_codes"], t["echo_tail_values"], tail)
            reference = interpolate_rows(t["echo_step_codes"], t["echo_step_values"],
                                         t["step_reference"])
            self._cache[key] = Pulse(t["echo_start"], t["pulse_step"],
                                     step_values + tail_values - reference)
        return self._cache[key]

    @property
    def noise(self):
        return float(np.hypot(self.tables["noise_ctle"], self.tables["noise_comparator"]))

    # ------------------------------------------------------------------------
    # Timing
    # ------------------------------------------------------------------------

    def sampling_instants(self, codes):
        codes = full_codes(codes)
        rot = codes["rot"]
        return self.tables["sample_times"][:, rot % 64] + self.tables["turn"] * (rot // 64)

    def launch_time(self, codes):
        return float(self.tables["launch_times"][full_codes(codes)["launch"]])

    def bit_offset(self, comparator, codes):
        """Far bit (UI, against comparator 0 at rot 0) whose cursor peak lies
        nearest the comparator's sampling instant."""
        check_comparator(comparator)
        peak = self.far.peak_time()
        here = self.sampling_instants(codes)[comparator]
        origin = self.tables["sample_times"][0, 0]
        return int(round((here - peak) / UI)) - int(round((origin - peak) / UI))

    # ------------------------------------------------------------------------
    # Offsets
    # ------------------------------------------------------------------------

    def offset(self, comparator, codes):
        """Sum of the static offsets that comparator sees at its inputs."""
        check_comparator(comparator)
        codes = full_codes(codes)
        t = self.tables
        total = t["dac_offsets"][codes["dac"] + 128] + t["trim_offsets"][comparator, codes["trim"][comparator]]
        if codes["cal"]:
            return float(total + t["cal_offset"])
        return float(total + t["dc_offset"] + t["supply_offset_per_volt"] * t["supply_difference"])

    # ------------------------------------------------------------------------
    # Bit by bit
    # ------------------------------------------------------------------------

    def voltages(self, instants, codes, far=None, local=None, neighbours=None):
        """Comparator-input voltage at each instant, noise off and before offsets.

        far, local and every neighbour are (bits, launch) pairs, launch being
        the time of bit 0 (far: at its source, local: at this end's pad,
        neighbours: at their bench sources). None leaves a stream at mid level.
        The DAC's offset is included, since it sums at the CTLE outputs.
        """
        codes = full_codes(codes)
        t = self.tables
        instants = np.asarray(instants, dtype=float)
        total = np.full(instants.size, t["dac_offsets"][codes["dac"] + 128])
        if codes["cal"]:
            return total + t["cal_offset"]
        total += t["dc_offset"] + t["supply_offset_per_volt"] * t["supply_difference"]
        if far is not None:
            total += stream_sum(self.far, symbols(far[0]), far[1], instants)
        if local is not None:
            total += stream_sum(self.echo(codes["step"], codes["tail"]), symbols(local[0]),
                                local[1], instants)
        for index, stream in enumerate(neighbours or []):
            if stream is not None:
                total += stream_sum(self.neighbour(index), symbols(stream[0]), stream[1], instants)
        return total

    def _samples(self, comparator, codes, far, local, shifts=(0.0,)):
        """Signal at a comparator's decisions over SAMPLES decisions, for each
        shift of its instant.

        The far end sends PRBS7 and this end PRBS31, as in training. Every
        decision sits 4 UI after the previous one, so a comparator visits
        every PRBS7 position. Returns (signal per shift, far bit decided).
        """
        codes = full_codes(codes)
        shifts = tuple(float(shift) for shift in shifts)
        key = ("samples", comparator, codes["rot"], codes["launch"], codes["step"], codes["tail"],
               far, local, shifts)
        if key in self._cache:
            return self._cache[key]
        instant = self.sampling_instants(codes)[comparator]
        peak = self.far.peak_time()
        first_bit = int(round((instant - peak) / UI))
        span = SAMPLES * 4 + 200
        if "bits" not in self._cache:
            self._cache["bits"] = (prbs.generate(span, seed=FAR_SEED),
                                   prbs.generate(span, order=31, seed=LOCAL_SEED))
        far_bits, local_bits = self._cache["bits"]
        lead = 100 * UI
        signal = np.zeros((len(shifts), SAMPLES))
        for row, shift in enumerate(shifts):
            first = instant + lead + shift
            if far == "prbs":
                signal[row] += regular_sum(self.far, symbols(far_bits), 0.0, first, 4, SAMPLES)
            if local == "prbs":
                signal[row] += regular_sum(self.echo(codes["step"], codes["tail"]),
                                           symbols(local_bits), self.launch_time(codes),
                                           first, 4, SAMPLES)
        decided = far_bits[first_bit + 100 + 4 * np.arange(SAMPLES)]
        result = (signal, decided)
        self._cache[key] = result
        return result

    # ------------------------------------------------------------------------
    # Logic-facing figures
    # ------------------------------------------------------------------------

    def ones_fraction(self, comparator, codes, far="prbs", local="prbs"):
        """Fraction of ones from a comparator, with its offsets and the stated noise."""
        check_comparator(comparator)
        for name, value in (("far", far), ("local", local)):
            if value not in ("mid", "prbs"):
                raise ModelError(f"{name} must be 'mid' or 'prbs', not {value!r}")
        codes = full_codes(codes)
        offset = self.offset(comparator, codes)
        if codes["cal"]:
            return float(ndtr(offset / self.noise))
        signal, _ = self._samples(comparator, codes, far, local)
        return float(np.mean(ndtr((signal[0] + offset) / self.noise)))

    def error_ratio(self, comparator, codes):
        """Estimated error ratio, far PRBS7 and local PRBS, with the stated
        noise, random jitter and duty residue."""
        check_comparator(comparator)
        codes = full_codes(codes)
        if codes["cal"]:
            return 0.5
        offset = self.offset(comparator, codes)
        rms = float(self.tables["jitter_rms"])
        residue = float(self.tables["duty_residue"])
        nodes, weights = np.polynomial.hermite_e.hermegauss(JITTER_NODES)
        weights = np.concatenate([weights, weights]) / (2 * weights.sum())
        shifts = np.concatenate([nodes * rms - residue, nodes * rms + residue])
        signal, decided = self._samples(comparator, codes, "prbs", "prbs", shifts)
        sign = np.where(decided == 1, 1.0, -1.0)
        errors = np.mean(ndtr(-sign[None, :] * (signal + offset) / self.noise), axis=1)
        return float(np.dot(weights, errors))

    def duty_high_fraction(self, codes):
        codes = full_codes(codes)
        value = self.tables["duty_inputs"][codes["dcc"]]
        return float(ndtr(value / self.tables["noise_duty"]))

    # ------------------------------------------------------------------------
    # Statistical eye
    # ------------------------------------------------------------------------

    def statistical_eye(self, codes):
        """Eye at the comparator inputs against phase from the far cursor peak,
        before jitter. The echo enters as +-1 terms of the local bits at their
        own phase, and so does crosstalk."""
        codes = full_codes(codes)
        key = ("eye", codes["launch"], codes["step"], codes["tail"])
        if key in self._cache:
            return self._cache[key]
        far = self.far
        echo = self.echo(codes["step"], codes["tail"])
        launch = self.launch_time(codes)
        peak = far.peak_time()
        phases = PHASE_STEP * np.arange(-int(UI / PHASE_STEP), int(UI / PHASE_STEP) + 1)
        main, interference = [], []
        for phase in phases:
            instant = peak + phase
            first, far_cursors = far.cursors(instant)
            where = -first
            if 0 <= where < far_cursors.size:
                main.append(far_cursors[where])
                others = list(np.delete(far_cursors, where))
            else:
                main.append(0.0)
                others = list(far_cursors)
            others += list(echo.cursors(instant - launch)[1])
            for index in range(4):
                start = self.tables["neighbour_launches"][index]
                others += list(self.neighbour(index).cursors(instant - start)[1])
            interference.append(others)
        eye = Eye.build(main, interference, self.noise, phases)
        self._cache[key] = eye
        return eye

    def comparator_phase(self, comparator, codes):
        """Offset of the comparator's instant from the nearest far cursor peak."""
        instant = self.sampling_instants(codes)[comparator]
        peak = self.far.peak_time()
        return (instant - peak) - UI * round((instant - peak) / UI)

    def eye(self, codes, ber=1e-12, detail=False):
        """Statistical eye height (V) and width (UI) at ber, worst of the four
        comparators, each at its own instant and threshold."""
        codes = full_codes(codes)
        if codes["cal"]:
            raise ModelError("no eye with cal asserted")
        jittered = self.statistical_eye(codes).jittered(float(self.tables["jitter_rms"]),
                                                        float(self.tables["duty_residue"]))
        heights, widths = [], []
        for comparator in range(4):
            phase = self.comparator_phase(comparator, codes)
            threshold = -self.offset(comparator, codes)
            heights.append(max(jittered.height(phase, ber), 0.0))
            widths.append(jittered.width(phase, threshold, ber))
        if detail:
            return heights, widths
        return min(heights), min(widths)

    # ------------------------------------------------------------------------
    # Storage
    # ------------------------------------------------------------------------

    def save(self, path):
        path = Path(path)
        arrays = {name: np.asarray(value) for name, value in self.tables.items()}
        np.savez(path, notes=json.dumps(self.notes), **arrays)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"receiver file {path} is missing")
        try:
            with np.load(path, allow_pickle=False) as data:
                tables = {name: data[name] for name in data.files if name != "notes"}
                notes = json.loads(str(data["notes"])) if "notes" in data.files else {}
        except (ValueError, OSError, KeyError) as error:
            raise ModelError(f"receiver file {path} is garbled: {error}") from None
        for name in cls.SCALARS:
            if name in tables:
                tables[name] = float(tables[name])
        return cls(tables, notes)

    # ------------------------------------------------------------------------
    # Analytic receiver
    # ------------------------------------------------------------------------

    @classmethod
    def synthetic(cls, **parameters):
        from gemtwin.model.synthetic import tables
        values, notes = tables(**parameters)
        return cls(values, notes)


def interpolate_rows(codes, rows, code):
    """Row at `code`, linear between the two nearest codes and beyond the ends."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 1:
        return rows[0]
    upper = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
    lower = upper - 1
    fraction = (code - codes[lower]) / (codes[upper] - codes[lower])
    return rows[lower] + fraction * (rows[upper] - rows[lower])
