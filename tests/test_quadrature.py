# ----------------------------------------------------------------------------
# test_quadrature.py : rotator step and quadrature measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import quadrature  # noqa: E402
from gemtwin.waveform import WaveformError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


def phase_edges(offsets_ps, codes=4, start=3e-9):
    """Edges of rck_0..270 per code, each phase off its quarter by offsets_ps."""
    base = start + np.arange(codes) * 252e-12 + 40e-12
    return {name: base + (quarter * 62.5 + offsets_ps[quarter]) * PS
            for quarter, name in enumerate(quadrature.PHASES)}


# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

def test_known_offsets():
    errors = quadrature.quadrature_errors(phase_edges([0.0, 1.5, -2.0, 0.25]))
    assert errors["rck_90"] == pytest.approx(np.full(4, 1.5 * PS), abs=1e-16)
    assert errors["rck_180"] == pytest.approx(np.full(4, -2.0 * PS), abs=1e-16)
    worst, where = quadrature.worst_error(errors)
    assert worst == pytest.approx(2.0 * PS, abs=1e-16)
    assert where[0] == "rck_180"


def test_common_shift_is_no_error():
    errors = quadrature.quadrature_errors(phase_edges([7.0, 7.0, 7.0, 7.0]))
    worst, _ = quadrature.worst_error(errors)
    assert worst < 1e-16


def test_edges_a_period_apart_fold():
    edges = phase_edges([0.0, 0.5, 0.0, 0.0])
    edges["rck_90"] = edges["rck_90"] - 250 * PS
    errors = quadrature.quadrature_errors(edges)
    assert errors["rck_90"] == pytest.approx(np.full(4, 0.5 * PS), abs=1e-16)


def test_swapped_phases_fail():
    edges = phase_edges([0.0, 0.0, 0.0, 0.0])
    edges["rck_90"], edges["rck_270"] = edges["rck_270"], edges["rck_90"]
    worst, _ = quadrature.worst_error(quadrature.quadrature_errors(edges))
    assert worst == pytest.approx(125 * PS, abs=1e-15)


def test_worst_in_both_orders():
    first = {"rck_90": np.array([1.0, -3.0]) * PS, "rck_180": np.array([2.0]) * PS}
    second = {"rck_180": np.array([2.0]) * PS, "rck_90": np.array([-3.0, 1.0]) * PS}
    assert quadrature.worst_error(first)[0] == pytest.approx(3 * PS)
    assert quadrature.worst_error(second)[0] == pytest.approx(3 * PS)
    later = {"rck_90": np.array([1.0]) * PS, "rck_270": np.array([-4.0]) * PS}
    assert quadrature.worst_error(later) == (pytest.approx(4 * PS), ("rck_270", 0))


def test_missing_phase_fails():
    edges = phase_edges([0.0, 0.0, 0.0, 0.0])
    del edges["rck_270"]
    with pytest.raises(quadrature.MeasureError):
        quadrature.quadrature_errors(edges)


def test_short_phase_fails():
    edges = phase_edges([0.0, 0.0, 0.0, 0.0])
    edges["rck_180"] = edges["rck_180"][:-1]
    with pytest.raises(quadrature.MeasureError):
        quadrature.quadrature_errors(edges)


def test_empty_or_nan_errors_fail():
    with pytest.raises(quadrature.MeasureError):
        quadrature.worst_error({"rck_90": np.array([])})
    with pytest.raises(quadrature.MeasureError):
        quadrature.worst_error({"rck_90": np.array([np.nan])})


# ----------------------------------------------------------------------------
# Code windows and steps
# ----------------------------------------------------------------------------

def test_last_edge_in_each_window():
    edges = np.array([1.0, 1.2, 2.1, 2.6, 3.3]) * 1e-9
    found = quadrature.last_edges(edges, np.array([1.0, 2.0, 3.0]) * 1e-9, 1e-9)
    assert found == pytest.approx(np.array([1.2, 2.6, 3.3]) * 1e-9)


def test_window_without_edge_fails():
    with pytest.raises(quadrature.MeasureError):
        quadrature.last_edges(np.array([1.1e-9]), np.array([1.0e-9, 2.0e-9]), 1e-9)


