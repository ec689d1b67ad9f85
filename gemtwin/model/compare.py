# ----------------------------------------------------------------------------
# compare.py : model against a transistor lane run
# ----------------------------------------------------------------------------
import numpy as np

from gemtwin import timing
from gemtwin.model.pulses import UI, ModelError

PERIOD = 4 * UI          # every comparator decides once a 4 GHz period
LATENCIES = range(0, 24) # whole UIs from a far launch to the sampled bit


def lane_instants(time, clocks, vdd, aperture, start, stop):
    """Sampling instants of each comparator in a lane run: the rising vdd/2
    crossings of its rck waveform plus the comparator's aperture."""
    if len(clocks) != 4:
        raise ModelError(f"four rck waveforms are needed, not {len(clocks)}")
    instants = []
    for index, values in enumerate(clocks):
        edges = timing.crossings(time, values, vdd / 2, True, start, stop - aperture)
        if edges.size < 2:
            raise ModelError(f"rck_{90 * index} has fewer than two rising edges in the window")
        instants.append(edges + aperture)
    return instants


def sampled_height(instants, values, bits, launch):
    """Eye height of samples against the far bits, at the whole-UI alignment
    that opens widest.

    values[i] is the signal at instants[i]. Far bit k was launched at
    launch + k*UI. Returns (height, latency in UI).
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if instants.size != values.size or instants.size < 8:
        raise ModelError("too few samples for an eye height")
    # one phase for all samples, so that jitter never splits them across a slot
    phase = timing.phase(instants - launch, UI)
    slots = np.round((instants - launch - phase) / UI).astype(int)
    best = None
    for latency in LATENCIES:
        index = slots - latency
        if index.min() < 0 or index.max() >= bits.size:
            continue
        decided = bits[index]
        ones, zeros = values[decided == 1], values[decided == 0]
        if ones.size == 0 or zeros.size == 0:
            continue
        height = float(ones.min() - zeros.max())
        if best is None or height > best[0]:
            best = (height, latency)
    if best is None:
        raise ModelError("the far bits do not cover the samples at any latency")
    return best


def worst_height(samples, bits, launch):
    """Smallest eye height of the comparators; samples is a list of
    (instants, values) pairs, one per comparator."""
    heights = [sampled_height(instants, values, bits, launch)[0] for instants, values in samples]
    return min(heights), heights


def model_error_pct(transistor, model):
    """Model eye height against the transistor one, in percent of the latter."""
    if not transistor > 0:
        raise ModelError(f"the transistor eye is closed ({transistor * 1e3:.2f} mV): "
                         "no agreement can be stated")
    return 100.0 * (model - transistor) / transistor


def phase_error_ps(lane, model, reference):
    """Worst distance (ps) between the lane's sampling phases and the model's.

    lane holds each comparator's instants in the run, model each comparator's
    instant from the model (s, from a far clock launch), reference the time
    of a far clock launch in the run. Phases are taken over the 4 GHz
    period. The RX divider may start in either state, which moves all four
    phases by half a period together, so both states are tried.
    """
    if len(lane) != 4 or len(model) != 4:
        raise ModelError("phase comparison needs four comparators on each side")
    measured = np.array([timing.phase(np.asarray(times) - reference, PERIOD) for times in lane])
    predicted = np.asarray(model, dtype=float) % PERIOD
    worst = []
    for shift in (0.0, PERIOD / 2):
        gaps = (measured - predicted - shift + PERIOD / 2) % PERIOD - PERIOD / 2
        worst.append(float(np.max(np.abs(gaps))))
    return min(worst) * 1e12


def compare_lane(receiver, codes, run):
    """model_error_pct and phase_error_ps of a transistor lane run.

    run holds: time, signal (v(outp) - v(outn)), clocks (the four rck
    waveforms), vdd, start and stop of the window, reference (a far clock
    launch in the run), far (bits, launch of bit 0), and optionally local
    (bits, pad edge of bit 0) and neighbours (four (bits, launch) pairs, or
    None for one at mid). The model runs bit by bit with noise off at its
    own sampling instants; the transistor eye is read at the lane's own.
    """
    for key in ("time", "signal", "clocks", "vdd", "start", "stop", "reference", "far"):
        if key not in run:
            raise ModelError(f"the lane run lacks {key}")
    time = np.asarray(run["time"], dtype=float)
    signal = np.asarray(run["signal"], dtype=float)
    if time.size != signal.size or time.size < 2:
        raise ModelError("the lane signal does not match its time axis")
    aperture = receiver.notes.get("aperture_ps")
    if aperture is None:
        raise ModelError("the receiver carries no comparator aperture")
    aperture *= 1e-12
    start, stop = run["start"], run["stop"]

    lane = lane_instants(time, run["clocks"], run["vdd"], aperture, start, stop)
    transistor = [(instants, np.interp(instants, time, signal)) for instants in lane]
    bits, launch = run["far"]
    transistor_height, _ = worst_height(transistor, bits, launch)

    predicted = receiver.sampling_instants(codes)
    model = []
    for comparator in range(4):
        first = run["reference"] + predicted[comparator]
        count = int(np.floor((stop - first) / PERIOD))
        offset = int(np.ceil((start - first) / PERIOD))
        instants = first + PERIOD * np.arange(offset, count + 1)
        instants = instants[(instants >= start) & (instants < stop)]
        values = receiver.voltages(instants, codes, far=run["far"], local=run.get("local"),
                                   neighbours=run.get("neighbours"))
        model.append((instants, values))
    model_height, _ = worst_height(model, bits, launch)
    return {"model_error_pct": model_error_pct(transistor_height, model_height),
            "phase_error_ps": phase_error_ps(lane, predicted, run["reference"]),
            "transistor_height_mv": transistor_height * 1e3,
            "model_height_mv": model_height * 1e3}
