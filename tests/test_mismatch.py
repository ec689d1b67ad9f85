# ----------------------------------------------------------------------------
# test_mismatch.py : delvtrand drawn onto netlist devices
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from gemtwin import mismatch

CELLS = "\n".join([".subckt first a b", "na a b a a nmos_lvt l=20n nfin=4 $ input pair",
                   "npb a b a a pmos_lvt l=20n nfin=1", "r1 a b 1k", ".ends first",
                   ".subckt second a b", "nc a b a a nmos_lvt l=20n nfin=2", ".ends second"])


def shifts(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1].split()[0])
            for line in text.splitlines() if "delvtrand" in line}


def test_named_cells_only_and_notes_kept():
    text = mismatch.draw(CELLS, 5, ["first"])
    found = shifts(text)
    assert set(found) == {"na", "npb"}
    assert "$ input pair" in [line for line in text.splitlines() if line.startswith("na")][0]


def test_every_cell_when_none_named():
    assert set(shifts(mismatch.draw(CELLS, 5))) == {"na", "npb", "nc"}


def test_seed_repeats_and_differs():
    assert mismatch.draw(CELLS, 9) == mismatch.draw(CELLS, 9)
    assert mismatch.draw(CELLS, 9) != mismatch.draw(CELLS, 10)


def test_sigma_falls_with_root_of_fins():
    wide = "\n".join([".subckt big a b"] + [f"n{index} a b a a nmos_lvt l=20n nfin=4"
                                           for index in range(4000)] + [".ends big"])
    values = np.array(list(shifts(mismatch.draw(wide, 1)).values()))
    assert np.std(values) == pytest.approx(0.025 / 2, rel=0.05)
    assert abs(np.mean(values)) < 0.002


def test_missing_cell_or_fins_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(CELLS, 1, ["nocell"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(".subckt x a\nnq a a a a nmos_lvt l=20n\n.ends x", 1)
