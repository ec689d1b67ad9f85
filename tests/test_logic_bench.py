# ----------------------------------------------------------------------------
# test_logic_bench.py : register decoding and the logic bench's judging
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from gemtwin import codes, training
from gemtwin.model import Receiver, synthetic

CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# ----------------------------------------------------------------------------
# Register words
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ends():
    figures, registers = training.read_results(CASES / "logic_result.txt")
    assert figures == {"overrun": 0, "cycles": 18525}
    return training.decode_end(registers["near"]), training.decode_end(registers["far"]), registers


def replica(end):
    return tuple(end[name] for name in bench.REPLICA_NAMES)


def test_fields_decode_to_their_codes(ends):
    near, far, _ = ends
    assert near["trim"] == [39, 28, 43, 25]
    assert (near["rot"], near["launch"], near["dcc"], near["peak"]) == (38, 3, 12, 2)
    assert replica(near) == (20, 5, 1, 3, 6, 3, 5, 2)
    assert (near["dac"], near["mid"]) == (0, 0)
    assert (near["slip"], near["rot_window"], near["echo_spread"]) == (31, 14, 13)
    assert (far["rot"], far["launch"], far["dcc"], far["peak"]) == (6, 4, 11, 1)
    assert replica(far) == (19, 12, 7, 0, 2, 0, 1, 7)
    assert far["dac"] == -3 and far["mid"] == 1 and "tail" not in far
    assert [near[f"txphase{index}"] for index in range(4)] == [16, 12, 23, 13]
    assert (near["txdist"], near["txwen"], near["txref"]) == (11, 0, 300)
    assert [far[f"txphase{index}"] for index in range(4)] == [16, 16, 16, 16]
    assert (far["txdist"], far["txref"]) == (16, 256)


def test_status_bits_give_pass_fail_and_timeout(ends):
    near, far, registers = ends
    assert near["status"] == {"clock": "pass", "duty": "pass", "offset": "fail",
                              "echo": "pass", "rot": "pass", "slip": "pass", "width": "pass"}
    assert near["no_crossing"] == [2]
    assert far["status"]["clock"] == "pass"
    assert all(far["status"][name] == "timeout" for name in training.STEPS[1:])
    assert training.decode_global(registers["near"][1])["far_pass"] == 1
    assert training.decode_global(registers["far"][1])["far_absent"] == 0


def test_garbled_or_short_results_fail(tmp_path):
    text = (CASES / "logic_result.txt").read_text()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("far 133")))
    with pytest.raises(training.TrainingError):
        training.read_results(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("near 129", "near 129 x"))
    with pytest.raises(training.TrainingError):
        training.read_results(garbled)
    # a result without the replica, width or detector word fails too
    for word in ("near 134", "far 135", "near 9"):
        old = tmp_path / "old.txt"
        old.write_text("\n".join(line for line in text.splitlines() if not line.startswith(word)))
        with pytest.raises(training.TrainingError):
            training.read_results(old)


def test_trace_lines_and_a_garbled_line(tmp_path):
    trace = training.read_trace(CASES / "logic_trace.txt")
    assert [entry["step"] for entry in trace] == ["duty", "offset", "echo", "rot", "slip", "width"]
    assert trace[5]["txphase"] == [16, 16, 7, 16] and (trace[5]["txdist"], trace[5]["txref"]) == (14, 301)
    assert trace[2]["dac"] == -24 and trace[2]["trim"] == [39, 28, 43, 24]
    assert (trace[2]["tx_step"], trace[2]["fastgain"], trace[2]["skewfall"]) == (19, 5, 2)
    assert trace[3]["mid"] == 1 and trace[3]["rot"] == 36
    assert trace[4]["end"] == "far" and trace[4]["fastgain"] == 12
    broken = tmp_path / "trace.txt"
    broken.write_text("near 335 1 0 0 16 8 0 8 8521760 70 0 1\n")
    with pytest.raises(training.TrainingError):
        training.read_trace(broken)


def test_echo_cycles_span_one_end(tmp_path):
    trace = training.read_trace(CASES / "logic_trace.txt")
    assert bench.echo_cycles(trace) == 0
    doubled = trace + [dict(trace[2], cycle=5000), dict(trace[2], cycle=7000, end="far")]
    assert bench.echo_cycles(doubled) == 5000 - 2219
    assert bench.echo_cycles(doubled, end="far") == 0
    with pytest.raises(bench.BenchError):
        bench.echo_cycles([entry for entry in trace if entry["step"] != "echo"])


