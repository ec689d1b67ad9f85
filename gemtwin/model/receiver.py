# ----------------------------------------------------------------------------
# receiver.py : one end's receive path at one corner
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from gemtwin import prbs
from gemtwin.codes import REPLICA_FIELDS, REPLICA_RESET
from gemtwin.model.pulses import (UI, ModelError, Pulse, regular_sum, stream_sum, symbols,
                                  transitions)
from gemtwin.model.statistics import PHASE_STEP, Eye

FAR_SEED = 0x7F
LOCAL_SEED = 0x2D2D2D2D
NEIGHBOUR_SEEDS = (0x3A3A3A3A, 0x4B4B4B4B, 0x5C5C5C5C, 0x6D6D6D6D)
SAMPLES = 127 * 16       # decisions a comparator makes in one statistics call
JITTER_NODES = 7
PERIOD = 4 * UI          # one decision of each comparator


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

DEFAULT_CODES = {"rot": 0, "dac": 0, "trim": [32, 32, 32, 32], "launch": 0, "dcc": 8,
                 "peak": 2, "cal": 0, **REPLICA_RESET}
LIMITS = {"rot": (0, 127), "dac": (-128, 127), "launch": (0, 7), "dcc": (0, 15),
          "peak": (0, 3), "cal": (0, 1),
          **{name: (0, (1 << width) - 1) for name, width in REPLICA_FIELDS}}
REPLICA_NAMES = tuple(name for name, _ in REPLICA_FIELDS)
ECHO_SPAN = 64 * UI      # least echo table length after the local pad edge
FAR_NEIGHBOURS = (1, 3)  # a_far and b_far, driven from the far die; a_near and b_near from this one


def full_codes(codes):
    merged = dict(DEFAULT_CODES)
    merged.update(codes or {})
    if "tail" in merged:
        raise ModelError("the replica has no tail field; give the fields of REPLICA_FIELDS")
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


