# ----------------------------------------------------------------------------
# test_rotator_bench.py : one-turn rotator figures over outputs and seeds
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import quadrature  # noqa: E402
import rotator  # noqa: E402
from gemtwin import spice  # noqa: E402

PS = 1e-12
CASES = ROOT / "tests" / "cases"
TWO_TURNS = CASES / "rotator_two_turn_seed4_ss_hot.csv"

# The first turn's steps just after the lead-in differ most from the second
# turn's, by up to 0.071 ps, since code 0 was held two windows there.
STEP_TOLERANCE     = 0.1 * PS
POSITION_TOLERANCE = 0.2 * PS


def sweep_edges(step_ps=2.0, windows=65, start=3e-9):
    """Last edges of every phase in each code window, delays growing by step_ps."""
    window = 1.5 * 250 * PS + 250 * PS / 128
    ends = start + (np.arange(windows) + 1) * window
    delay = np.arange(windows) * step_ps * PS
    edges = {}
    for quarter, name in enumerate(quadrature.PHASES):
        offset = 100 * PS + delay + quarter * 62.5 * PS
        edges[name] = np.floor((ends - offset) / (250 * PS)) * 250 * PS + offset
    return edges


def figures(edges):
    return rotator.turn_figures(edges)


def spliced_steps(edges, first="rck_0", second="rck_180"):
    """One output's turn followed by the opposite one's, the splice that the
    bench avoids."""
    sequence = np.concatenate([edges[first][:64], edges[second][:64], edges[first][:1]])
    return np.diff(quadrature.delays(sequence))


# ----------------------------------------------------------------------------
# One turn
# ----------------------------------------------------------------------------

def test_turn_and_wrap_codes():
    assert rotator.turn_codes() == list(range(65))
    two = rotator.turn_codes(2)
    assert len(two) == 129 and two[-1] == 0 and two[:128] == list(range(128))


def test_even_steps():
    found = figures(sweep_edges(1.953125))
    assert found["step_max_ps"] == pytest.approx(1.953125, abs=1e-6)
    assert found["step_min_ps"] == pytest.approx(1.953125, abs=1e-6)
    assert found["monotonic"] == 1
    assert found["codes"] == 128
    assert found["quarter_max_ps"] == pytest.approx(0.0, abs=1e-6)


def test_steps_cover_every_code_once():
    edges = sweep_edges()
    good = rotator.ordered_codes(edges)
    steps, entered = rotator.output_steps(edges["rck_90"], good)
    assert steps.size == 128
    assert sorted(entered) == list(range(128))
    # both seams take the step into the wrap window
    assert list(entered[[63, 127]]) == [64, 0]


def test_doubled_step_on_one_phase():
    edges = sweep_edges()
    edges["rck_270"][40:] += 2 * PS
    found = figures(edges)
    assert found["step_max_ps"] == pytest.approx(4.0, abs=1e-6)
    assert (found["worst_phase"], found["worst_code"]) == (270, 40)


def test_worst_phase_in_both_orders():
    edges = sweep_edges()
    edges["rck_0"][10:] += 1.5 * PS
    edges["rck_90"][50:] += 2.5 * PS
    first = figures(edges)
    assert first["step_max_ps"] == pytest.approx(4.5, abs=1e-6)
    assert (first["worst_phase"], first["worst_code"]) == (90, 50)
    edges = sweep_edges()
    edges["rck_0"][10:] += 2.5 * PS
    edges["rck_90"][50:] += 1.5 * PS
    second = figures(edges)
    assert second["step_max_ps"] == pytest.approx(4.5, abs=1e-6)
    assert (second["worst_phase"], second["worst_code"]) == (0, 10)


def test_wrap_step_is_judged_at_both_seams():
    edges = sweep_edges()
    edges["rck_180"][64] += 1.2 * PS
    found = figures(edges)
    assert found["step_max_ps"] == pytest.approx(3.2, abs=1e-6)
    assert (found["worst_phase"], found["worst_code"]) == (180, 64)
    steps, entered = rotator.output_steps(edges["rck_180"], rotator.ordered_codes(edges))
    assert steps[list(entered).index(0)] == pytest.approx(3.2 * PS, abs=1e-18)