def test_trace_plot_is_written(tmp_path):
    trace = training.read_trace(CASES / "logic_trace.txt")
    training.plot_trace(trace, tmp_path / "trace.png", title="case trace")
    assert (tmp_path / "trace.png").stat().st_size > 1000
    with pytest.raises(training.TrainingError):
        training.plot_trace([entry for entry in trace if entry["end"] == "far"],
                            tmp_path / "none.png")


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def test_rot_distance_counts_whole_ui_as_equal():
    assert bench.rot_distance(52, 20) == 0
    assert bench.rot_distance(23, 20) == 3
    assert bench.rot_distance(20, 23) == 3
    assert bench.rot_distance(63, 0) == 1
    assert bench.rot_distance(36, 20) == 16


def test_reset_count_takes_the_worst_checkpoint():
    lines = (CASES / "logic_reset.txt").read_text().splitlines()
    assert bench.count_unknown(lines) == (2, 16)
    swapped = [line.replace("released 2", "released 0").replace("clocked 0", "clocked 2")
               for line in lines]
    assert bench.count_unknown(swapped) == (2, 16)
    with pytest.raises(bench.BenchError):
        bench.count_unknown(lines[:2])
    with pytest.raises(bench.BenchError):
        bench.count_unknown([])


@pytest.fixture(scope="module")
def receiver():
    return Receiver.synthetic()


def best_outcome(receiver):
    best = receiver.notes["best"]
    trims = [int(round(32 - receiver.tables["trim_offsets"][comparator, 32] / 0.002))
             for comparator in range(4)]
    return {"rot": best["rot"], "launch": best["launch"], "dcc": best["dcc"], "dac": 0,
            "peak": 2, "cal": 0, "trim": trims, "status": dict.fromkeys(training.STEPS, "pass"),
            **{name: best[name] for name in bench.REPLICA_NAMES}, **codes.WIDTH_RESET,
            **receiver.notes["width_best"]}


def test_best_codes_pass_and_each_miss_is_caught(receiver):
    outcome = best_outcome(receiver)
    assert bench.judge_trained("near", receiver, outcome, 0.002) == []
    for name, value in (("rot", outcome["rot"] + 5), ("launch", 6), ("dcc", 3), ("tap", 1),
                        ("step", outcome["step"] - 1)):
        misses = bench.judge_trained("near", receiver, dict(outcome, **{name: value}), 0.002)
        assert len(misses) == 1 and name in misses[0]
    # a DAC left on also moves every comparator's offset
    misses = bench.judge_trained("near", receiver, dict(outcome, dac=4), 0.002)
    assert misses[0] == "near dac left at 4" and len(misses) == 5
    wrong_sign = dict(outcome, trim=[64 - trim for trim in outcome["trim"]])
    assert len(bench.judge_trained("near", receiver, wrong_sign, 0.002)) == 4
    failed = dict(outcome, status=dict(outcome["status"], echo="timeout"))
    assert bench.judge_trained("near", receiver, failed, 0.002) == ["near echo status"]
    # half a UI away every comparator samples at an edge
    edge = bench.judge_trained("near", receiver, dict(outcome, rot=outcome["rot"] + 16), 0.002)
    assert any("error ratio" in miss for miss in edge)


def test_replica_misses_name_each_field_off_its_best():
    best = dict(bench.OFF_GRID)
    receiver = Receiver.synthetic(best_replica=best)
    outcome = dict(best)
    assert bench.replica_misses("near", receiver, outcome) == []
    off = dict(best, fastgain=best["fastgain"] + 1, skewfall=best["skewfall"] - 1)
    assert bench.replica_misses("near", receiver, off) == [
        f"near fastgain {best['fastgain'] + 1} against {best['fastgain']}",
        f"near skewfall {best['skewfall'] - 1} against {best['skewfall']}"]
    # judged without the replica, the same end passes its other checks
    full = dict(best_outcome(receiver), fastgain=best["fastgain"] + 1)
    assert bench.judge_trained("near", receiver, full, 0.002, replica=False) == []
    assert len(bench.judge_trained("near", receiver, full, 0.002)) == 1


