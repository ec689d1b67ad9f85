# ----------------------------------------------------------------------------
# test_crossed.py : crossed corners and their verdicts
# ----------------------------------------------------------------------------
import json
import tomllib
from pathlib import Path

import pytest

from gemtwin import crossed, spice

CASES = Path(__file__).resolve().parent / "cases"


def record(deck, text, crossing="ff_hot_lv", returncode=0, stderr=""):
    return {"block": "any", "deck": deck, "crossing": crossing, "returncode": returncode,
            "stdout": text, "stderr": stderr, "figures": crossed.parse_figures(text)}


def case(deck):
    return (CASES / f"crossed_{deck}.txt").read_text()


def replace(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line
             for line in text.splitlines()]
    assert lines != text.splitlines()
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------

def test_crossings_cover_the_ranges():
    table = crossed.spice.CROSSED
    assert set(table) == set(crossed.ORDER)
    assert table["ss_hot_hv"]["process"] == "ss"
    assert table["ss_hot_hv"]["vdd"] == 0.735 and table["ss_hot_hv"]["temp"] == 125
    assert table["ff_hot_lv"]["vdd"] == 0.665 and table["ff_hot_lv"]["temp"] == 125
    assert table["ss_cold_rc_low"]["params"]["res_scale"] == 0.85
    assert table["ss_cold_rc_low"]["params"]["cap_scale"] == 0.85
    assert table["ff_cold_rc_high"]["params"]["cap_scale"] == 1.15
    assert all(entry["params"]["wire_scale"] == 1.0 for entry in table.values())


def test_locked_corners_unchanged():
    with open(spice.LIMITS, "rb") as handle:
        locked = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    assert not set(locked) & set(spice.CROSSED)
    for name, entry in locked.items():
        assert spice.corner(name) == entry


def test_header_of_a_crossing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    text = spice.header_text("ss_cold_hv")
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text and ".param vdd=0.735" in text
    assert ".param res_scale=1.0" in text


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit_hot")


def test_jobs_per_block():
    assert len(crossed.jobs()) == len(crossed.DECKS) * 8
    chosen = crossed.jobs(["comparator"], ["tt_rc_low"])
    assert sorted(entry[1] for _, entry in chosen) == ["rx_cmp_trim", "rx_comparator"]
    with pytest.raises(SystemExit):
        crossed.jobs(["nokit"])


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_parse_known_answer():
    found = crossed.parse_figures("dac_range_pos_mv = 106.465\nq0 = 3.0969e-09\n\n")
    assert found == {"dac_range_pos_mv": 106.465, "q0": 3.0969e-09}


@pytest.mark.parametrize("line", ["dac_range_pos_mv = nan", "dac_range_pos_mv = 1.2.3",
                                  "dac_range_pos_mv 106", "error: ngspice aborted"])
def test_parse_garbled_fails(line):
    with pytest.raises(crossed.ResultError):
        crossed.parse_figures(f"dac_step_max_mv = 1\n{line}\n")


def test_load_missing_and_garbled(tmp_path):
    with pytest.raises(crossed.ResultError):
        crossed.load(tmp_path / "result.json")
    path = tmp_path / "result.json"
    path.write_text("{\"deck\": \"rx_margin_dac\"")
    with pytest.raises(crossed.ResultError):
        crossed.load(path)
    path.write_text(json.dumps({"deck": "rx_margin_dac", "crossing": "ff_hot_lv",
                                "returncode": 0, "stdout": "dac_step_max_mv = 1\n"}))
    with pytest.raises(crossed.ResultError):
        crossed.load(path)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_dac_known_answer():
    verdict = crossed.judge(record("rx_margin_dac", case("rx_margin_dac")))
    assert verdict.faults == [] and verdict.missed == []
    assert "range 106.5 mV" in verdict.figures


@pytest.mark.parametrize("positive, negative", [(74.0, 106.0), (106.0, 74.0)])
def test_dac_range_takes_smaller_sign(positive, negative):
    text = replace(case("rx_margin_dac"), "dac_range_pos_mv", positive)
    text = replace(text, "dac_range_neg_mv", negative)
    verdict = crossed.judge(record("rx_margin_dac", text))
    assert verdict.missed == ["dac_range (74.0 mV)"]


def test_dac_step_and_monotonic_rows():
    text = replace(case("rx_margin_dac"), "dac_step_max_mv", 4.0)
    text = replace(text, "dac_monotonic", 0)
    missed = crossed.judge(record("rx_margin_dac", text)).missed
    assert missed == ["dac_step (4.00 mV)", "dac_monotonic (not monotonic)"]