def replica_key(codes):
    """The replica fields of a full code set, in REPLICA_FIELDS order."""
    return tuple(codes[name] for name in REPLICA_NAMES)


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
    echo                (m,)       local symbol response at the reference replica codes,
                                   from the local pad edge, at least ECHO_SPAN after it
    echo_edge           (m,)       response to a local transition of either direction,
                                   beyond the symbol response (rise against fall)
    echo_reference      (f,)       reference code of each replica field
    echo_scale          (f,)       field whose code scales a field's change (-1: none)
    echo_FIELD_scale    (j,)       that scale at each code of the scaling field's table
    echo_FIELD          (k, m)     change of echo and echo_edge (echo_FIELD_values and
                                   echo_FIELD_edges) at each echo_FIELD_codes entry,
                                   the other fields at reference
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

    SHAPES = {"far_values": 1, "echo_values": 1, "echo_edge_values": 1,
              "echo_reference": 1, "echo_scale": 1,
              "neighbour_values": 2, "neighbour_starts": 1, "neighbour_launches": 1,
              "launch_times": 1, "sample_times": 2, "dac_offsets": 1, "trim_offsets": 2,
              "duty_inputs": 1,
              **{f"echo_{name}_codes": 1 for name in REPLICA_NAMES},
              **{f"echo_{name}_values": 2 for name in REPLICA_NAMES},
              **{f"echo_{name}_edges": 2 for name in REPLICA_NAMES},
              **{f"echo_{name}_scale": 1 for name in REPLICA_NAMES}}
    SCALARS = ("pulse_step", "far_start", "echo_start", "cal_offset", "dc_offset",
               "supply_offset_per_volt", "supply_difference", "noise_ctle", "noise_comparator",
               "noise_duty", "jitter_rms", "duty_residue", "peak", "turn")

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
                  "neighbour_starts": (4,), "neighbour_launches": (4,),
                  "echo_reference": (len(REPLICA_NAMES),), "echo_scale": (len(REPLICA_NAMES),)}
        for name, shape in shapes.items():
            if self.tables[name].shape != shape:
                raise ModelError(f"receiver table {name} has shape {self.tables[name].shape}, "
                                 f"not {shape}")
        t = self.tables
        if not t["pulse_step"] > 0:
            raise ModelError("pulse step must be positive")
        if t["neighbour_values"].shape[0] != 4:
            raise ModelError("crosstalk needs four pulses (two neighbours, both ends)")
        self._check_echo()

    def _check_echo(self):
        """Every echo term must run ECHO_SPAN past the local pad edge and be
        measured at both ends of its field, so that no tail is dropped and no
        code is extrapolated."""
        t = self.tables
        length = t["echo_values"].size
        reach = float(t["echo_start"]) + float(t["pulse_step"]) * (length - 1)
        if reach < ECHO_SPAN - float(t["pulse_step"]) / 2:
            raise ModelError(f"the echo table ends {reach / UI:.1f} UI after the local edge, "
                             f"short of {ECHO_SPAN / UI:.0f} UI")
        if t["echo_edge_values"].size != length:
            raise ModelError("the echo edge table does not match the echo table")
        for index, (name, width) in enumerate(REPLICA_FIELDS):
            codes = t[f"echo_{name}_codes"]
            for rows in (t[f"echo_{name}_values"], t[f"echo_{name}_edges"]):
                if rows.shape[1] != length:
                    raise ModelError(f"the echo term of {name} holds {rows.shape[1]} points, not "
                                     f"the {length} of the echo table: a term cut short would "
                                     f"drop its tail")
                if rows.shape[0] != codes.size:
                    raise ModelError(f"the echo term of {name} does not match its codes")
            if codes.size < 2 or np.any(np.diff(codes) <= 0):
                raise ModelError(f"the echo codes of {name} must rise")
            if codes[0] != 0 or codes[-1] != (1 << width) - 1:
                raise ModelError(f"the echo term of {name} is not measured at both ends of "
                                 f"0..{(1 << width) - 1}")
            reference = t["echo_reference"][index]
            if reference not in codes:
                raise ModelError(f"the reference code {reference:g} of {name} is not in its table")
            scale = int(t["echo_scale"][index])
            if scale != -1 and not (0 <= scale < len(REPLICA_NAMES) and scale != index and
                                    t[f"echo_{name}_scale"].size ==
                                    t[f"echo_{REPLICA_NAMES[scale]}_codes"].size):
                raise ModelError(f"the echo term of {name} is scaled by no valid gain field")

    @property
    def far(self):
        t = self.tables
        return Pulse(t["far_start"], t["pulse_step"], t["far_values"])

    def neighbour(self, index):
        t = self.tables
        return Pulse(t["neighbour_starts"][index], t["pulse_step"], t["neighbour_values"][index])

    def echo(self, codes):
        """Echo pulse at the replica fields of codes, from the local pad edge.

        Each field's change from its reference code is interpolated linearly
        between measured codes, and the changes add. A field with a scale (a
        term's time constant) has its change multiplied by its scale at the
        gain code, interpolated between the gain's measured codes.
        """
        return self._echo_table(codes, "values")

    def echo_edge(self, codes):
        """Response to each local transition, rising or falling, beyond the
        echo pulse's share, from the local pad edge. It holds the difference
        of the rising and the falling edge, halved."""
        return self._echo_table(codes, "edges")

    def _echo_table(self, codes, kind):
        codes = full_codes(codes)
        key = ("echo", kind) + replica_key(codes)
        if key not in self._cache:
            t = self.tables
            values = np.array(t["echo_values" if kind == "values" else "echo_edge_values"],
                              dtype=float)
            for index, name in enumerate(REPLICA_NAMES):
                change = interpolate_rows(t[f"echo_{name}_codes"], t[f"echo_{name}_{kind}"],
                                          codes[name])
                scale = int(t["echo_scale"][index])
                if scale != -1:
                    gain = REPLICA_NAMES[scale]
                    change = change * float(interpolate_rows(
                        t[f"echo_{gain}_codes"], t[f"echo_{name}_scale"][:, None], codes[gain])[0])
                values += change
            self._cache[key] = Pulse(t["echo_start"], t["pulse_step"], values)
        return self._cache[key]

    def local_sum(self, codes, bits, launch, instants):
        """Echo of local bits (bit 0 at the pad at `launch`, mid level before
        it) at each instant: the symbols through the echo pulse and the
        transitions through the edge table."""
        bits = np.asarray(bits)
        return (stream_sum(self.echo(codes), symbols(bits), launch, instants)
                + stream_sum(self.echo_edge(codes), transitions(bits), launch, instants))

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
            total += self.local_sum(codes, local[0], local[1], instants)
        for index, stream in enumerate(neighbours or []):
            if stream is not None:
                total += stream_sum(self.neighbour(index), symbols(stream[0]), stream[1], instants)
        return total

    def own_instants(self, codes, reference, start, stop):
        """The model's sampling instants of each comparator in a run's time,
        from start up to stop, the far clock launching at reference."""
        instants = []
        for instant in self.sampling_instants(codes):
            first = reference + instant
            low = int(np.ceil((start - first) / PERIOD))
            high = int(np.floor((stop - first) / PERIOD))
            instants.append(first + PERIOD * np.arange(low, high + 1))
        return instants

    def residue(self, codes, local, instants, reference, idle_before=False):
        """Largest absolute signal at the comparator inputs with the far end
        and the neighbours idle at mid, from the local bits alone.

        local is (bits, launch), launch being the pad edge of bit 0 in the
        run's time. instants holds four arrays, one per comparator, of
        absolute sampling instants (the lane's rck edges plus the aperture).
        The same figure is taken at the model's own instants (reference is
        the run time of a far clock launch) over the span of the given ones.
        Every instant must see local bits over the whole echo table, unless
        idle_before states that this end idled at mid before bit 0. The
        values hold the static offset (offset_v) as the comparators see it.
        """
        codes = full_codes(codes)
        if codes["cal"]:
            raise ModelError("no echo residue with cal asserted")
        if local is None or len(local) != 2:
            raise ModelError("the residue needs the local bits and their launch")
        bits = np.asarray(local[0])
        launch = float(local[1])
        if bits.ndim != 1 or bits.size == 0 or not np.isfinite(launch):
            raise ModelError("the local bits or their launch are missing")
        if instants is None or len(instants) != 4:
            raise ModelError("the residue needs instants of four comparators")
        given = [np.asarray(moments, dtype=float) for moments in instants]
        if any(moments.ndim != 1 or moments.size == 0 or not np.all(np.isfinite(moments))
               for moments in given):
            raise ModelError("every comparator needs finite sampling instants")
        if reference is None or not np.isfinite(float(reference)):
            raise ModelError("the residue needs the run time of a far clock launch")
        echo = self.echo(codes)
        earliest = launch if idle_before else launch + echo.stop
        latest = launch + (bits.size - 1) * UI + echo.start + UI
        every = np.concatenate(given)
        if every.min() < earliest or every.max() >= latest:
            raise ModelError(f"sampling instants from {every.min() * 1e9:.3f} to "
                             f"{every.max() * 1e9:.3f} ns lie outside the local bits' echo, "
                             f"{earliest * 1e9:.3f} to {latest * 1e9:.3f} ns")
        own = self.own_instants(codes, float(reference), every.min(), every.max())
        found = {"offset_v": float(self.voltages([0.0], codes)[0]),
                 "samples": int(every.size)}
        for label, sets in (("", given), ("model_", own)):
            worst = None
            for comparator, moments in enumerate(sets):
                if moments.size == 0:
                    raise ModelError(f"comparator {comparator} has no model instant in the window")
                values = self.voltages(moments, codes, local=(bits, launch))
                index = int(np.argmax(np.abs(values)))
                if worst is None or abs(values[index]) > abs(worst[0]):
                    worst = (float(values[index]), comparator)
            found[f"{label}residue_v"] = abs(worst[0])
            found[f"{label}residue_signed_v"] = worst[0]
            found[f"{label}residue_comparator"] = worst[1]
        return found

    def _samples(self, comparator, codes, far, local, shifts=(0.0,), crosstalk=False):
        """Signal at a comparator's decisions over SAMPLES decisions, for each
        shift of its instant.

        The far end sends PRBS7 and this end PRBS31, as in training. Every
        decision sits 4 UI after the previous one, so a comparator visits
        every PRBS7 position. With crosstalk the four neighbours send PRBS31
        of their own seeds. Returns (signal per shift, far bit decided).
        """
        codes = full_codes(codes)
        shifts = tuple(float(shift) for shift in shifts)
        key = ("samples", comparator, codes["rot"], codes["launch"], replica_key(codes),
               far, local, shifts, crosstalk)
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
                launch = self.launch_time(codes)
                signal[row] += regular_sum(self.echo(codes), symbols(local_bits), launch,
                                           first, 4, SAMPLES)
                signal[row] += regular_sum(self.echo_edge(codes), transitions(local_bits), launch,
                                           first, 4, SAMPLES)
            if crosstalk:
                starts = self.tables["neighbour_launches"]
                for index, seed in enumerate(NEIGHBOUR_SEEDS):
                    if ("neighbour", index) not in self._cache:
                        self._cache[("neighbour", index)] = prbs.generate(span, order=31,
                                                                          seed=seed)
                    signal[row] += regular_sum(self.neighbour(index),
                                               symbols(self._cache[("neighbour", index)]),
                                               starts[index], first, 4, SAMPLES)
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

    def error_ratio(self, comparator, codes, local="prbs", crosstalk=False):
        """Estimated error ratio, far PRBS7 and local PRBS (or this end idle
        at mid), with the stated noise, random jitter and duty residue, and
        with crosstalk the neighbours' too."""
        check_comparator(comparator)
        if local not in ("mid", "prbs"):
            raise ModelError(f"local must be 'mid' or 'prbs', not {local!r}")
        codes = full_codes(codes)
        if codes["cal"]:
            return 0.5
        offset = self.offset(comparator, codes)
        rms = float(self.tables["jitter_rms"])
        residue = float(self.tables["duty_residue"])
        nodes, weights = np.polynomial.hermite_e.hermegauss(JITTER_NODES)
        weights = np.concatenate([weights, weights]) / (2 * weights.sum())
        shifts = np.concatenate([nodes * rms - residue, nodes * rms + residue])
        signal, decided = self._samples(comparator, codes, "prbs", local, shifts, crosstalk)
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

    def statistical_eye(self, codes, neighbours=None):
        """Eye at the comparator inputs against phase from the far cursor peak,
        before jitter. The echo enters as +-1 terms of the local bits at their
        own phase, and so does crosstalk.

        neighbours None takes the two neighbours' bits as independent of this
        lane's. An integer a takes correlated neighbours: each near-end
        neighbour sends this end's bits a UI late from the local launch, and
        each far-end neighbour the far end's bits a UI late from its own
        launch, so their cursors add to those of the same bits.
        """
        codes = full_codes(codes)
        if neighbours is not None and int(neighbours) != neighbours:
            raise ModelError(f"neighbour alignment {neighbours!r} is not a whole number of UI")
        key = ("eye", codes["launch"], replica_key(codes), neighbours)
        if key in self._cache:
            return self._cache[key]
        far = self.far
        echo = self.echo(codes)
        edge = self.echo_edge(codes)
        launch = self.launch_time(codes)
        starts = self.tables["neighbour_launches"]
        peak = far.peak_time()
        phases = PHASE_STEP * np.arange(-int(UI / PHASE_STEP), int(UI / PHASE_STEP) + 1)
        main, interference, shifts, chains = [], [], [], []
        for phase in phases:
            instant = peak + phase
            far_cursors = far.cursors(instant)
            local_cursors = echo.cursors(instant - launch)
            # A transition's edge term is a constant half less half the
            # product of the two symbols, so it goes into the local chain
            # beside the symbols' own echo cursors.
            edge_first, edges = edge.cursors(instant - launch)
            shifts.append(0.5 * float(np.sum(edges)))
            others = []
            for index in range(4):
                if neighbours is None:
                    others += list(self.neighbour(index).cursors(instant - starts[index])[1])
                elif index in FAR_NEIGHBOURS:
                    far_cursors = merge_cursors(far_cursors, self.neighbour(index).cursors(
                        instant - starts[index] - neighbours * UI))
                else:
                    local_cursors = merge_cursors(local_cursors, self.neighbour(index).cursors(
                        instant - launch - neighbours * UI))
            first, values = far_cursors
            where = -first
            if 0 <= where < values.size:
                main.append(values[where])
                others += list(np.delete(values, where))
            else:
                main.append(0.0)
                others += list(values)
            chains.append(local_chain(local_cursors, (edge_first, edges)))
            interference.append(others)
        eye = Eye.build(main, interference, self.noise, phases, shifts, chains)
        self._cache[key] = eye
        return eye

    def comparator_phase(self, comparator, codes):
        """Offset of the comparator's instant from the nearest far cursor peak."""
        instant = self.sampling_instants(codes)[comparator]
        peak = self.far.peak_time()
        return (instant - peak) - UI * round((instant - peak) / UI)

    def eye(self, codes, ber=1e-12, detail=False, neighbours=None):
        """Statistical eye height (V) and width (UI) at ber, worst of the four
        comparators, each at its own instant and threshold. neighbours is as
        in statistical_eye."""
        codes = full_codes(codes)
        if codes["cal"]:
            raise ModelError("no eye with cal asserted")
        jittered = self.statistical_eye(codes, neighbours).jittered(float(self.tables["jitter_rms"]),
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


def local_chain(data, edges):
    """Data and edge cursors of the local bits on one index, each (first,
    values) as Pulse.cursors gives them, zero where one has no cursor."""
    start = min(data[0], edges[0])
    stop = max(data[0] + data[1].size, edges[0] + edges[1].size)
    aligned = np.zeros((2, stop - start))
    for row, (first, values) in enumerate((data, edges)):
        aligned[row, first - start:first - start + values.size] = values
    return aligned[0], aligned[1]


def merge_cursors(first, second):
    """Sum of two (first, values) cursor sets, index by index."""
    (first_a, values_a), (first_b, values_b) = first, second
    if values_a.size == 0:
        return first_b, values_b
    if values_b.size == 0:
        return first_a, values_a
    low = min(first_a, first_b)
    high = max(first_a + values_a.size, first_b + values_b.size)
    total = np.zeros(high - low)
    total[first_a - low:first_a - low + values_a.size] += values_a
    total[first_b - low:first_b - low + values_b.size] += values_b
    return low, total


def interpolate_rows(codes, rows, code):
    """Row at `code`, linear between the two nearest measured codes; a code
    outside the measured ones fails."""
    codes = np.asarray(codes, dtype=float)
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"code {code} lies outside the measured {codes[0]:g}..{codes[-1]:g}")
    if codes.size == 1:
        return rows[0]
    upper = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
    lower = upper - 1
    fraction = (code - codes[lower]) / (codes[upper] - codes[lower])
    return rows[lower] + fraction * (rows[upper] - rows[lower])