# ----------------------------------------------------------------------------
# TX width
# ----------------------------------------------------------------------------

def test_width_model_of_known_words():
    tables = Receiver.synthetic(width_boundaries=(0.0, 1e-12, 0.0, 0.0), width_distortion=2e-12,
                                width_offset=0.004).tables
    reset = dict(codes.WIDTH_RESET, txwen=1)
    widths, distortion = synthetic.ui_widths(tables, reset)
    assert widths * 1e12 == pytest.approx([63.5, 61.5, 62.5, 62.5])
    assert distortion == pytest.approx(2e-12)
    # 1010 holds windows 0 and 2 and two runs a nibble, 0011 windows 2 and 3 and one run
    swing = 0.7 * 62.5 / 112.5 / 250e-12
    assert synthetic.pad_mean(tables, reset, 0x55555555) == pytest.approx(0.35 + swing * 5e-12)
    assert synthetic.pad_mean(tables, reset, 0xCCCCCCCC) == pytest.approx(0.35 + swing * 2e-12)
    assert synthetic.pad_mean(tables, reset, 0x55555555, local="mid") == pytest.approx(0.35)
    # later boundary 1 lengthens window 0 and shortens window 1
    later = synthetic.ui_widths(tables, dict(reset, txphase1=18))[0]
    assert later * 1e12 == pytest.approx([64.5, 60.5, 62.5, 62.5])
    # the detector reads one above its reference, and nothing while stopped
    mean = synthetic.pad_mean(tables, reset, 0x33333333) + 0.004
    code = int(round((mean - 0.35) / 0.00055)) + 256
    above = synthetic.width_high_fraction(tables, dict(reset, txref=code - 4), 0x33333333)
    below = synthetic.width_high_fraction(tables, dict(reset, txref=code + 4), 0x33333333)
    assert above > 0.95 and below < 0.05
    assert synthetic.width_high_fraction(tables, dict(reset, txwen=0, txref=0), 0x33333333) == 0
    with pytest.raises(Exception):
        synthetic.ui_widths(tables, dict(reset, txdist=32))
    with pytest.raises(Exception):
        synthetic.width_high_fraction(tables, dict(reset, txref=512), 0x33333333)


def test_width_best_codes_of_the_bench_cases():
    near = Receiver.synthetic(**bench.NEAR_WIDTH)
    assert near.notes["width_best"] == {"txphase1": 12, "txphase2": 22, "txphase3": 13,
                                        "txdist": 11}
    ideal = Receiver.synthetic()
    assert ideal.notes["width_best"] == {"txphase1": 16, "txphase2": 16, "txphase3": 16,
                                         "txdist": 16}
    beyond = Receiver.synthetic(width_distortion=bench.BEYOND_DISTORTION)
    assert beyond.notes["width_best"]["txdist"] == 31


def test_width_misses_catch_each_field():
    receiver = Receiver.synthetic(**bench.NEAR_WIDTH)
    outcome = dict(codes.WIDTH_RESET, **receiver.notes["width_best"])
    assert bench.width_misses("near", receiver, outcome) == []
    # one code off a near tie stands, two codes off fail on the code and the widths
    assert bench.width_misses("near", receiver, dict(outcome, txphase2=23)) == []
    for name, step in (("txphase2", -2), ("txphase1", 2), ("txphase3", -2), ("txdist", 2)):
        misses = bench.width_misses("near", receiver, dict(outcome, **{name: outcome[name] + step}))
        assert misses and misses[0].startswith(f"near {name} ")
    assert bench.width_misses("near", receiver, dict(outcome, txwen=1)) == [
        "near width detector left running"]
    assert bench.width_misses("near", receiver, dict(outcome, txphase0=17))[0] == (
        "near txphase0 moved to 17")


def test_search_cases_lie_off_the_coarse_grids():
    coarse = {name for name, width in codes.REPLICA_FIELDS if width >= 4}
    for name in coarse:
        grid = range(2, 1 << dict(codes.REPLICA_FIELDS)[name], 4)
        assert bench.OFF_GRID[name] not in grid
    assert all(bench.OFF_GRID[name] != codes.REPLICA_RESET[name] for name in bench.REPLICA_NAMES)
    assert bench.NO_TAP["tap"] == 0
    assert sum(bench.NO_TAP[name] != codes.REPLICA_RESET[name] for name in bench.REPLICA_NAMES) >= 6


