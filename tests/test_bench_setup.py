# ----------------------------------------------------------------------------
# test_bench_setup.py : start and end of the seeded command benches
# ----------------------------------------------------------------------------
import pytest

from gemtwin import bench


@pytest.fixture
def clean(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def test_signoff_environment_wins(clean, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_DIR", str(clean / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(clean / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(clean / "cells.spice"))
    corner, folder, header, netlist, count = bench.seeded_setup("duty", "test", 4, ["--corner", "tt"])
    assert (corner, count) == ("ss_hot", 4)
    assert folder == (clean / "run").resolve()
    assert header.endswith("header.spice") and netlist.endswith("cells.spice")


def test_own_run_folder_without_signoff(clean):
    corner, folder, header, netlist, count = bench.seeded_setup("duty", "test", 4, ["--seeds", "2"])
    assert (corner, count, header, netlist) == ("tt", 2, None, None)
    assert folder.parts[-2:] == ("duty", "tt")


def test_header_without_netlist_fails(clean, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(clean / "header.spice"))
    with pytest.raises(bench.InputError):
        bench.seeded_setup("duty", "test", 4, [])


@pytest.mark.parametrize("seeds", ["0", "5"])
def test_seed_count_out_of_range_fails(clean, seeds):
    with pytest.raises(bench.InputError):
        bench.seeded_setup("duty", "test", 4, ["--seeds", seeds])


def test_figures_and_cpu_are_printed(capsys):
    bench.print_figures({"duty_error_max_ps": 0.5144, "seeds": 4})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["duty_error_max_ps = 0.5144", "seeds = 4"]
    assert lines[2].startswith("bench_cpu_s = ")
    assert float(lines[2].split("=")[1]) >= 0
