# ----------------------------------------------------------------------------
# test_scan.py : eye scan counts and the statistical reference
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from gemtwin import training
from gemtwin.model import ModelError, Receiver, UI, scan

# synthetic codes at which every comparator sits on the far cursor peak and
# its offset is trimmed to zero (offsets 10, -6, 18, -14 mV, 2 mV a trim code)
BEST = {"rot": 20, "launch": 3, "dac": 0, "trim": [27, 35, 23, 39]}
CURSOR = 0.08


def quiet_receiver(**parameters):
    return Receiver.synthetic(jitter=0.0, duty_residue=0.0, echo_edge=0.0, **parameters)


# ----------------------------------------------------------------------------
# Counts and spans
# ----------------------------------------------------------------------------

def test_measured_ratio_counts_three_errors_a_wrong_bit():
    assert scan.measured_ratio(98, 1024) == pytest.approx(98 / (3 * 32 * 1024))
    assert scan.measured_ratio(96, 1) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        scan.measured_ratio(5, 0)


def test_open_span_edges_half_way():
    positions = np.arange(-10, 11, 2)
    ratios = np.where(np.abs(positions) <= 4, 0.0, 0.1)
    assert scan.open_span(positions, ratios, 1e-3, 0) == (-5.0, 5.0)
    # an uneven opening, both ways round
    ratios = np.where((positions >= -8) & (positions <= 2), 0.0, 0.1)
    assert scan.open_span(positions, ratios, 1e-3, 0) == (-9.0, 3.0)
    assert scan.open_span(-positions[::-1], ratios[::-1], 1e-3, 0) == (-3.0, 9.0)


def test_open_span_closed_centre_and_bad_sweeps():
    positions = np.arange(-4, 5)
    assert scan.open_span(positions, np.full(9, 0.2), 1e-3, 0) == (0.0, 0.0)
    with pytest.raises(ModelError, match="edge"):
        scan.open_span(positions, np.zeros(9), 1e-3, 0)
    with pytest.raises(ModelError, match="centre"):
        scan.open_span(positions, np.zeros(9), 1e-3, 7)
    with pytest.raises(ModelError, match="rise"):
        scan.open_span(positions[::-1], np.zeros(9), 1e-3, 0)
    with pytest.raises(ModelError):
        scan.open_span(positions, np.zeros(8), 1e-3, 0)


# ----------------------------------------------------------------------------
# Scan figures through the code transfers
# ----------------------------------------------------------------------------

def test_scan_height_through_the_dac_transfer():
    receiver = Receiver.synthetic()          # 0.8 mV a DAC code
    counts = {(0, dac): (0 if -20 <= dac <= 20 else 5000) for dac in range(-128, 127, 2)}
    height = scan.scan_height(receiver, BEST, counts, 1024, 1e-3)
    assert height == pytest.approx(42 * 0.8e-3)
    lopsided = {(0, dac): (0 if -30 <= dac <= 10 else 5000) for dac in range(-128, 127, 2)}
    assert scan.scan_height(receiver, BEST, lopsided, 1024, 1e-3) == pytest.approx(42 * 0.8e-3)
    with pytest.raises(ModelError):
        scan.scan_height(receiver, BEST, {**counts, (1, 0): 0}, 1024, 1e-3)


def test_scan_width_through_the_rotator_transfer():
    receiver = Receiver.synthetic()          # 125/64 ps a rot code
    counts = {(rot, 0): (0 if -10 <= rot <= 10 else 5000) for rot in range(-28, 29)}
    width = scan.scan_width(receiver, BEST, counts, 1024, 1e-3)
    assert width == pytest.approx(21 * 125e-12 / 64 / UI)
    # across the wrap of the 128 codes
    wrapped = dict(BEST, rot=120)
    assert scan.scan_width(receiver, wrapped, counts, 1024, 1e-3) == pytest.approx(width)
    # a count at the threshold is open, one above it closed
    edge = dict(counts)
    edge[(11, 0)] = int(1e-3 * 3 * 32 * 1024)
    assert scan.scan_width(receiver, BEST, edge, 1024, 1e-3) == pytest.approx(width + 1 / 32)
    edge[(11, 0)] += 1
    assert scan.scan_width(receiver, BEST, edge, 1024, 1e-3) == pytest.approx(width)


# ----------------------------------------------------------------------------
# Statistical reference
# ----------------------------------------------------------------------------

def test_reference_height_of_a_cursor_in_noise():
    receiver = quiet_receiver()
    sigma = receiver.noise
    reference = scan.Reference(receiver, BEST)
    # one far cursor and Gaussian noise: the tail of each level is 2r at the edge
    expected = 2 * (CURSOR + sigma * ndtri(2e-3))
    assert reference.height(1e-3) == pytest.approx(expected, abs=0.3e-3)
    assert reference.ratio([0.0])[0] < 1e-20


def test_reference_width_against_neighbouring_bits():
    receiver = quiet_receiver()
    sigma = receiver.noise
    delays = np.linspace(-UI, UI, 8001)

    def pulse(time):
        x = time / UI
        return np.where(np.abs(x) < 1, CURSOR * np.cos(np.pi * x / 2) ** 2, 0.0)

    ratios = np.zeros(delays.size)
    for before in (-1, 1):
        for after in (-1, 1):
            signal = pulse(delays) + before * pulse(delays + UI) + after * pulse(delays - UI)
            ratios += ndtr(-signal / sigma) / 4
    open_delays = delays[ratios <= 1e-3]
    expected = (open_delays.max() - open_delays.min()) / UI
    assert scan.Reference(receiver, BEST).width(1e-3) == pytest.approx(expected, abs=0.01)


