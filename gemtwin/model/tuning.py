# ----------------------------------------------------------------------------
# tuning.py : the codes the model finds best
# ----------------------------------------------------------------------------
import numpy as np

from gemtwin.codes import REPLICA_FIELDS
from gemtwin.model.pulses import UI
from gemtwin.model.receiver import full_codes


def null_trims(receiver, codes):
    """Trim of each comparator that brings its offset nearest zero, cal off
    and both ends idle at mid, as offset calibration leaves it."""
    codes = full_codes(codes)
    trims = []
    for comparator in range(4):
        residues = [abs(receiver.offset(comparator, dict(codes, trim=[trim] * 4, cal=0)))
                    for trim in range(64)]
        trims.append(int(np.argmin(residues)))
    return trims


def echo_spread(receiver, codes):
    """Largest reach of the echo from zero over the four sampling instants
    (V), the spread that echo calibration narrows: the sum of the symbol
    cursors' magnitudes, and the edge cursors' mean and half magnitudes."""
    codes = full_codes(codes)
    echo = receiver.echo(codes)
    edge = receiver.echo_edge(codes)
    launch = receiver.launch_time(codes)
    spreads = []
    for instant in receiver.sampling_instants(codes):
        edges = edge.cursors(instant - launch)[1]
        spreads.append(float(np.sum(np.abs(echo.cursors(instant - launch)[1]))
                             + abs(np.sum(edges)) / 2 + np.sum(np.abs(edges)) / 2))
    return max(spreads)


MARGIN = 0.2 * UI


def best_rot_launch(receiver, codes, ber):
    """Rot and launch codes with the largest worst-comparator eye height,
    averaged over the instant and MARGIN either side, which centres the
    instants and keeps echo edges away from them."""
    best = None
    for launch in range(8):
        trial = dict(codes, launch=launch)
        eye = receiver.statistical_eye(trial).jittered(float(receiver.tables["jitter_rms"]),
                                                       float(receiver.tables["duty_residue"]))
        for rot in range(128):
            trial = dict(codes, launch=launch, rot=rot)
            height = min(np.mean([eye.height(receiver.comparator_phase(comparator, trial) + shift, ber)
                                  for shift in (-MARGIN, 0.0, MARGIN)])
                         for comparator in range(4))
            if best is None or height > best[0]:
                best = (height, rot, launch)
    return best[1], best[2]


PASSES = 4               # most rounds of the replica field search


def best_replica(receiver, codes):
    """Replica fields that narrow the echo spread, one field at a time over
    all its codes, in rounds until a round moves no field."""
    codes = full_codes(codes)
    for _ in range(PASSES):
        moved = False
        for name, width in REPLICA_FIELDS:
            spreads = {code: echo_spread(receiver, dict(codes, **{name: code}))
                       for code in range(1 << width)}
            best = min(spreads, key=lambda code: (spreads[code], abs(code - codes[name])))
            if spreads[best] < spreads[codes[name]]:
                codes[name] = best
                moved = True
        if not moved:
            break
    return codes


def best_codes(receiver, ber=1e-12, supply_codes=None):
    """Trims, rot, launch and the replica fields as the model finds them
    best, dac 0.

    Rot and launch go first at the reference replica codes, then the
    replica fields narrow the echo spread at those instants, then rot and
    launch are found again with that echo.
    """
    reference = {name: int(receiver.tables["echo_reference"][index])
                 for index, (name, _) in enumerate(REPLICA_FIELDS)}
    codes = full_codes(dict(supply_codes or {}, dac=0, cal=0, **reference))
    codes["trim"] = null_trims(receiver, codes)
    codes["rot"], codes["launch"] = best_rot_launch(receiver, codes, ber)
    codes = best_replica(receiver, codes)
    codes["rot"], codes["launch"] = best_rot_launch(receiver, codes, ber)
    return codes


def rotator_steps(receiver):
    """Largest step (s) between adjacent rot codes of any comparator, across
    the turn boundary too."""
    times = receiver.tables["sample_times"]
    extended = np.hstack([times, times[:, :1] + receiver.tables["turn"]])
    return float(np.max(np.abs(np.diff(extended, axis=1))))


def far_cursor(receiver, codes):
    """Main far cursor (V) at comparator 0's sampling instant."""
    instant = receiver.sampling_instants(codes)[0]
    first, values = receiver.far.cursors(instant)
    peak = receiver.far.peak_time()
    index = -int(round((instant - peak) / UI)) - first
    return float(values[index]) if 0 <= index < values.size else 0.0
