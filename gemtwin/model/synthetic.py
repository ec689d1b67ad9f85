# ----------------------------------------------------------------------------
# synthetic.py : analytic receiver tables with known answers
# ----------------------------------------------------------------------------
import numpy as np
from scipy.special import ndtr

from gemtwin.codes import REPLICA_FIELDS, REPLICA_RESET, WIDTH_FIELDS, WIDTH_RESET
from gemtwin.model.pulses import UI, ModelError

STEP = 0.5e-12
ROT_STEP = 125e-12 / 64
LAUNCH_STEP = UI / 6
ECHO_LENGTH = 66 * UI
# echo per code away from best; a field not named here takes ECHO_WEIGHT
ECHO_WEIGHTS = {"step": 0.004, "fastgain": 0.003, "slowtime": 0.0015}
ECHO_WEIGHT = 0.002

# TX width detector of a TX without width error, taken by any receiver whose
# tables give none of these
WIDTH_DEFAULTS = {"width_boundaries": np.zeros(4), "width_distortion": 0.0,
                  "width_phase_step": 0.5e-12, "width_distortion_step": 0.5e-12,
                  "width_reference_step": 0.00055, "width_offset": 0.0, "noise_width": 0.001,
                  "width_supply": 0.7}
NIBBLE = 4 * UI
PAD_SWING = 62.5 / 112.5     # of the supply: 50 ohm driver into the line's 62.5 ohm, far at mid
REFERENCE_MIDDLE = 256       # txref code at half the supply


def raised(times, centre, half_width):
    """cos^2 bump, zero beyond half_width from its centre."""
    x = (np.asarray(times) - centre) / half_width
    return np.where(np.abs(x) < 1, np.cos(np.pi * x / 2) ** 2, 0.0)