def test_reference_follows_a_dac_shift_and_its_sign():
    receiver = quiet_receiver()
    reference = scan.Reference(receiver, BEST)
    shifted = scan.Reference(receiver, dict(BEST, dac=25))      # +20 mV at every input
    shifts = np.array([-0.06, 0.0, 0.07])
    assert np.allclose(shifted.ratio(shifts), reference.ratio(shifts + 0.020), atol=1e-12)
    assert not np.allclose(shifted.ratio(shifts), reference.ratio(shifts - 0.020), atol=1e-6)


def test_model_counts_give_the_reference_opening():
    receiver = quiet_receiver()
    dwell = 1024
    height_counts, width_counts = {}, {}
    for dac in range(-128, 127, 2):
        codes = dict(BEST, dac=dac)
        ratio = np.mean([receiver.error_ratio(comparator, codes) for comparator in range(4)])
        height_counts[(0, dac)] = int(round(ratio * 3 * 32 * dwell))
    for rot in range(-28, 29):
        codes = dict(BEST, rot=(BEST["rot"] + rot) % 128)
        ratio = np.mean([receiver.error_ratio(comparator, codes) for comparator in range(4)])
        width_counts[(rot, 0)] = int(round(ratio * 3 * 32 * dwell))
    rows = scan.compare(receiver, BEST, height_counts, width_counts, dwell, 1e-3)
    assert rows["scan_height_error_pct"] < 3
    assert rows["scan_width_error_ui"] < 1 / 16
    assert rows["statistical_height_mv"] == pytest.approx(
        2e3 * (CURSOR + receiver.noise * ndtri(2e-3)), abs=0.3)


# ----------------------------------------------------------------------------
# Engine results
# ----------------------------------------------------------------------------

def sweeps():
    return [training.Sweep(rot=(0, 0, 1), dac=(-2, 2, 2), dwell=16),
            training.Sweep(rot=(-1, 1, 1), dac=(0, 0, 1), dwell=16)]


def scan_text(lines):
    return "\n".join(lines) + "\n"


GOOD = ["0 0 -2 7", "0 0 0 0", "0 0 2 9", "end 0 3 0",
        "1 -1 0 4", "1 0 0 0", "1 1 0 6", "end 1 3 0"]


def test_read_scan_known_answer(tmp_path):
    path = tmp_path / "scan.txt"
    path.write_text(scan_text(GOOD))
    found = training.read_scan(path, sweeps())
    assert found == [{(0, -2): 7, (0, 0): 0, (0, 2): 9}, {(-1, 0): 4, (0, 0): 0, (1, 0): 6}]


@pytest.mark.parametrize("lines", [
    GOOD[:3] + GOOD[4:],                                   # a sweep not ended
    GOOD[:2] + GOOD[3:],                                   # a point missing
    [GOOD[1], GOOD[0]] + GOOD[2:],                         # out of order
    GOOD[:3] + ["end 0 3 1"] + GOOD[4:],                   # failed count
    GOOD[:2] + ["0 0 2 nine"] + GOOD[3:],                  # garbled
    GOOD + ["unread plan line 2"],
])
def test_read_scan_refuses_bad_results(tmp_path, lines):
    path = tmp_path / "scan.txt"
    path.write_text(scan_text(lines))
    with pytest.raises(training.TrainingError):
        training.read_scan(path, sweeps())


def test_read_scan_needs_its_file(tmp_path):
    with pytest.raises(training.TrainingError):
        training.read_scan(tmp_path / "absent.txt", sweeps())


def test_sweep_fields():
    assert training.Sweep(rot=(-1, 1, 1), dac=(0, 4, 2), dwell=8).points() == [
        (-1, 0), (-1, 2), (-1, 4), (0, 0), (0, 2), (0, 4), (1, 0), (1, 2), (1, 4)]
    for bad in ({"rot": (-65, 0, 1)}, {"dac": (0, 128, 1)}, {"dwell": 0}, {"rot": (0, 1, 0)}):
        arguments = {"rot": (0, 0, 1), "dac": (0, 0, 1), "dwell": 8, **bad}
        with pytest.raises(training.TrainingError):
            training.Sweep(**arguments)


# ----------------------------------------------------------------------------
# Local chain of the statistical eye
# ----------------------------------------------------------------------------

def brute_chain(data, edges, width, size):
    """Density of the chain by listing every symbol sequence, one older
    symbol before the oldest term."""
    import itertools
    values = np.zeros(size)
    count = len(data) + 1
    for symbols in itertools.product((-1, 1), repeat=count):
        total = sum(data[i] * symbols[i] - edges[i] / 2 * symbols[i] * symbols[i + 1]
                    for i in range(len(data)))
        position = total / width + size // 2
        low = int(np.floor(position))
        values[low] += (1 - (position - low)) / 2 ** count
        values[low + 1] += (position - low) / 2 ** count
    return values


def test_chain_density_lists_every_sequence():
    from gemtwin.model.statistics import chain_density
    # whole bins, so that neither side splits a level between two bins
    width = 1e-4
    data, edges = [30 * width, -12 * width, 4 * width], [20 * width, 10 * width, -6 * width]
    found = chain_density(data, edges, width)
    assert found.sum() == pytest.approx(1.0)
    assert np.allclose(found, brute_chain(data, edges, width, found.size), atol=1e-9)
    # independent edge terms would give other levels
    independent = brute_chain(data + [0, 0, 0], [0] * 3 + edges, width, found.size + 40)
    assert not np.allclose(found, independent[20:-20], atol=1e-3)
    # the edge term is not independent of the symbols: four levels, not eight
    single = chain_density([3e-3], [2e-3], width)
    assert np.count_nonzero(single > 1e-9) == 4
    with pytest.raises(ModelError):
        chain_density([1e-3, 2e-3], [1e-3], width)