def test_steps_across_the_period():
    # 2 ps a code, crossing the 250 ps fold twice
    edges = 40e-9 + 240 * PS + np.arange(260) * (250 * PS + 2 * PS)
    figures = quadrature.step_figures(quadrature.delays(edges))
    assert figures["step_max_ps"] == pytest.approx(2.0, abs=1e-6)
    assert figures["step_min_ps"] == pytest.approx(2.0, abs=1e-6)
    assert figures["inl_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["monotonic"] == 1


def test_step_inl_and_monotonic():
    delay = np.array([0.0, 2.0, 6.0, 5.5, 8.0]) * PS
    figures = quadrature.step_figures(delay)
    assert figures["step_max_ps"] == pytest.approx(4.0)
    assert figures["step_min_ps"] == pytest.approx(-0.5)
    assert figures["monotonic"] == 0
    assert figures["inl_ps"] == pytest.approx(2.0)
    assert quadrature.step_figures(delay[::-1] * -1)["step_max_ps"] == pytest.approx(4.0)


def test_too_few_delays_fail():
    with pytest.raises(quadrature.MeasureError):
        quadrature.step_figures(np.array([0.0, 1.0]))


# ----------------------------------------------------------------------------
# Interpolator inputs
# ----------------------------------------------------------------------------

def test_input_spacing_of_known_phases():
    time = np.arange(0, 2e-9, 0.1e-12)
    shifts = np.array([0.0, 32.0, 62.5, 93.75]) * PS
    ramps = [0.35 + 0.2 * np.sin(2 * np.pi * 8e9 * (time - shift)) for shift in shifts]
    spacing = quadrature.input_spacing(time, ramps, 0.5e-9, 2e-9, 0.35)
    assert spacing * 1e12 == pytest.approx([32.0, 30.5, 31.25, 31.25], abs=0.01)


def test_input_without_edges_fails():
    time = np.arange(0, 1e-9, 1e-12)
    flat = [np.full(time.size, 0.1)] * 4
    with pytest.raises(quadrature.MeasureError):
        quadrature.input_spacing(time, flat, 0.0, 1e-9, 0.35)


# ----------------------------------------------------------------------------
# Deck parts and bench failures
# ----------------------------------------------------------------------------

def test_select_loads_after_the_thermometer():
    text, step = quadrature.sequence_text([15, 16], 1, 0.7)
    sela = next(line for line in text.splitlines() if line.startswith("vcode_sela"))
    therm15 = next(line for line in text.splitlines() if line.startswith("vcode_therm15 "))
    first_edge = lambda line: float(line.split("pwl(")[1].split()[2].rstrip("p"))  # noqa: E731
    assert first_edge(sela) - first_edge(therm15) == pytest.approx(quadrature.SELECT_LAG * 1e12)
    assert step == pytest.approx(250e-12 + 250e-12 / 128)


def test_mismatch_touches_only_the_rotator():
    cells = (CASES / "quadrature_cells.sp").read_text()
    first = quadrature.mismatch(cells, 3)
    assert first == quadrature.mismatch(cells, 3)
    assert first != quadrature.mismatch(cells, 4)
    lines = {line.split()[0]: line for line in first.splitlines() if line.strip()}
    assert "delvtrand" in lines["nslice"] and "delvtrand" in lines["nwide"]
    assert "delvtrand" not in lines["nother"]
    assert "$ 4 fins: slice" in lines["nslice"]


def test_mismatch_sigma_scales_with_fins():
    cells = "\n".join([".subckt clk_rotator a b"]
                      + [f"nd{index} a b a a nmos_lvt l=20n nfin=16" for index in range(4000)]
                      + [".ends clk_rotator"])
    shifts = [float(line.split("delvtrand=")[1]) for line in quadrature.mismatch(cells, 1).splitlines()
              if "delvtrand" in line]
    assert np.std(shifts) == pytest.approx(0.025 / 4, rel=0.05)


def test_supply_from_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param res_scale=1.15 vdd = 0.665\n")
    assert quadrature.supply(header) == pytest.approx(0.665)
    header.write_text("* ss_hot\n.temp 125\n")
    with pytest.raises(quadrature.MeasureError):
        quadrature.supply(header)


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError):
        quadrature.read_table(CASES / "quadrature_garbled.txt", ["v(rck_0)"])


def test_bench_without_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert quadrature.bench() == 1
    assert "quadrature failed" in capsys.readouterr().err


def stall_then_finish(monkeypatch, folder, error="doAnalyses: TRAN: Timestep too small; time = 5e-09"):
    """spice.run that stops on the first deck and writes a table on the second."""
    decks = []

    def run(deck, workdir):
        decks.append((deck, (Path(workdir) / "sequence.spice").read_text()))
        if len(decks) == 1:
            (Path(workdir) / "deck.log").write_text("stopped\n")
            raise quadrature.spice.SimulationError(error)
        (Path(workdir) / "rotator.txt").write_text("time v(rck_0)\n0 0\n1e-12 0.7\n2e-12 0.7\n")
        return {}
    monkeypatch.setattr(quadrature.spice, "run", run)
    (folder / "sequence.spice").write_text("* codes\n" + quadrature.transient(5e-9, 2e-12) + "\n")
    return decks


def test_stopped_chain_runs_once_more_with_the_retry_setting(monkeypatch, tmp_path):
    decks = stall_then_finish(monkeypatch, tmp_path)
    table, runs = quadrature.run_chain(tmp_path, ["v(rck_0)"], "trap", ("gear", 1e-12))
    assert runs == 2 and table["v(rck_0)"][-1] == pytest.approx(0.7)
    assert "method=trap" in decks[0][0] and "method=gear" in decks[1][0]
    assert decks[0][1].split()[-2:] == ["2p", "uic"] and decks[1][1].split()[-2:] == ["1p", "uic"]
    assert (tmp_path / "deck_stopped.log").read_text() == "stopped\n"


def test_chain_without_retry_or_with_another_error_fails(monkeypatch, tmp_path):
    stall_then_finish(monkeypatch, tmp_path)
    with pytest.raises(quadrature.spice.SimulationError):
        quadrature.run_chain(tmp_path, ["v(rck_0)"], "trap")
    stall_then_finish(monkeypatch, tmp_path, "ngspice exited with 1")
    with pytest.raises(quadrature.spice.SimulationError):
        quadrature.run_chain(tmp_path, ["v(rck_0)"], "trap", ("gear", 1e-12))