def test_backward_step_is_not_monotonic():
    edges = sweep_edges()
    edges["rck_180"][32:] -= 2.5 * PS
    found = figures(edges)
    assert found["monotonic"] == 0
    assert found["step_min_ps"] == pytest.approx(-0.5, abs=1e-6)
    assert found["step_max_ps"] == pytest.approx(2.0, abs=1e-6)


def test_backward_wrap_is_not_monotonic():
    edges = sweep_edges()
    edges["rck_0"][64] -= 2.5 * PS
    found = figures(edges)
    assert found["monotonic"] == 0
    assert found["step_min_ps"] == pytest.approx(-0.5, abs=1e-6)


def test_steps_across_the_fold():
    # edges a whole rck period late are the same phase
    edges = sweep_edges()
    for name in quadrature.PHASES:
        edges[name][::3] += 250 * PS
    found = figures(edges)
    assert found["step_max_ps"] == pytest.approx(2.0, abs=1e-6)
    assert found["monotonic"] == 1


def test_quarter_error():
    edges = sweep_edges()
    edges["rck_90"][5] += 3 * PS
    found = figures(edges)
    assert found["quarter_max_ps"] == pytest.approx(3.0, abs=1e-6)


def test_quadrature_error_leaves_no_seam_step():
    # rck_180 0.8 ps late on every code: a splice steps 0.8 ps wrong at both seams
    even = 250 / 128
    edges = sweep_edges(even)
    edges["rck_180"] += 0.8 * PS
    spliced = spliced_steps(edges)
    assert spliced[[63, 127]] / PS == pytest.approx([even + 0.8, even - 0.8], abs=1e-6)
    found = figures(edges)
    assert found["step_max_ps"] == pytest.approx(even, abs=1e-6)
    assert found["step_min_ps"] == pytest.approx(even, abs=1e-6)
    assert found["quarter_max_ps"] == pytest.approx(0.8, abs=1e-6)


# ----------------------------------------------------------------------------
# Lost and missing edges
# ----------------------------------------------------------------------------

def test_lost_edge_counts_both_turns_and_joins_the_gap():
    edges = sweep_edges()
    edges["rck_90"][20] = np.nan
    found = figures(edges)
    assert found["codes"] == 126
    assert found["monotonic"] == 0
    assert found["step_max_ps"] == pytest.approx(4.0, abs=1e-6)


def test_lost_wrap_window_drops_both_seams():
    edges = sweep_edges()
    edges["rck_0"][-1] = np.nan
    found = figures(edges)
    assert found["codes"] == 126
    assert found["monotonic"] == 0


def test_swapped_phases_are_out_of_order():
    edges = sweep_edges()
    edges["rck_90"][30:34], edges["rck_270"][30:34] = (edges["rck_270"][30:34].copy(),
                                                       edges["rck_90"][30:34].copy())
    assert figures(edges)["codes"] == 120


def test_missing_phase_fails():
    edges = sweep_edges()
    del edges["rck_180"]
    with pytest.raises(quadrature.MeasureError):
        figures(edges)


def test_short_phase_fails():
    edges = sweep_edges()
    edges["rck_0"] = edges["rck_0"][:-1]
    with pytest.raises(quadrature.MeasureError):
        figures(edges)


@pytest.mark.parametrize("windows", [64, 129])
def test_other_than_one_turn_and_wrap_fails(windows):
    with pytest.raises(quadrature.MeasureError):
        figures(sweep_edges(windows=windows))


def test_dead_clock_fails():
    edges = sweep_edges()
    edges["rck_270"][:] = np.nan
    with pytest.raises(quadrature.MeasureError):
        figures(edges)


# ----------------------------------------------------------------------------
# One turn against two, simulated
# ----------------------------------------------------------------------------