def tables(cursor=0.08, far_peak=250e-12, isi=(), best_replica=None, echo_weights=None,
           echo_edge=0.03, edge_width=10e-12, best_launch=3,
           best_rot=20, comparator_offsets=(0.010, -0.006, 0.018, -0.014), trim_step=0.002,
           dac_step=0.0008, dc_offset=0.0, cal_offset=0.0, supply_offset_per_volt=0.1,
           supply_difference=0.0, noise=0.0006, comparator_noise=0.001, duty_noise=0.001,
           jitter=0.5e-12, duty_residue=0.4e-12, best_dcc=8, duty_slope=0.005,
           crosstalk=0.0, far_crosstalk=0.0, edge_asymmetry=0.0, rotator_inl=0.0,
           width_boundaries=(0.0, 0.0, 0.0, 0.0), width_distortion=0.0, width_offset=0.0):
    """Tables of an analytic receiver.

    The far pulse is a cos^2 bump one UI in half width, so its cursors one
    UI away are zero. isi[m] adds a cursor m + 1 UI after the main one.

    The echo holds an edge residue echo_edge*(w(u) - w(u - UI)) that follows
    each local transition, and for each replica field f (index i in
    REPLICA_FIELDS) (code - best_replica[f]) * echo_weights[f] times a bump
    of one UI half width centred i + 0.5 UI after the local edge. At the
    sampling instants of best_rot and best_launch every field's bump falls
    on a cursor of its own, so the fields never trade against each other.
    A field left out of best_replica takes its REPLICA_RESET code, and one
    left out of echo_weights its ECHO_WEIGHTS entry or ECHO_WEIGHT. At
    best_launch the local edges sit half a UI from every sampling instant
    at best_rot.

    edge_asymmetry is a w(u) glitch at every local transition, either way.

    width_boundaries are the errors of the four UI boundaries at the pad at
    the reset trims (boundary k opens UI k), width_distortion lengthens
    every high pulse, and width_offset is the width detector's offset at
    its input.
    crosstalk is the cursor of each near-end neighbour, far_crosstalk that
    of each far-end neighbour, whose bump lands on the far cursor peak.
    """
    names = [name for name, _ in REPLICA_FIELDS]
    best = dict(REPLICA_RESET, **(best_replica or {}))
    weights = {name: ECHO_WEIGHTS.get(name, ECHO_WEIGHT) for name in names}
    weights.update(echo_weights or {})
    for name in set(best) | set(weights):
        if name not in names:
            raise ModelError(f"{name} is not a replica field")
    for name, width in REPLICA_FIELDS:
        if not 0 <= best[name] < (1 << width) or int(best[name]) != best[name]:
            raise ModelError(f"best {name} code {best[name]} is outside 0..{(1 << width) - 1}")

    length = 24 * UI
    grid = STEP * np.arange(int(length / STEP) + 1)

    # far cursor and ISI
    far_start = far_peak - 2 * UI
    far_times = far_start + grid
    far_values = cursor * raised(far_times, far_peak, UI)
    for index, amount in enumerate(isi):
        far_values += amount * raised(far_times, far_peak + (index + 1) * UI, UI)

    # sampling instants: comparator c at quarter positions, rot steps 125/64 ps
    codes = np.arange(64)
    sample_times = np.array([far_peak + comparator * UI + (codes - best_rot) * ROT_STEP
                             + rotator_inl * np.sin(2 * np.pi * codes / 64)
                             for comparator in range(4)])

    # local launch: at best_launch the pad edges are UI/2 from the instants
    launch_times = far_peak + UI / 2 + (np.arange(8) - best_launch) * LAUNCH_STEP

    # echo relative to the local pad edge, one bump per replica field
    echo_start = -UI
    echo_times = echo_start + STEP * np.arange(int((ECHO_LENGTH - echo_start) / STEP) + 1)
    edge = echo_edge * (raised(echo_times, 0.0, edge_width) - raised(echo_times, UI, edge_width))
    echo_values = edge.copy()
    terms = {}
    for index, (name, width) in enumerate(REPLICA_FIELDS):
        bump = weights[name] * raised(echo_times, (index + 0.5) * UI, UI)
        field_codes = np.arange(float(1 << width))
        echo_values += (REPLICA_RESET[name] - best[name]) * bump
        terms[f"echo_{name}_codes"] = field_codes
        terms[f"echo_{name}_values"] = np.array([(code - REPLICA_RESET[name]) * bump
                                                 for code in field_codes])
        terms[f"echo_{name}_edges"] = np.zeros((field_codes.size, echo_times.size))
        terms[f"echo_{name}_scale"] = np.ones(1)
    edge_values = edge_asymmetry * raised(echo_times, 0.0, edge_width)

    # crosstalk: near-end neighbours a bump one UI after their launch, far-end
    # ones a bump on the far cursor peak
    neighbour_starts = np.full(4, -UI)
    neighbour_launches = np.full(4, 0.3 * UI)
    neighbour_times = -UI + grid
    neighbour_values = np.array([
        crosstalk * raised(neighbour_times, UI, UI) if index % 2 == 0 else
        far_crosstalk * raised(neighbour_times, far_peak - neighbour_launches[index], UI)
        for index in range(4)])

    trims = np.arange(64)
    trim_offsets = np.array([offset + (trims - 32) * trim_step for offset in comparator_offsets])
    dac_offsets = np.arange(-128, 128) * dac_step
    duty_inputs = (np.arange(16) - best_dcc - 0.3) * duty_slope

    values = {"pulse_step": STEP, "far_start": far_start, "far_values": far_values,
              "echo_start": echo_start, "echo_values": echo_values,
              "echo_edge_values": edge_values,
              "echo_reference": np.array([float(REPLICA_RESET[name]) for name in names]),
              "echo_scale": np.full(len(names), -1.0), **terms,
              "neighbour_starts": neighbour_starts,
              "neighbour_values": neighbour_values, "neighbour_launches": neighbour_launches,
              "launch_times": launch_times, "sample_times": sample_times,
              "dac_offsets": dac_offsets, "trim_offsets": trim_offsets,
              "duty_inputs": duty_inputs, "cal_offset": cal_offset, "dc_offset": dc_offset,
              "supply_offset_per_volt": supply_offset_per_volt,
              "supply_difference": supply_difference, "noise_ctle": noise,
              "noise_comparator": comparator_noise, "noise_duty": duty_noise,
              "jitter_rms": jitter, "duty_residue": duty_residue, "peak": 2.0,
              "turn": 125e-12}
    values.update(WIDTH_DEFAULTS)
    values.update({"width_boundaries": np.asarray(width_boundaries, dtype=float),
                   "width_distortion": float(width_distortion), "width_offset": float(width_offset)})
    if values["width_boundaries"].shape != (4,):
        raise ModelError("width_boundaries needs four boundary errors")
    notes = {"source": "synthetic", "best": {**best, "launch": best_launch, "rot": best_rot,
                                             "dcc": best_dcc},
             "width_best": best_width(values)}
    return values, notes


# ----------------------------------------------------------------------------
# TX width detector
# ----------------------------------------------------------------------------

