# ----------------------------------------------------------------------------
# test_flow_bench.py : report readers of the flow bench
# ----------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location(
    "flow_bench", Path(__file__).resolve().parent.parent / "benches" / "flow.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

def test_clocks_read_back():
    clocks = bench.read_clocks(case("flow_lane_cts.sdc"))
    assert clocks["tx_clock"] == bench.Clock(False, 500.0, None, None, "tx_clock")
    assert clocks["config_clock"] == bench.Clock(False, 10000.0, None, None, "config_clock")
    assert clocks["rx_word_clock"] == bench.Clock(True, None, 4, "rx_clock", "_4235_/Y")
    assert len(clocks) == 5


def test_lane_clocks_pass():
    bench.check_clocks("lane", bench.read_clocks(case("flow_lane_cts.sdc")),
                       bench.read_clocks(case("flow_lane_synth.sdc")), case("flow_lane_netlist.v"))


@pytest.mark.parametrize("edit, says", [
    (lambda text: "\n".join(line for line in text.splitlines()
                            if "name config_clock" not in line), "missing"),
    (lambda text: text.replace("-period 500.0000 [get_ports {rx_clock}]",
                               "-period 550.0000 [get_ports {rx_clock}]"), "moved"),
    (lambda text: text.replace("_4235_/Y", "_4236_/Y"), "moved"),
    (lambda text: text.replace("-divide_by 4 [get_pins {_4293_", "-divide_by 2 [get_pins {_4293_"),
     "moved"),
])
def test_lane_clock_lost_or_moved_fails(edit, says):
    with pytest.raises(bench.FlowError, match=says):
        bench.check_clocks("lane", bench.read_clocks(edit(case("flow_lane_cts.sdc"))),
                           bench.read_clocks(case("flow_lane_synth.sdc")),
                           case("flow_lane_netlist.v"))


def test_word_clock_on_a_register_fails():
    moved = lambda text: text.replace("_4235_/Y", "receive.beat\\[1\\]$_DFF_PN0_/QN")
    with pytest.raises(bench.FlowError, match="register"):
        bench.check_clocks("lane", bench.read_clocks(moved(case("flow_lane_cts.sdc"))),
                           bench.read_clocks(moved(case("flow_lane_synth.sdc"))),
                           case("flow_lane_netlist.v"))


def test_garbled_clock_fails():
    with pytest.raises(bench.FlowError, match="unreadable"):
        bench.read_clocks("create_generated_clock -name w -divide_by 4 [get_pins {a/Y}]\n")


# ----------------------------------------------------------------------------
# Derate, slack, violations and cells
# ----------------------------------------------------------------------------

def test_derate_read_back():
    assert bench.read_derate(case("flow_lane_synth.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, smallest", [(0.97, 1.05, 3.0), (0.95, 1.02, 2.0)])
def test_derate_takes_the_smaller_side(early, late, smallest):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert bench.read_derate(text) == pytest.approx(smallest)


def test_derate_missing_fails():
    with pytest.raises(bench.FlowError, match="missing"):
        bench.read_derate("set_timing_derate -early 0.9500\n")


def test_slacks_read_back():
    assert bench.read_slacks(case("flow_timing.rpt")) == (12.48, 3.07)


@pytest.mark.parametrize("text", [
    case("flow_timing_garbled.rpt"),
    "worst slack max 12.48\n",
    "worst slack max 1e+30\nworst slack min 3.07\n",
    "",
])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(bench.FlowError):
        bench.read_slacks(text)


def test_violations_after_the_last_iteration():
    assert bench.read_violations(case("flow_route.log")) == 2
    with pytest.raises(bench.FlowError):
        bench.read_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_cells_read_back():
    assert bench.read_cells(case("flow_synth_stat.txt")) == 2594
    with pytest.raises(bench.FlowError):
        bench.read_cells(case("flow_synth_stat.txt").replace("cells", "cel1s"))


# ----------------------------------------------------------------------------
# Figures of a whole run
# ----------------------------------------------------------------------------

def top_sdc():
    lines = ["create_clock -name config_clock -period 10000.0000 [get_ports {config_clock}]"]
    netlist = []
    for lane in range(bench.LANES):
        for side in ("tx", "rx"):
            lines.append(f"create_clock -name {side}_clock_{lane} -period 500.0000 "
                         f"[get_ports {{{side}_clock[{lane}]}}]")
            lines.append(f"create_generated_clock -name {side}_word_clock_{lane} "
                         f"-source [get_ports {{{side}_clock[{lane}]}}] -divide_by 4 "
                         f"[get_pins {{lanes_{lane}/{side}_word_clock}}]")
        netlist.append(f"  lane lanes_{lane} (")
    lines += ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]
    return "\n".join(lines) + "\n", "\n".join(netlist) + "\n"


def write_run(run, slacks, violations):
    """A run folder with both designs' reports; slacks[design][corner] = (setup, hold) in ps."""
    sdc, netlist = top_sdc()
    texts = {"lane": (case("flow_lane_synth.sdc"), case("flow_lane_cts.sdc"),
                      case("flow_lane_netlist.v"), case("flow_synth_stat.txt")),
             "gemtwin_logic": (sdc, sdc, netlist,
                               case("flow_synth_stat.txt").replace("2594", "23016"))}
    for design, (synth_sdc, cts_sdc, verilog, stat) in texts.items():
        where = bench.folders(run, design)
        for folder in where.values():
            folder.mkdir(parents=True)
        (where["results"] / "1_synth.sdc").write_text(synth_sdc)
        (where["results"] / "4_cts.sdc").write_text(cts_sdc)
        (where["results"] / "6_final.sdc").write_text(cts_sdc)
        (where["results"] / "1_2_yosys.v").write_text(verilog)
        (where["reports"] / "synth_stat.txt").write_text(stat)
        (where["logs"] / "5_2_route.log").write_text(
            f"[INFO DRT-0199]   Number of violations = {violations[design]}.\n")
        (run / "timing").mkdir(exist_ok=True)
        for corner, (setup, hold) in slacks[design].items():
            (run / "timing" / f"{design}_{corner}.rpt").write_text(
                f"worst slack max {setup}\nworst slack min {hold}\n")


@pytest.mark.parametrize("lane, top", [((12.5, 3.0), (40.0, 9.5)), ((40.0, 9.5), (12.5, 3.0))])
def test_figures_take_the_worse_design(tmp_path, lane, top):
    slacks = {"lane": {"slow": lane, "fast": (100.0, 20.0)},
              "gemtwin_logic": {"slow": top, "fast": (80.0, 25.0)}}
    write_run(tmp_path, slacks, {"lane": 0, "gemtwin_logic": 3})
    values = bench.figures(tmp_path)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.0125)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0030)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.080)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.020)
    assert values["router_violations"] == 3
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["cells"] == 23016 - 16 + 16 * 2594


def test_figures_fail_on_a_missing_report(tmp_path):
    slacks = {"lane": {"slow": (1.0, 1.0), "fast": (1.0, 1.0)},
              "gemtwin_logic": {"slow": (1.0, 1.0), "fast": (1.0, 1.0)}}
    write_run(tmp_path, slacks, {"lane": 0, "gemtwin_logic": 0})
    (tmp_path / "timing" / "gemtwin_logic_fast.rpt").unlink()
    with pytest.raises(bench.FlowError, match="cannot read"):
        bench.figures(tmp_path)
    shutil.rmtree(tmp_path / "logs")
    with pytest.raises(bench.FlowError):
        bench.figures(tmp_path)