def test_one_turn_reproduces_the_second_turn():
    code_list, edges = rotator.read_edges(TWO_TURNS)
    assert code_list == rotator.turn_codes(2)
    good = rotator.ordered_codes(edges)
    assert good.all()
    first = {name: values[:65] for name, values in edges.items()}
    derived = rotator.turn_figures(first)
    for name in quadrature.PHASES:
        measured = np.diff(quadrature.delays(edges[name]))
        steps, entered = rotator.output_steps(first[name], good[:65])
        # entered code c is step c - 1 of the two-turn sweep
        assert np.max(np.abs(steps - measured[(entered - 1) % 128])) < STEP_TOLERANCE
        turn = quadrature.delays(edges[name][:64])
        later = quadrature.delays(edges[name][64:128])
        shift = (later - turn - rotator.TURN + 125 * PS) % (250 * PS) - 125 * PS
        assert np.max(np.abs(shift)) < POSITION_TOLERANCE
    whole = np.concatenate([np.diff(quadrature.delays(edges[name])) for name in quadrature.PHASES])
    assert derived["step_max_ps"] == pytest.approx(whole.max() / PS, abs=STEP_TOLERANCE / PS)
    assert derived["monotonic"] == int(whole.min() > 0)
    assert derived["codes"] == 128


def test_simulated_splice_misses_the_second_turn():
    _, edges = rotator.read_edges(TWO_TURNS)
    measured = np.diff(quadrature.delays(edges["rck_90"]))[[63, 127]]
    spliced = spliced_steps(edges, "rck_90", "rck_270")[[63, 127]]
    assert np.abs(spliced - measured).max() > 3 * STEP_TOLERANCE


def test_edge_table_round_trip(tmp_path):
    edges = sweep_edges()
    table = tmp_path / "edges.csv"
    rotator.write_edges(table, edges, rotator.turn_codes(), ["made here"])
    code_list, found = rotator.read_edges(table)
    assert code_list == rotator.turn_codes()
    for name in quadrature.PHASES:
        assert found[name] == pytest.approx(edges[name], abs=1e-16)


@pytest.mark.parametrize("damage", ["garbled", "header", "skipped", "missing"])
def test_damaged_edge_table_fails(tmp_path, damage):
    table = tmp_path / "edges.csv"
    rotator.write_edges(table, sweep_edges(), rotator.turn_codes(), ["made here"])
    lines = table.read_text().splitlines()
    if damage == "garbled":
        lines[5] = lines[5].replace(",", ";", 2)
    elif damage == "header":
        lines[1] = "window,code,rck_0,rck_90,rck_270,rck_180"
    elif damage == "skipped":
        del lines[10]
    table.write_text("\n".join(lines) + "\n")
    if damage == "missing":
        table.unlink()
    with pytest.raises(quadrature.MeasureError):
        rotator.read_edges(table)


# ----------------------------------------------------------------------------
# Worst over runs
# ----------------------------------------------------------------------------

def run(step, monotonic=1, codes=128, quarter=1.0, phase=0, code=5):
    return {"step_max_ps": step, "step_min_ps": 1.0, "monotonic": monotonic, "codes": codes,
            "quarter_max_ps": quarter, "worst_phase": phase, "worst_code": code}


def test_worst_run_in_both_orders():
    first = rotator.worst({"nominal": run(2.2), "seed1": run(3.4, phase=90, code=77),
                           "seed2": run(2.9, monotonic=0, codes=126, quarter=9.0)})
    second = rotator.worst({"seed2": run(2.9, monotonic=0, codes=126, quarter=9.0),
                            "seed1": run(3.4, phase=90, code=77), "nominal": run(2.2)})
    for found in (first, second):
        assert found["step_max_ps"] == pytest.approx(3.4)
        assert (found["worst_seed"], found["worst_phase"], found["worst_code"]) == (1, 90, 77)
        assert found["monotonic"] == 0
        assert found["codes"] == 126
        assert found["quarter_max_ps"] == pytest.approx(9.0)
        assert found["seeds"] == 2


