# ----------------------------------------------------------------------------
# test_spice_header.py : run folder header and its supply
# ----------------------------------------------------------------------------
import pytest

from gemtwin import spice


def test_header_is_copied_written_or_left(tmp_path):
    given = tmp_path / "given.spice"
    given.write_text("* signoff header\n.param vdd = 0.735\n")
    run = tmp_path / "run"
    run.mkdir()
    assert spice.place_header(run, given, "tt").read_text() == given.read_text()
    # the run folder's own header is left as it is
    assert spice.place_header(run, run / "header.spice", "tt").read_text() == given.read_text()
    other = tmp_path / "other"
    other.mkdir()
    assert spice.place_header(other, None, "ss_hot").read_text() == spice.header_text("ss_hot")


def test_header_vdd_reads_the_parameter_then_the_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param res_scale=1.15 vdd = 0.665\n")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert spice.header_vdd(header) == pytest.approx(0.665)
    header.write_text(".temp 125\n")
    assert spice.header_vdd(header) == pytest.approx(0.7)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert spice.header_vdd(header) is None