def test_clock_front_known_answer():
    verdict = crossed.judge(record("clock_front", case("clock_front")))
    assert verdict.faults == []
    assert "ck4 quadrature 0.27 ps" in verdict.figures


def test_clock_front_halved_clock_fails():
    text = replace(case("clock_front"), "ck2_period_ps", 250.0)
    assert crossed.judge(record("clock_front", text)).faults == ["ck2 period 250.0 ps"]


def test_clock_front_swapped_detector_fails():
    text = replace(case("clock_front"), "duty_code0", 0.66)
    text = replace(text, "duty_code15", 0.0)
    faults = crossed.judge(record("clock_front", text)).faults
    assert len(faults) == 2 and all("duty detector" in fault for fault in faults)


@pytest.mark.parametrize("change, missed", [(0.4, 0), (-0.4, 0), (2.5, 1), (-2.5, 1)])
def test_ctle_local_row_either_sign(change, missed):
    text = (f"local_gain_change_pct = {change}\nfar_swing_local0_mv = 60\n"
            "echo_pp_mv = 3\n")
    verdict = crossed.judge(record("ctle_local", text))
    assert len(verdict.missed) == missed


def test_serializer_errors_fail():
    text = "".join(f"setup_stream{stream} = 100\nhold_stream{stream} = {80 - stream}\n"
                   for stream in range(4))
    text += "".join(f"setup_streamlate{late}_{stream} = 90\nhold_streamlate{late}_{stream} = 70\n"
                    for late in (5, 6) for stream in range(4))
    text += "bit_errors = 2\nbits_checked = 64\ntxd_jitter_pp_ps = 5\n"
    text += "late5_errors = 0\nlate5_checked = 59\nlate6_errors = 3\nlate6_checked = 58\n"
    verdict = crossed.judge(record("tx_serializer", text))
    assert verdict.faults == ["2 bit errors", "3 txlate6 bit errors"]
    assert "setup/hold 100.0/77.0 ps" in verdict.figures


def test_serializer_late_hold_fails_on_either_output():
    text = "".join(f"setup_stream{stream} = 100\nhold_stream{stream} = 80\n" for stream in range(4))
    text += "".join(f"setup_streamlate{late}_{stream} = 90\nhold_streamlate{late}_{stream} = "
                    f"{-4 if (late, stream) == (5, 2) else 70}\n"
                    for late in (5, 6) for stream in range(4))
    text += "bit_errors = 0\nbits_checked = 64\ntxd_jitter_pp_ps = 5\n"
    text += "late5_errors = 0\nlate5_checked = 59\nlate6_errors = 0\nlate6_checked = 58\n"
    verdict = crossed.judge(record("tx_serializer", text))
    assert verdict.faults == ["txlate5 setup 90.0 ps, hold -4.0 ps"]
    verdict = crossed.judge(record("tx_serializer", text.replace("late5_checked = 59", "late5_checked = 6")))
    assert "6 txlate5 bits checked" in verdict.faults
    verdict = crossed.judge(record("tx_serializer", text.replace("late6_errors = 0\n", "")))
    assert verdict.faults[-1] == "no figure late6_errors" and not verdict.judged


def test_missing_figure_fails():
    text = "\n".join(line for line in case("rx_margin_dac").splitlines()
                     if not line.startswith("dac_monotonic"))
    verdict = crossed.judge(record("rx_margin_dac", text))
    assert verdict.faults == ["no figure dac_monotonic"]
    assert not verdict.judged


def test_failed_run_fails():
    verdict = crossed.judge(record("rx_margin_dac", "", returncode=1,
                                   stderr="error: ngspice reported 'timestep too small'"))
    assert verdict.faults and verdict.faults[0].startswith("run failed")
    assert not verdict.judged


def test_summary_counts_runs_without_result(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    where = tmp_path / "rx_margin_dac" / "ff_hot_lv"
    where.mkdir(parents=True)
    (where / "result.json").write_text(json.dumps(record("rx_margin_dac", case("rx_margin_dac"))))
    table, unreadable = crossed.summary(["dac"], ["ff_hot_lv", "tt_rc_low"])
    assert unreadable == 1
    assert "| dac | rx_margin_dac | ff_hot_lv | range 106.5 mV" in table
    assert "| tt_rc_low | no result" in table