def test_nominal_worst_and_seed_count():
    found = rotator.worst({"nominal": run(2.6), **{f"seed{n}": run(2.1) for n in (1, 2, 3, 4)}})
    assert found["worst_seed"] == 0
    assert found["seeds"] == 4


def test_no_runs_fail():
    with pytest.raises(quadrature.MeasureError):
        rotator.worst({})


# ----------------------------------------------------------------------------
# Bench parts and failures
# ----------------------------------------------------------------------------

def test_deck_method_and_sine_clock():
    text = rotator.deck_text()
    assert f"method={rotator.METHOD}" in text
    assert "pulse(" not in text.lower()
    lines = [line for line in text.splitlines() if line.lower().startswith("bclk")]
    assert [line.split()[:3] for line in lines] == [["bclkp", "sourcep", "0"], ["bclkn", "sourcen", "0"]]
    assert "v=0.35+0.48*sin(" in lines[0] and "v=0.35-0.48*sin(" in lines[1]
    assert all("(time-7.5e-12)" in line for line in lines)
    assert quadrature.deck_text() == quadrature.DECK.read_text()


def test_deck_with_the_tx_divider_load():
    text = rotator.deck_text()
    names = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert "xtxdiv" not in names and not any(name.startswith("ctx") and name[3:4].isdigit() for name in names)
    assert "ctxinp d8p 0 0.35f" in text and "ctxinn d8n 0 0.35f" in text
    assert "xrxdiv" in names and "xrot" in names
    wrdata = [line for line in text.splitlines() if line.startswith("wrdata")]
    assert wrdata == ["wrdata rotator.txt v(rck_0) v(rck_90) v(rck_180) v(rck_270)"]


PLAIN = ("title\nvclkp sourcep 0 dc 0\nvclkn sourcen 0 dc 0\n"
         "xtxdiv d8p d8n ck4_0 ck4_90 ck4_180 ck4_270 ck2 vdd_tx 0 clk_divider\n"
         "ctx0 ck4_0 0 8f\nctx90 ck4_90 0 8f\nctx180 ck4_180 0 8f\nctx270 ck4_270 0 8f\nctx2 ck2 0 10f\n"
         ".options klu method=gear\n.control\nrun\nwrdata rotator.txt v(rck_0)\n.endc\n.end\n")


@pytest.mark.parametrize("change", [("vclkn sourcen 0 dc 0\n", ""),
                                    ("vclkp sourcep 0 dc 0\n", "vclkp sourcep 0 dc 0\n" * 2),
                                    ("ctx2 ck2 0 10f\n", ""),
                                    ("xtxdiv", "xtx"),
                                    ("wrdata rotator.txt v(rck_0)\n", "")])
def test_deck_without_its_lines_once_fails(tmp_path, monkeypatch, change):
    deck = tmp_path / "plain.cir"
    deck.write_text(PLAIN)
    monkeypatch.setattr(quadrature, "DECK", deck)
    assert "bclkn sourcen 0" in rotator.deck_text()
    deck.write_text(PLAIN.replace(*change))
    with pytest.raises(quadrature.MeasureError):
        rotator.deck_text()


def test_sine_clock_at_the_pulse_crossings():
    # the pulse pair's fundamental rises through 0.35 V half an edge after 0
    line = rotator.clock_line("vclkp sourcep 0 pulse(0 0.7 0 15p 15p 47.5p 125p)\n", 1)
    assert rotator.CLOCK_DELAY == pytest.approx(7.5 * PS)
    assert line.startswith("bclkp sourcep 0 v=0.35+")


def test_judged_corners():
    assert rotator.judged_corners() == {"ss_hot", "ss_cold"}
    # a row without corners holds at every corner; other benches' rows do not count
    assert rotator.judged_corners(CASES / "rotator_limits.toml") == {"tt", "ss_hot", "ff_cold"}


