# ----------------------------------------------------------------------------
# test_rotator_bench.py : rotator sweep figures over phases and seeds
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
CODES = quadrature.sweep_codes()


def sweep_edges(step_ps=2.0, codes=CODES, start=3e-9):
    """Last edges of every phase in each code window, delays growing by step_ps."""
    window = 1.5 * 250 * PS + 250 * PS / 128
    ends = start + (np.arange(len(codes)) + 1) * window
    delay = np.arange(len(codes)) * step_ps * PS
    edges = {}
    for quarter, name in enumerate(quadrature.PHASES):
        offset = 100 * PS + delay + quarter * 62.5 * PS
        edges[name] = np.floor((ends - offset) / (250 * PS)) * 250 * PS + offset
    return edges


def figures(edges):
    return rotator.run_figures(edges, CODES)


# ----------------------------------------------------------------------------
# One sweep
# ----------------------------------------------------------------------------

def test_even_steps():
    found = figures(sweep_edges(1.953125))
    assert found["step_max_ps"] == pytest.approx(1.953125, abs=1e-6)
    assert found["step_min_ps"] == pytest.approx(1.953125, abs=1e-6)
    assert found["monotonic"] == 1
    assert found["codes"] == 128
    assert found["quarter_max_ps"] == pytest.approx(0.0, abs=1e-6)


def test_doubled_step_on_one_phase():
    edges = sweep_edges()
    edges["rck_270"][40:] += 2 * PS
    found = figures(edges)
    assert found["step_max_ps"] == pytest.approx(4.0, abs=1e-6)
    assert (found["worst_phase"], found["worst_code"]) == (270, 40)


def test_worst_phase_in_both_orders():
    edges = sweep_edges()
    edges["rck_0"][10:] += 1.5 * PS
    edges["rck_90"][90:] += 2.5 * PS
    first = figures(edges)
    assert first["step_max_ps"] == pytest.approx(4.5, abs=1e-6)
    assert (first["worst_phase"], first["worst_code"]) == (90, 90)
    edges = sweep_edges()
    edges["rck_0"][10:] += 2.5 * PS
    edges["rck_90"][90:] += 1.5 * PS
    second = figures(edges)
    assert second["step_max_ps"] == pytest.approx(4.5, abs=1e-6)
    assert (second["worst_phase"], second["worst_code"]) == (0, 10)


def test_backward_step_is_not_monotonic():
    edges = sweep_edges()
    edges["rck_180"][64:] -= 2.5 * PS
    found = figures(edges)
    assert found["monotonic"] == 0
    assert found["step_min_ps"] == pytest.approx(-0.5, abs=1e-6)
    assert found["step_max_ps"] == pytest.approx(2.0, abs=1e-6)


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


# ----------------------------------------------------------------------------
# Lost and missing edges
# ----------------------------------------------------------------------------

def test_lost_edge_counts_and_joins_the_gap():
    edges = sweep_edges()
    edges["rck_90"][20] = np.nan
    found = figures(edges)
    assert found["codes"] == 127
    assert found["monotonic"] == 0
    assert found["step_max_ps"] == pytest.approx(4.0, abs=1e-6)


def test_lost_wrap_window_drops_code_zero():
    edges = sweep_edges()
    edges["rck_0"][-1] = np.nan
    assert figures(edges)["codes"] == 127


def test_swapped_phases_are_out_of_order():
    edges = sweep_edges()
    edges["rck_90"][30:34], edges["rck_270"][30:34] = (edges["rck_270"][30:34].copy(),
                                                       edges["rck_90"][30:34].copy())
    assert figures(edges)["codes"] == 124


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


def test_dead_clock_fails():
    edges = sweep_edges()
    edges["rck_270"][:] = np.nan
    with pytest.raises(quadrature.MeasureError):
        figures(edges)


