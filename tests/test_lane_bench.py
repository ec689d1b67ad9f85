# ----------------------------------------------------------------------------
# test_lane_bench.py : lane testbench failure handling
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

from gemtwin import spice

ROOT = Path(__file__).resolve().parent.parent


def test_ngspice_failure_prints_no_figure(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text("tt"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gemtwin_broken a b\nr1 a b\n.ends gemtwin_broken\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="0.7")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "lane bench failed" in result.stderr
