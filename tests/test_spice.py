import os
import threading
import time

import pytest

from wavestc import spice
from wavestc.kit import Kit
from wavestc.spice import Run, SpiceError

DIVIDER = """divider
v1 top 0 1.8
r1 top mid {{upper}}
r2 mid 0 2k
.control
set wr_singlescale
set wr_vecnames
op
wrdata out.txt v(mid)
.endc
.end
"""


def divider(upper="1k", control_lines=(), includes=()):
    lines = DIVIDER.replace("{{upper}}", upper).splitlines()
    lines[1:1] = includes
    control = lines.index(".control") + 1
    lines[control:control] = control_lines
    return "\n".join(lines) + "\n"


def entries(root):
    cache = root / "cache"
    return sorted(cache.iterdir()) if cache.is_dir() else []


# Templates

def test_render_fills_every_placeholder(tmp_path):
    template = tmp_path / "divider.sp"
    template.write_text("divider {{cell}}\nr1 a b {{upper}} $ {1k*2}\n.param x={x}\n")
    text = spice.render(template, {"cell": "buf_8", "upper": 1500})
    assert text == "divider buf_8\nr1 a b 1500 $ {1k*2}\n.param x={x}\n"


@pytest.mark.parametrize("text, placeholder", [("r1 a b {{upper}}", "upper"),
                                               ("r1 a b {{ cell }}", " cell ")])
def test_render_unfilled_placeholder_fails(tmp_path, text, placeholder):
    template = tmp_path / "divider.sp"
    template.write_text("divider\n" + text + "\n")
    with pytest.raises(SpiceError, match=rf"divider\.sp:2: placeholder \{{\{{{placeholder}\}}\}}"):
        spice.render(template, {"cell": "buf_8"})


# Cache

def test_unchanged_deck_hits(tmp_path, kit):
    first = spice.run(divider(), "divider", kit, ["out.txt"], tmp_path)
    second = spice.run(divider(), "divider", kit, ["out.txt"], tmp_path)

    assert (first.cached, second.cached) == (False, True)
    assert second.folder == first.folder == tmp_path / "cache" / first.key
    assert second.table("out.txt")["v(mid)"][0] == pytest.approx(1.2, rel=1e-6, abs=0)
    ledger = spice.read_ledger(tmp_path)
    assert [entry["cached"] for entry in ledger] == [False, True]
    assert ledger[0]["cpu_seconds"] > 0 and ledger[1]["cpu_seconds"] == 0
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["ledger.jsonl"]


def test_changed_deck_misses(tmp_path, kit):
    first = spice.run(divider("1k"), "divider", kit, ["out.txt"], tmp_path)
    second = spice.run(divider("2k"), "divider", kit, ["out.txt"], tmp_path)
    assert not second.cached and second.key != first.key
    assert second.table("out.txt")["v(mid)"][0] == pytest.approx(0.9, rel=1e-6, abs=0)


def test_changed_included_file_misses(tmp_path, kit):
    load = tmp_path / "load.sp"
    deck = divider(includes=[".include cell.sp", f".INCLUDE '{load}'"]).replace(
        "r1 top mid 1k\nr2 mid 0 2k\n", "")

    def mid(cell_text, load_text):
        load.write_text(load_text)
        result = spice.run(deck, "divider", kit, ["out.txt"], tmp_path / "build",
                           {"cell.sp": cell_text})
        assert not result.cached
        return result.table("out.txt")["v(mid)"][0]

    assert mid("r1 top mid 1k\n", "r2 mid 0 2k\n") == pytest.approx(1.2, rel=1e-6, abs=0)
    assert mid("r1 top mid 2k\n", "r2 mid 0 2k\n") == pytest.approx(0.9, rel=1e-6, abs=0)
    assert mid("r1 top mid 1k\n", "r2 mid 0 4k\n") == pytest.approx(1.44, rel=1e-6, abs=0)


def test_same_deck_under_two_folders_hits_one_entry(tmp_path, kit):
    # A fault's copy of the project stages the signoff header and netlist under its own folder
    keys = []
    for copy in ("project", "fault_copy"):
        folder = tmp_path / copy / "bench"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text("r2 mid 0 2k\n")
        deck = divider(includes=[f'.include "{folder / "header.spice"}"']).replace("r2 mid 0 2k\n", "")
        keys.append(spice.run(deck, "divider", kit, ["out.txt"], tmp_path / "build"))
    assert [run.cached for run in keys] == [False, True] and keys[0].key == keys[1].key
    assert len(entries(tmp_path / "build")) == 1