def test_worst_error_ratio_takes_the_worst_comparator(receiver):
    codes = bench.trained_codes(best_outcome(receiver))
    assert bench.worst_error_ratio(receiver, codes) < 1e-9
    for bad in (0, 3):
        offsets = [0.0] * 4
        offsets[bad] = 0.09          # beyond the 80 mV far cursor
        skewed = Receiver.synthetic(comparator_offsets=offsets)
        level = dict(codes, trim=[32] * 4)
        worst = bench.worst_error_ratio(skewed, level)
        assert worst == pytest.approx(skewed.error_ratio(bad, level))
        assert worst > 1e-3 > max(skewed.error_ratio(other, level)
                                  for other in range(4) if other != bad)


def test_offset_misses_pick_each_comparator_in_either_order(receiver):
    codes = bench.trained_codes(best_outcome(receiver))
    assert bench.offset_misses(receiver, codes, 0.002) == []
    for comparator in (0, 3):
        trims = list(codes["trim"])
        trims[comparator] += 4
        assert bench.offset_misses(receiver, dict(codes, trim=trims), 0.002) == [comparator]
        assert bench.offset_misses(receiver, dict(codes, trim=trims), 0.002,
                                   skip=(comparator,)) == []


# ----------------------------------------------------------------------------
# Launch pins
# ----------------------------------------------------------------------------

