"""Corner models shared between benches"""

import multiprocessing
import time
from pathlib import Path

import pytest

from suweq import model
from suweq.spice import Corner


def make_corner(folder, cells="* The cells of bench lane\n.subckt a 1 2\n.ends\n"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(cells)
    return Corner(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder, name="tt")


def counting_build(calls):
    def build(corner):
        calls.append(corner.folder)
        return {"corner": corner.name, "figure": 1.5}
    return build


def test_second_bench_reads_the_first_ones_model(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "corner_model", counting_build(calls))
    first = model.shared_corner_model(make_corner(tmp_path / "lane"), tmp_path / "cache")
    second = model.shared_corner_model(
        make_corner(tmp_path / "model", "* The cells of bench model\n.subckt a 1 2\n.ends\n"), tmp_path / "cache")
    assert calls == [tmp_path / "lane"]
    assert second["figure"] == first["figure"] == 1.5
    assert second["built_in"] == str(tmp_path / "lane")


def test_changed_cells_build_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "corner_model", counting_build(calls))
    model.shared_corner_model(make_corner(tmp_path / "one"), tmp_path / "cache")
    model.shared_corner_model(make_corner(tmp_path / "two", ".subckt a 1 3\n.ends\n"), tmp_path / "cache")
    assert calls == [tmp_path / "one", tmp_path / "two"]


def test_corner_name_and_temperature_are_in_the_key(tmp_path, monkeypatch):
    corner = make_corner(tmp_path / "a")
    key = model.model_key(corner)
    other = make_corner(tmp_path / "b")
    other.name = "ss"
    assert model.model_key(other) != key
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert model.model_key(corner) != key


def test_failed_build_stores_nothing(tmp_path, monkeypatch):
    def failing(corner):
        raise model.SpiceError("front_op: ngspice failed")
    monkeypatch.setattr(model, "corner_model", failing)
    with pytest.raises(model.SpiceError):
        model.shared_corner_model(make_corner(tmp_path / "lane"), tmp_path / "cache")
    assert not list((tmp_path / "cache").glob("*.pickle"))


def test_garbled_store_fails(tmp_path, monkeypatch):
    corner = make_corner(tmp_path / "lane")
    (tmp_path / "cache").mkdir()
    (tmp_path / "cache" / f"{model.model_key(corner)}.pickle").write_bytes(b"not a model")
    monkeypatch.setattr(model, "corner_model", counting_build([]))
    with pytest.raises(Exception):
        model.shared_corner_model(corner, tmp_path / "cache")


def _slow_build(corner):
    (corner.folder / "built").write_text("yes")
    time.sleep(1.0)
    return {"corner": corner.name}


def _bench(folder, cache, results):
    model.corner_model = _slow_build
    found = model.shared_corner_model(make_corner(folder), cache)
    results.put((str(folder), found["built_in"]))


def test_two_benches_at_once_build_once(tmp_path):
    context = multiprocessing.get_context("fork")
    results = context.Queue()
    benches = [context.Process(target=_bench, args=(tmp_path / name, tmp_path / "cache", results))
               for name in ("lane", "model")]
    for bench in benches:
        bench.start()
    for bench in benches:
        bench.join(30)
        assert bench.exitcode == 0
    built = {results.get(timeout=5)[1] for _ in benches}
    assert len(built) == 1
    assert len(list(tmp_path.glob("*/built"))) == 1



class FakeRunner:
    """Stands in for the cocotb runner: counts real builds and checks that each run built first."""

    def __init__(self):
        self.compiled = 0
        self.prepared = False

    def build(self, sources, hdl_toplevel, build_dir, build_args, always, parameters, log_file):
        self.prepared = True
        Path(build_dir).mkdir(parents=True, exist_ok=True)
        if always or not (Path(build_dir) / "sim").is_file():
            self.compiled += 1
            (Path(build_dir) / "sim").write_text(repr(parameters))


def test_logic_build_is_shared_by_equal_inputs(tmp_path):
    from suweq import logic
    first, second, other = FakeRunner(), FakeRunner(), FakeRunner()
    one = logic.shared_build(first, "verilator", {"POS0": 8, "POS1": 9}, tmp_path)
    two = logic.shared_build(second, "verilator", {"POS0": 8, "POS1": 9}, tmp_path)
    three = logic.shared_build(other, "verilator", {"POS0": 7, "POS1": 9}, tmp_path)
    assert one == two != three
    assert (first.compiled, second.compiled, other.compiled) == (1, 0, 1)
    assert second.prepared


def test_logic_build_failure_leaves_no_mark(tmp_path):
    from suweq import logic

    class Failing(FakeRunner):
        def build(self, **options):
            raise SystemExit(2)
    with pytest.raises(logic.LogicError):
        logic.shared_build(Failing(), "icarus", {"POS0": 8, "POS1": 9}, tmp_path)
    assert not list(tmp_path.glob("*/built"))


def test_file_digest_leaves_out_comment_lines_only_where_asked(tmp_path):
    from suweq.keyed import file_digest
    (tmp_path / "a.sp").write_text("* The cells of bench lane\n.subckt a 1 2\n.ends\n")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "a.sp").write_text("* The cells of bench model\n.subckt a 1 2\n.ends\n")
    assert file_digest([tmp_path / "a.sp"], comments="*") == file_digest([tmp_path / "b" / "a.sp"], comments="*")
    assert file_digest([tmp_path / "a.sp"]) != file_digest([tmp_path / "b" / "a.sp"])
    assert file_digest([tmp_path / "a.sp"], "tt") != file_digest([tmp_path / "a.sp"], "ss")
    assert len(file_digest([tmp_path / "a.sp"], length=24)) == 24
    with pytest.raises(FileNotFoundError):
        file_digest([tmp_path / "missing.sp"])