def test_changed_netlist_under_one_path_misses(tmp_path, kit):
    netlist = tmp_path / "bench" / "cells.spice"
    netlist.parent.mkdir()
    deck = divider(includes=[f'.include "{netlist}"']).replace("r2 mid 0 2k\n", "")
    netlist.write_text("r2 mid 0 2k\n")
    first = spice.run(deck, "divider", kit, ["out.txt"], tmp_path / "build")
    netlist.write_text("r2 mid 0 4k\n")
    second = spice.run(deck, "divider", kit, ["out.txt"], tmp_path / "build")
    assert not second.cached and second.key != first.key
    assert second.table("out.txt")["v(mid)"][0] == pytest.approx(1.44, abs=1e-9)


def test_kit_files_enter_the_key_by_path(tmp_path, kit):
    # Two corners differ only in the kit files that they include
    decks = [divider(includes=[kit.model_section(process)]) for process in ("tt", "ss")]
    keys = [spice.cache_key(deck, tmp_path, kit) for deck in decks]
    assert keys[0] != keys[1]
    assert spice.cache_key(decks[0], tmp_path / "elsewhere", kit) == keys[0]


def test_missing_include_fails(tmp_path, kit):
    deck = divider(includes=[".include nosuch.sp"])
    with pytest.raises(SpiceError, match="nosuch.sp does not exist"):
        spice.run(deck, "divider", kit, ["out.txt"], tmp_path)
    assert entries(tmp_path) == [] and not list((tmp_path / "run").iterdir())


def test_included_files(tmp_path):
    for name in ("a.sp", "b.sp", "c lib.spice"):
        (tmp_path / name).write_text("* empty\n")
    deck = (f"title\n.inc a.sp\n  .Include \"{tmp_path}/b.sp\"\n* .include nosuch.sp\n"
            ".LIB 'c lib.spice' tt\n.lib tt\n")
    assert spice.included_files(deck, tmp_path) == [
        tmp_path / "a.sp", tmp_path / "b.sp", tmp_path / "c lib.spice"]


def test_kit_library_stands_for_its_version_record(tmp_path):
    config = tmp_path / "sky130A" / ".config" / "nodeinfo.json"
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    config.parent.mkdir(parents=True)
    library.parent.mkdir(parents=True)
    fake = Kit("sky130A", tmp_path)
    deck = f".lib \"{library}\" tt\n"

    def key(library_text, record):
        library.write_text(library_text)
        config.write_text(record)
        return spice.cache_key(deck, tmp_path, fake)

    assert key(".lib tt\n.endl tt\n", "{}") == key(".lib tt\n* l=0.3\n.endl tt\n", "{}")
    assert key(".lib tt\n.endl tt\n", "{}") != key(".lib tt\n.endl tt\n", '{"v": 2}')


# Failures

@pytest.mark.parametrize("deck", [
    divider().replace("r2 mid 0 2k", ".foo bar"),
    divider().replace("r2 mid 0 2k", "r2 mid 0"),
    divider(control_lines=["op", "wrdata out.txt v(mid)", "let gain = v(nosuch)/v(top)"]),
    divider(control_lines=["op", "wrdata out.txt v(mid)", "print v(nosuch)"]),
    divider(control_lines=["op", "wrdata out.txt v(mid)", "quit 3"]),
    divider(control_lines=["echo simulation(s) aborted"]),
    divider(control_lines=["echo doAnalyses: TRAN: Timestep too small"]),
    divider(control_lines=["echo error: stop"]),
    divider(control_lines=["echo it was fatal"]),
])
def test_failed_deck_leaves_no_entry(tmp_path, kit, deck):
    with pytest.raises(SpiceError, match=r"deck divider failed in .*\n.*last 30 lines"):
        spice.run(deck, "divider", kit, ["out.txt"], tmp_path)
    assert entries(tmp_path) == []
    assert spice.read_ledger(tmp_path)[0]["failed"] is True


def test_benign_log_lines_pass(tmp_path, kit):
    deck = divider(control_lines=["echo Warning: error count 0"])
    assert spice.run(deck, "divider", kit, ["out.txt"], tmp_path).table("out.txt")