def test_gray_codes_of_known_values():
    assert [codes.gray(value) for value in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert codes.gray(8) == 12 and codes.gray(13) == 11
    with pytest.raises(ValueError):
        codes.gray(-1)


def test_launch_pins_move_one_pin_a_step():
    pins = [codes.launch_pins(code) for code in range(codes.LAUNCH_CODES)]
    assert (pins[6]["launch2"], pins[6]["launch1"], pins[6]["launch0"]) == (1, 0, 1)
    assert (pins[4]["launch2"], pins[4]["launch1"], pins[4]["launch0"]) == (1, 1, 0)
    for low, high in zip(pins[:-1], pins[1:]):
        assert sum(low[name] != high[name] for name in low) == 1
    assert len({tuple(sorted(level.items())) for level in pins}) == codes.LAUNCH_CODES
    for code in (-1, 8):
        with pytest.raises(ValueError):
            codes.launch_pins(code)


def test_model_reads_launch_pins_back_as_the_field():
    for code in range(codes.LAUNCH_CODES):
        assert training.LAUNCH_TABLE[training.pin_key(codes.launch_pins(code))] == code
    assert training.LAUNCH_TABLE[(("launch0", 1), ("launch1", 0), ("launch2", 1))] == 6


def test_launch_walk_of_gray_pins_passes():
    lines = (CASES / "logic_launch.txt").read_text().splitlines()
    assert bench.launch_walk_misses(lines) == []


def test_launch_jumps_and_a_turned_walk_are_caught():
    binary = (CASES / "logic_launch_binary.txt").read_text().splitlines()
    misses = bench.launch_walk_misses(binary)
    assert "launch 0 to 5 moves 3 pins" in misses and "launch pins stopped at 5, not 7" in misses
    lines = (CASES / "logic_launch.txt").read_text().splitlines()
    first = lines.index("pins 111")
    turned = lines[:first] + ["pins 111", "pins 110", "pins 111"] + lines[first + 1:]
    assert bench.launch_walk_misses(turned) == ["launch 5 to 4 moves away from 7"]
    wrong_read = [line.replace("read 3 3", "read 3 2") for line in lines]
    assert bench.launch_walk_misses(wrong_read) == ["launch register reads 2, not 3"]


def test_launch_walk_short_or_garbled_fails():
    lines = (CASES / "logic_launch.txt").read_text().splitlines()
    with pytest.raises(bench.BenchError):
        bench.launch_walk_misses(lines[:10])
    with pytest.raises(bench.BenchError):
        bench.launch_walk_misses([line.replace("pins 011", "pins 0x1") for line in lines])
    with pytest.raises(bench.BenchError):
        bench.launch_walk_misses(["absent"])
    with pytest.raises(bench.BenchError):
        bench.launch_walk_misses([])


# ----------------------------------------------------------------------------
# Lane seeds
# ----------------------------------------------------------------------------

def test_first_bits_of_every_lane_are_read():
    lines = (CASES / "logic_first.txt").read_text().splitlines()
    sent = bench.first_bits(lines)
    assert sorted(sent) == list(range(16))
    assert sent[0][:8] == [1, 1, 1, 0, 1, 1, 0, 0]          # 0x37, bit 0 first
    assert bench.seed_misses(sent) == []


def test_lanes_sending_alike_are_caught_in_either_order():
    sent = bench.first_bits((CASES / "logic_first.txt").read_text().splitlines())
    same = dict(sent)
    same[9] = list(sent[3])
    assert bench.seed_misses(same) == ["lanes 3 and 9 send the same bits 0 UI apart"]
    late = dict(sent)
    late[2] = [0] + sent[12][:-1]                          # lane 12 one UI later
    assert bench.seed_misses(late) == ["lanes 2 and 12 send the same bits 1 UI apart"]
    early = dict(sent)
    early[12] = sent[2][2:] + [0, 0]                       # two UI earlier, other order
    assert bench.seed_misses(early) == ["lanes 2 and 12 send the same bits 2 UI apart"]


def test_missing_or_garbled_first_bits_fail():
    lines = (CASES / "logic_first.txt").read_text().splitlines()
    for broken in (lines[:-1], lines + lines[:1], [line.replace("first 5 ", "first 5 x")
                                                   for line in lines],
                   [line.replace("first 7 e9", "first 7 e") for line in lines], []):
        with pytest.raises(bench.BenchError):
            bench.first_bits(broken)


# ----------------------------------------------------------------------------
# Eye scan case
# ----------------------------------------------------------------------------

SCAN_BEST = {"rot": 20, "launch": 3, "dac": 0, "trim": [27, 35, 23, 39], "dcc": 8, "peak": 2,
             "cal": 0, **codes.REPLICA_RESET}


def model_counts(receiver, scale=1.0):
    found = []
    for sweep in bench.SCAN_SWEEPS:
        counts = {}
        for rot, dac in sweep.points():
            point = dict(SCAN_BEST, rot=(SCAN_BEST["rot"] + rot) % 128, dac=dac)
            ratio = sum(receiver.error_ratio(comparator, point, crosstalk=True)
                        for comparator in range(4)) / 4
            counts[(rot, dac)] = int(round(scale * 3 * 32 * sweep.dwell * ratio))
        found.append(counts)
    return found


def test_scan_case_takes_counts_at_the_model_rates():
    receiver = Receiver.synthetic()
    outcome = dict(SCAN_BEST, scan=model_counts(receiver))
    assert bench.scan_misses(receiver, outcome) == []


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_scan_case_catches_a_dwell_off_by_two(scale):
    receiver = Receiver.synthetic()
    outcome = dict(SCAN_BEST, scan=model_counts(receiver, scale))
    assert len(bench.scan_misses(receiver, outcome)) >= 4


def test_scan_case_catches_a_point_moved_a_code():
    receiver = Receiver.synthetic()
    counts = model_counts(receiver)
    moved = [{(rot, dac): counts[index].get((rot, dac + 1), 5000) for rot, dac in sweep.points()}
             for index, sweep in enumerate(bench.SCAN_SWEEPS)]
    assert bench.scan_misses(receiver, dict(SCAN_BEST, scan=moved))


def test_scan_case_without_counts_is_a_miss():
    assert bench.scan_misses(Receiver.synthetic(), dict(SCAN_BEST)) == ["the scan gave no counts"]


def test_every_rtl_file_is_compiled_in_order():
    root = Path(__file__).resolve().parent.parent
    on_disk = sorted(path.name for path in (root / "rtl").glob("*.sv"))
    assert sorted(training.RTL) == on_disk
    makefile = (root / "Makefile").read_text()
    listed = makefile.split("RTL_FILES = $(addprefix rtl/,")[1].split(")")[0].split()
    assert [name for name in listed if name != "\\"] == training.RTL