def test_window_without_edge_holds_the_mark():
    found = quadrature.last_edges(np.array([1.1e-9]), np.array([1.0e-9, 2.0e-9]), 1e-9,
                                  missing=np.nan)
    assert found[0] == pytest.approx(1.1e-9)
    assert np.isnan(found[1])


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

def test_trapezoidal_deck():
    text = quadrature.deck_text(rotator.METHOD)
    assert "method=trap" in text and "method=gear" not in text
    assert quadrature.deck_text() == quadrature.DECK.read_text()


def test_deck_without_method_fails(tmp_path, monkeypatch):
    deck = tmp_path / "plain.cir"
    deck.write_text("title\n.options klu\n.end\n")
    monkeypatch.setattr(quadrature, "DECK", deck)
    with pytest.raises(quadrature.MeasureError):
        quadrature.deck_text("trap")


def test_sweep_sequence_holds_every_code_and_the_wrap():
    assert CODES[0] == CODES[-1] == 0 and sorted(set(CODES)) == list(range(128))
    text, _ = quadrature.sequence_text(CODES[:3], quadrature.SWEEP_CYCLES, 0.7, rotator.MAX_STEP)
    assert text.splitlines()[-1].endswith(" 0 2p uic")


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


def test_bench_with_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    def broken(*args, **kwargs):
        raise spice.SimulationError("ngspice reported 'timestep too small'")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setattr(quadrature, "simulate", broken)
    assert rotator.bench() == 1
    captured = capsys.readouterr()
    assert "timestep too small" in captured.err
    assert "step_max_ps" not in captured.out


def test_sweep_drops_the_lead_in_window(monkeypatch):
    seen = {}

    def simulate(folder, code_list, cycles, corner, header, netlist, seed, **options):
        seen["codes"], seen["seed"], seen["options"] = code_list, seed, options
        return None, np.arange(len(code_list)) * 1e-9, 0.4e-9, 0.7

    def phase_edges(table, starts, step, vdd, missing):
        seen["windows"] = len(starts)
        assert starts[0] == pytest.approx(1e-9) and np.isnan(missing)
        return sweep_edges()

    monkeypatch.setattr(quadrature, "simulate", simulate)
    monkeypatch.setattr(quadrature, "phase_edges", phase_edges)
    found = rotator.sweep("folder", "ss_hot", "header", "netlist", 3)
    assert seen["codes"][:3] == [0, 0, 1] and len(seen["codes"]) == 130
    assert seen["windows"] == 129 and seen["seed"] == 3
    assert seen["options"] == {"max_step": 2e-12, "method": "trap"}
    assert found["codes"] == 128


def test_bench_runs_the_seeds_only_where_judged(monkeypatch, tmp_path, capsys):
    called = []

    def sweep(folder, corner, header, netlist, seed):
        called.append(seed)
        return rotator.run_figures(sweep_edges(2.0), CODES)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setattr(rotator, "sweep", sweep)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert rotator.bench() == 0
    assert called == [None]
    assert "seeds = 0" in capsys.readouterr().out
    called.clear()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert rotator.bench() == 0
    assert called == [None, 1, 2, 3, 4]


def test_bench_prints_worst_and_runs(monkeypatch, tmp_path, capsys):
    steps = {None: 2.0, 1: 2.5, 2: 2.0, 3: 3.5, 4: 2.0}

    def sweep(folder, corner, header, netlist, seed):
        edges = sweep_edges(2.0)
        edges["rck_180"][50:] += (steps[seed] - 2.0) * PS
        return rotator.run_figures(edges, CODES)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setattr(rotator, "sweep", sweep)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert rotator.bench() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_max_ps"]) == pytest.approx(3.5)
    assert float(printed["worst_seed"]) == 3
    assert float(printed["seeds"]) == 4
    assert float(printed["codes"]) == 128
    assert float(printed["seed1_step_max_ps"]) == pytest.approx(2.5)
    assert float(printed["nominal_step_max_ps"]) == pytest.approx(2.0)