def width_value(tables, name):
    value = tables.get(name, WIDTH_DEFAULTS[name])
    return np.asarray(value, dtype=float) if name == "width_boundaries" else float(value)


def ui_widths(tables, codes):
    """Widths of UIs 0 to 3 at the pad and the distortion (extra width of
    every high pulse) at the codes' txphase0..3 and txdist."""
    step = width_value(tables, "width_phase_step")
    boundaries = width_value(tables, "width_boundaries")
    fields = {name: int(codes.get(name, WIDTH_RESET[name])) for name, _ in WIDTH_FIELDS}
    for name, width in WIDTH_FIELDS:
        if not 0 <= fields[name] < (1 << width):
            raise ModelError(f"{name} code {fields[name]} is outside 0..{(1 << width) - 1}")
    times = [index * UI + boundaries[index] + trim_shift(tables, "phase", index,
                                                         fields[f"txphase{index}"])
             for index in range(4)]
    times.append(times[0] + NIBBLE)
    widths = np.diff(times)
    distortion = (width_value(tables, "width_distortion")
                  + trim_shift(tables, "distortion", 0, fields["txdist"]))
    return widths, distortion


def trim_shift(tables, kind, index, code):
    """Move of boundary `index` (kind "phase") or of the distortion (kind
    "distortion") from the reset code, linear between measured codes where
    the tables give width_KIND_codes and width_KIND_shifts, else one step a
    code."""
    codes = tables.get(f"width_{kind}_codes")
    if codes is None:
        reset = WIDTH_RESET["txdist" if kind == "distortion" else f"txphase{index}"]
        return width_value(tables, f"width_{kind}_step") * (code - reset)
    shifts = np.atleast_2d(np.asarray(tables[f"width_{kind}_shifts"], dtype=float))
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or shifts.shape[1] != codes.size or np.any(np.diff(codes) <= 0):
        raise ModelError(f"width_{kind} tables are garbled")
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"{kind} code {code} lies outside the measured codes")
    return float(np.interp(code, codes, shifts[index]))


def pad_mean(tables, codes, word, local="prbs"):
    """Pad's mean with the far end at mid, for a 32-bit word repeated (bit 0
    sent first, UI i % 4) or 0 for PRBS, taken as balanced."""
    vdd = width_value(tables, "width_supply")
    swing = float(tables.get("width_swing", PAD_SWING * vdd))
    if local == "mid" or word == 0:
        return vdd / 2
    bits = [(int(word) >> index) & 1 for index in range(32)]
    widths, distortion = ui_widths(tables, codes)
    pulses = sum(1 for index in range(32) if bits[index] and not bits[index - 1])
    high = sum(widths[index % 4] for index in range(32) if bits[index]) + distortion * pulses
    return vdd / 2 + swing * (high / (8 * NIBBLE) - 0.5)


def width_reference(tables, code):
    if not 0 <= int(code) <= 511:
        raise ModelError(f"txref code {code} is outside 0..511")
    return (width_value(tables, "width_supply") / 2
            + width_value(tables, "width_reference_step") * (int(code) - REFERENCE_MIDDLE))


def width_high_fraction(tables, codes, word, local="prbs"):
    """Chance that the width detector gives a one. With txwen low its clock
    stands still and its latch is taken to hold a zero."""
    if not codes.get("txwen", 0):
        return 0.0
    code = int(codes.get("txref", WIDTH_RESET["txref"]))
    margin = (pad_mean(tables, codes, word, local) + width_value(tables, "width_offset")
              - width_reference(tables, code))
    return float(ndtr(margin / width_value(tables, "noise_width")))


def best_width(tables):
    """Codes that the width step should find, field by field in its order:
    the tck_180 boundary half a nibble from tck_0's, the tck_90 and tck_270
    boundaries half way between their neighbours, then the distortion
    nearest zero."""
    codes = dict(WIDTH_RESET)

    def nearest(name, top, difference):
        scores = []
        for code in range(top + 1):
            codes[name] = code
            scores.append(abs(difference()))
        codes[name] = int(np.argmin(scores))

    def widths():
        return ui_widths(tables, codes)[0]

    nearest("txphase2", 31, lambda: widths()[0] + widths()[1] - widths()[2] - widths()[3])
    nearest("txphase1", 31, lambda: widths()[0] - widths()[1])
    nearest("txphase3", 31, lambda: widths()[2] - widths()[3])
    nearest("txdist", 31, lambda: ui_widths(tables, codes)[1])
    return {name: codes[name] for name in ("txphase1", "txphase2", "txphase3", "txdist")}
