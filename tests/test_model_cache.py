# ----------------------------------------------------------------------------
# test_model_cache.py : block runs shared between benches
# ----------------------------------------------------------------------------
import multiprocessing
import time

import numpy as np
import pytest

from gemtwin.model import ModelError, Receiver, cache


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "gemtwin").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "signoff").mkdir()
    (root / "gemtwin" / "blocks.py").write_text("STEP = 1\n")
    (root / "spice" / "channel.sp").write_text("r1 a b 50\n")
    (root / "signoff" / "gemtwin.limits.toml").write_text("kind = 'models'\n")
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "header.spice").write_text("* lane tt\n.temp 27\n")
    (bench / "cells.spice").write_text(".subckt rx_ctle a b\n.ends\n")
    setup = {"corner": "tt", "vdd": 0.7, "header": bench / "header.spice",
             "netlist": bench / "cells.spice", "dir": bench}
    return root, setup


class Maker:
    def __init__(self, jitter=1e-12):
        self.calls = 0
        self.jitter = jitter

    def __call__(self, setup):
        self.calls += 1
        return Receiver.synthetic(jitter=self.jitter)


def test_second_bench_reads_the_first_benchs_receiver(project, tmp_path):
    root, setup = project
    first, second = Maker(jitter=2e-12), Maker(jitter=5e-12)
    made, built = cache.shared(setup, first, tmp_path / "cache", root)
    read, built_again = cache.shared(setup, second, tmp_path / "cache", root)
    assert (first.calls, second.calls) == (1, 0)
    assert (built, built_again) == (True, False)
    assert float(read.tables["jitter_rms"]) == pytest.approx(2e-12)
    assert float(made.tables["jitter_rms"]) == pytest.approx(2e-12)


@pytest.mark.parametrize("change", ["netlist", "header", "code", "channel", "limits", "vdd",
                                    "corner"])
def test_any_changed_input_makes_the_runs_again(project, tmp_path, change):
    root, setup = project
    before = cache.key(setup, root)
    if change == "netlist":
        setup["netlist"].write_text(".subckt rx_ctle a b c\n.ends\n")
    elif change == "header":
        setup["header"].write_text("* lane tt\n.temp 125\n")
    elif change == "code":
        (root / "gemtwin" / "blocks.py").write_text("STEP = 2\n")
    elif change == "channel":
        (root / "spice" / "channel.sp").write_text("r1 a b 51\n")
    elif change == "limits":
        (root / "signoff" / "gemtwin.limits.toml").write_text("kind = 'cells'\n")
    elif change == "vdd":
        setup["vdd"] = 0.665
    else:
        setup["corner"] = "ss_hot"
    assert cache.key(setup, root) != before


def test_comments_do_not_change_the_key(project):
    root, setup = project
    before = cache.key(setup, root)
    setup["header"].write_text("* model ss_hot seed 0\n.temp 27\n")
    setup["netlist"].write_text("* The cells of bench model\n.subckt rx_ctle a b\n.ends\n")
    assert cache.key(setup, root) == before


def test_failed_runs_leave_nothing_and_the_next_bench_makes_them(project, tmp_path):
    root, setup = project

    def broken(setup):
        raise ModelError("ngspice stopped")

    with pytest.raises(ModelError):
        cache.shared(setup, broken, tmp_path / "cache", root)
    second = Maker()
    _, built = cache.shared(setup, second, tmp_path / "cache", root)
    assert second.calls == 1 and built


def test_a_maker_that_returns_no_receiver_fails(project, tmp_path):
    root, setup = project
    with pytest.raises(ModelError):
        cache.shared(setup, lambda setup: {"jitter_rms": 1e-12}, tmp_path / "cache", root)


def test_garbled_stored_receiver_fails(project, tmp_path):
    root, setup = project
    folder = tmp_path / "cache"
    folder.mkdir()
    (folder / f"{cache.key(setup, root)}.npz").write_bytes(b"not a zip file")
    with pytest.raises(ModelError):
        cache.shared(setup, Maker(), folder, root)


def slow_bench(root, setup, folder, queue):
    def make(setup):
        time.sleep(1.0)
        return Receiver.synthetic(jitter=3e-12)
    receiver, built = cache.shared(setup, make, folder, root)
    queue.put((built, float(receiver.tables["jitter_rms"])))


def test_two_benches_at_once_make_the_runs_once(project, tmp_path):
    root, setup = project
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    benches = [context.Process(target=slow_bench, args=(root, setup, tmp_path / "cache", queue))
               for _ in range(2)]
    for bench in benches:
        bench.start()
    for bench in benches:
        bench.join(60)
    outcomes = sorted(queue.get(timeout=5) for _ in benches)
    assert [built for built, _ in outcomes] == [False, True]
    assert np.allclose([jitter for _, jitter in outcomes], 3e-12)
