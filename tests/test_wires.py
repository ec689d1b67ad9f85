# ----------------------------------------------------------------------------
# test_wires.py : netlist and header changes of the wire study
# ----------------------------------------------------------------------------
import pytest

from gemtwin import wires

CELLS = """.subckt tx_driver a b vdd vss
cw_a a vss {0.15f*cap_scale*wire_scale}
.ends
.subckt tx_replica txd ref vdd vss
cw_data data vss {0.15f*cap_scale*wire_scale}
r1 data ref {550*res_scale}
.ends
.subckt rx_ctle pad ref outp outn vdd vss
cw_outp outp vss {0.15f*cap_scale*wire_scale}
.ends
"""


def test_hybrid_doubles_only_its_own_cells():
    text = wires.double_hybrid(CELLS)
    assert text.count("(2*wire_scale)") == 2
    assert "cw_a a vss {0.15f*cap_scale*wire_scale}" in text
    assert "cw_data data vss {0.15f*cap_scale*(2*wire_scale)}" in text
    assert "{550*res_scale}" in text


def test_hybrid_without_wire_loads_fails():
    with pytest.raises(wires.StudyError):
        wires.double_hybrid(".subckt tx_driver a vdd vss\n.ends\n")


def test_lane_doubles_the_header_parameter():
    header = "* tt\n.param vdd=0.7\n.param wire_scale=1.0\n.param cap_scale=1.0\n"
    text = wires.double_lane(header)
    assert ".param wire_scale=2\n" in text
    assert ".param cap_scale=1.0" in text
    assert wires.double_lane(header.replace("1.0\n.param cap", "1.5\n.param cap")).count("=3\n") == 1


def test_header_without_wire_scale_fails():
    with pytest.raises(wires.StudyError):
        wires.double_lane("* tt\n.param vdd=0.7\n")


def test_parse_figures_reads_and_rejects():
    assert wires.parse_figures("residue_mv = 12.5\nnoise\nbits = 160\n") == {"residue_mv": 12.5, "bits": 160}
    with pytest.raises(wires.StudyError):
        wires.parse_figures("residue_mv = twelve\n")


def test_verdict_in_both_senses():
    assert wires.verdict(31, 30, "min") == ""
    assert wires.verdict(29, 30, "min") == " (miss)"
    assert wires.verdict(19, 20, "max") == ""
    assert wires.verdict(21, 20, "max") == " (miss)"


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(wires.StudyError):
        wires.variant_files("tt", "half", tmp_path)


def test_study_reads_the_echo_from_the_lane_bench(monkeypatch):
    import sys
    sys.path.insert(0, str(wires.spice.ROOT / "benches"))
    import model as model_bench
    from gemtwin import model
    from gemtwin.model import tuning
    asked, loaded = [], []
    lane = {"residue_mv": 17.5, "residue_bits": 130.0, "inbound_errors": 0.0}
    monkeypatch.setattr(wires, "run_bench",
                        lambda bench, corner, variant: asked.append(bench) or dict(lane))
    monkeypatch.setattr(model.Receiver, "load",
                        classmethod(lambda cls, path: loaded.append(path) or "receiver"))
    monkeypatch.setattr(tuning, "best_codes", lambda receiver, ber: {"rot": 3})
    monkeypatch.setattr(model_bench, "figures", lambda receiver, codes, vdd: {
        "eye_height_mv": 41.0, "rotator_step_max_ps": 2.5})
    row = wires.study("tt", "hybrid")
    assert asked == ["lane"]
    assert loaded[0] == wires.OUT / "tt_hybrid" / "lane" / "receiver.npz"
    assert row == {"eye_height_mv": 41.0, "residue_mv": 17.5, "rotator_step_max_ps": 2.5,
                   "echo_bits": 130.0}
    del lane["residue_mv"]
    with pytest.raises(wires.StudyError, match="residue_mv"):
        wires.study("tt", "built")
    lane["residue_mv"] = 17.5
    del lane["residue_bits"]
    with pytest.raises(wires.StudyError, match="residue_bits"):
        wires.study("tt", "built")