@pytest.mark.parametrize("outputs, extra", [(["out.txt", "other.txt"], None),
                                            (["out.txt", "other.txt"], {"other.txt": ""})])
def test_missing_or_empty_output_fails(tmp_path, kit, outputs, extra):
    with pytest.raises(SpiceError, match="missing or empty output other.txt"):
        spice.run(divider(), "divider", kit, outputs, tmp_path, extra)
    assert entries(tmp_path) == []


def test_ngspice_missing_fails(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(spice, "_VERSIONS", {})
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run(divider(), "divider", kit, ["out.txt"], tmp_path / "build")

    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'spice 45'\n")
    fake.chmod(0o755)
    with pytest.raises(SpiceError, match="no ngspice- version line"):
        spice.ngspice_version()


def test_ngspice_version():
    assert "ngspice-" in spice.ngspice_version()


# wrdata tables

@pytest.mark.parametrize("text, where", [
    (" time v(y)\n 0 1.8\n 1e-12\n", r"x\.txt:3: 1 values for 2"),
    (" time v(y)\n 0 1.8 0.5\n", r"x\.txt:2: 3 values for 2"),
    (" time v(y)\n 0 1.8\n 1e-12 high\n", r"x\.txt:3: 'high' is not a finite"),
    (" time v(y)\n 0 nan\n", r"x\.txt:2: 'nan' is not a finite"),
    (" 0 1.8\n 1e-12 1.7\n", r"x\.txt:1: header holds the number 0"),
    (" time time\n 0 0\n", r"x\.txt:1: vector time appears twice"),
    (" time v(y)\n", r"x\.txt: no data rows"),
    ("", r"x\.txt:1: no header"),
])
def test_garbled_table_fails(tmp_path, text, where):
    (tmp_path / "x.txt").write_text(text)
    with pytest.raises(SpiceError, match=where):
        Run(tmp_path, "key", False, 0.0, "").table("x.txt")


def test_table_and_missing_file(tmp_path):
    (tmp_path / "x.txt").write_text(" time v(y)\n 0 1.8\n\n 1e-12 1.5\n")
    table = Run(tmp_path, "key", False, 0.0, "").table("x.txt")
    assert list(table) == ["time", "v(y)"] and list(table["v(y)"]) == [1.8, 1.5]
    with pytest.raises(SpiceError, match=r"y\.txt: missing"):
        Run(tmp_path, "key", False, 0.0, "").table("y.txt")


# Pool

def test_pool_map_keeps_order():
    def slow(delay):
        time.sleep(delay)
        return delay
    assert spice.pool_map(slow, [0.05, 0.0, 0.02], workers=3) == [0.05, 0.0, 0.02]


@pytest.mark.parametrize("workers", [1, 4])
def test_pool_map_reraises_first_after_all_finish(workers):
    finished = []
    lock = threading.Lock()

    def work(item):
        time.sleep(item[1])
        with lock:
            finished.append(item[0])
        if item[0] in ("b", "d"):
            raise ValueError(item[0])

    with pytest.raises(ValueError, match="b"):
        spice.pool_map(work, [("a", 0.0), ("b", 0.05), ("c", 0.08), ("d", 0.0)], workers)
    assert sorted(finished) == ["a", "b", "c", "d"]


def test_parallel_runs_share_one_entry(tmp_path, kit):
    results = spice.pool_map(
        lambda number: spice.run(divider(), "divider", kit, ["out.txt"], tmp_path),
        range(4), workers=4)
    assert len({result.key for result in results}) == 1
    assert entries(tmp_path) == [results[0].folder]
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["ledger.jsonl"]


@pytest.mark.parametrize("text", ["0", "-1", "abc", "", "1.5"])
def test_jobs_rejects(monkeypatch, text):
    monkeypatch.setenv("WAVESTC_JOBS", text)
    with pytest.raises(SpiceError, match="WAVESTC_JOBS"):
        spice.jobs()


def test_jobs(monkeypatch):
    monkeypatch.setenv("WAVESTC_JOBS", "2")
    assert spice.jobs() == 2
    monkeypatch.setenv("WAVESTC_JOBS", "1")
    assert spice.jobs() == 1
    monkeypatch.delenv("WAVESTC_JOBS")
    assert spice.jobs() == len(os.sched_getaffinity(0))
