# ----------------------------------------------------------------------------
# test_search_tables.py : decision tables and staircases of the code searches
# ----------------------------------------------------------------------------
import pytest

from gemtwin import mismatch, search, spice


def halving(decide):
    low, high, tried = 0, 16, []
    while high - low > 1:
        code = (low + high) >> 1
        tried.append(code)
        if decide(code):
            high = code
        else:
            low = code
    return tried, low, True


def test_decision_table_follows_the_search():
    table = search.decision_table(halving, 4, ValueError, "test")
    assert table[1] == 8            # first code tried
    assert table[2] == 12 and table[3] == 4
    assert table[0b10000] == 15     # four answers 0: top of the range
    assert table[0b11111] == 0      # four answers 1: bottom


def test_search_longer_than_its_table_fails():
    with pytest.raises(ValueError, match="more than 3 decisions"):
        search.decision_table(halving, 3, ValueError, "test")


def test_staircase_holds_and_ramps():
    times, values = search.staircase([(0.0, 1), (1e-9, 1), (2e-9, 3)], 5e-9, 2e-12)
    assert times == [0.0, 2e-9, 2e-9 + 2e-12, 5e-9]
    assert values == [1, 1, 3, 3]


def test_table_expression_indexes_by_answers():
    text = search.table_expression(["v(a0)", "v(a1)"], [0, 8, 4, 12])
    assert text.startswith("pwl(floor(pow(2, floor(v(count) + 0.5)) * (1 + (v(a0) > 0.5 ? 0.5 : 0)"
                           " + (v(a1) > 0.5 ? 0.25 : 0)) + 1e-6), ")
    assert "0.6, 8, 1.4, 8, 1.6, 4, 2.4, 4, 2.6, 12, 3.4, 12)" in text


def test_subcircuit_joins_and_rejects():
    text = ".subckt a x y\nr1 x\n+ y 1k\n.ends a\n.subckt b x\n.ends b\n"
    assert mismatch.subcircuit(text, "a").split("\n")[1].split() == ["r1", "x", "y", "1k"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuit(text, "c")
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuit(".subckt a x\nr1 x 0 1k\n", "a")


def test_transient_control_writes_its_table():
    lines = "".join(spice.transient_control("klu", 2e-9, "2p", "out.txt", ["v(a)", "v(b)"], "done", uic=True))
    assert ".tran 0.5p 2.00000e-09 0 2p uic\n" in lines
    assert "wrdata out.txt v(a) v(b)\n" in lines and "echo done = 1" in lines
    assert " uic" not in "".join(spice.transient_control("klu", 2e-9, "2p", "t", ["v(a)"], "d"))