def test_limits_without_rotator_rows_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nfigure = "quadrature.error_max_ps"\n')
    with pytest.raises(quadrature.MeasureError):
        rotator.judged_corners(limits)


@pytest.mark.parametrize("unset", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_bench_without_signoff_input_fails(unset, monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.setenv(name, str(tmp_path / "input.sp"))
    monkeypatch.delenv(unset)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rotator.bench() == 1
    assert "rotator failed: SIGNOFF_HEADER and SIGNOFF_NETLIST" in capsys.readouterr().err


def signoff_input(monkeypatch, tmp_path, corner="ss_hot"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)


def test_bench_with_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    def broken(*args, **kwargs):
        raise spice.SimulationError("ngspice reported 'timestep too small'")

    signoff_input(monkeypatch, tmp_path)
    monkeypatch.setattr(rotator, "simulate", broken)
    assert rotator.bench() == 1
    captured = capsys.readouterr()
    assert "timestep too small" in captured.err
    assert "step_max_ps" not in captured.out


def test_sweep_runs_one_turn_and_the_wrap_after_a_lead_in(monkeypatch, tmp_path):
    seen = {}

    def run(deck, folder):
        seen["deck"] = deck
        return {}

    def read_table(path, columns):
        text = (Path(path).parent / "sequence.spice").read_text()
        seen["sequence"] = text
        time = np.arange(0, 30e-9, 0.5e-12)
        table = {"time": time}
        for quarter, name in enumerate(quadrature.PHASES):
            table[f"v({name})"] = 0.35 + 0.35 * np.sin(2 * np.pi * (time / (250 * PS) - quarter / 4))
        return table

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(rotator, "read_table", read_table)
    code_list, edges = rotator.sweep(tmp_path / "seed3", "ss_hot", None, None, 3)
    assert code_list == list(range(65))
    assert seen["sequence"].splitlines()[0] == "* code sequence 0 " + " ".join(map(str, range(65)))
    assert seen["sequence"].rstrip().endswith(f" 0 {rotator.MAX_STEP * 1e12:g}p uic")
    assert "delvtrand" in (tmp_path / "seed3" / "cells.spice").read_text()
    assert "bclkp" in seen["deck"]
    assert all(edges[name].size == 65 and np.all(np.isfinite(edges[name])) for name in quadrature.PHASES)


def test_bench_runs_the_seeds_only_where_judged(monkeypatch, tmp_path, capsys):
    called = []

    def sweep(folder, corner, header, netlist, seed):
        called.append(seed)
        return rotator.turn_codes(), sweep_edges(2.0)

    signoff_input(monkeypatch, tmp_path, "tt")
    monkeypatch.setattr(rotator, "sweep", sweep)
    assert rotator.bench() == 0
    assert called == [None]
    assert "seeds = 0" in capsys.readouterr().out
    called.clear()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert rotator.bench() == 0
    assert called == [None, 1, 2, 3, 4]


def test_bench_prints_worst_runs_and_cpu(monkeypatch, tmp_path, capsys):
    steps = {None: 2.0, 1: 2.5, 2: 2.0, 3: 3.5, 4: 2.0}

    def sweep(folder, corner, header, netlist, seed):
        edges = sweep_edges(2.0)
        edges["rck_180"][50:] += (steps[seed] - 2.0) * PS
        return rotator.turn_codes(), edges

    signoff_input(monkeypatch, tmp_path)
    monkeypatch.setattr(rotator, "sweep", sweep)
    assert rotator.bench() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_max_ps"]) == pytest.approx(3.5)
    assert float(printed["worst_seed"]) == 3
    assert float(printed["worst_code"]) == 50
    assert float(printed["seeds"]) == 4
    assert float(printed["codes"]) == 128
    assert float(printed["monotonic"]) == 1
    assert float(printed["seed1_step_max_ps"]) == pytest.approx(2.5)
    assert float(printed["nominal_step_max_ps"]) == pytest.approx(2.0)
    assert float(printed["bench_cpu_s"]) >= 0
