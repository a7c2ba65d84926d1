import os

import pytest

from bench import records

BEGIN = "<!-- block -->"
END = "<!-- end of block -->"
CORNERS = ("tt", "ff_hot")


def fake_ngspice(monkeypatch, folder, script):
    """An ngspice first on PATH that runs script in the run folder instead of simulating."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_figures_of_a_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("amplitude_ua = 300\n\n  edges = 1\ndelay_ns = 2.5e-1\n")
    assert records.read_figures(log, ("edges",)) == {"amplitude_ua": 300.0, "edges": 1.0, "delay_ns": 0.25}


def test_garbled_or_short_post_logs_fail(tmp_path):
    log = tmp_path / "post.log"
    with pytest.raises(ValueError, match="cannot read"):
        records.read_figures(log)
    for text in ("edges = 1\nSTOP missing\n", "edges = one\n", "edges = nan\n", "edges = inf\n", "edges: 1\n"):
        log.write_text(text)
        with pytest.raises(ValueError, match="unparsed line"):
            records.read_figures(log)
    log.write_text("edges = 1\n")
    with pytest.raises(ValueError, match="printed no amplitude_ua"):
        records.read_figures(log, ("edges", "amplitude_ua"))


def test_record_written_and_read_back(tmp_path):
    path = tmp_path / "record.csv"
    records.write_rows(path, "make sweep: collect runs", ["corner", "width_ns"], [["tt", "2.5"], ["ff_hot", ""]])
    assert path.read_bytes() == b"# make sweep: collect runs\ncorner,width_ns\r\ntt,2.5\r\nff_hot,\r\n"
    assert records.read_rows(path, ("corner", "width_ns"), CORNERS) == [["tt", "2.5"], ["ff_hot", ""]]


def test_records_without_their_header_or_with_garbled_rows_fail(tmp_path):
    path = tmp_path / "record.csv"
    with pytest.raises(ValueError, match="cannot read"):
        records.read_rows(path, ["corner", "width_ns"], CORNERS)
    for text in ("", "# only the command\n", "corner,width\ntt,2.5\n", "tt,2.5\ncorner,width_ns\n"):
        path.write_text(text)
        with pytest.raises(ValueError, match="does not have the columns corner,width_ns"):
            records.read_rows(path, ["corner", "width_ns"], CORNERS)
    for row in ("tt", "tt,2.5,1", "fs,2.5"):
        path.write_text(f"corner,width_ns\n{row}\n")
        with pytest.raises(ValueError, match="unparsed row"):
            records.read_rows(path, ["corner", "width_ns"], CORNERS)


def test_block_replaced_between_its_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Sheet\n\n{BEGIN}\nold\n{END}\n\nAfter.\n")
    records.replace_block(document, "| a |\n| b |", BEGIN, END)
    assert document.read_text() == f"# Sheet\n\n{BEGIN}\n| a |\n| b |\n{END}\n\nAfter.\n"


def test_block_markers_missing_repeated_or_reversed_fail(tmp_path):
    document = tmp_path / "datasheet.md"
    for text in ("# Sheet\n", f"{BEGIN}\nold\n", f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n", f"{END}\nold\n{BEGIN}\n"):
        document.write_text(text)
        with pytest.raises(ValueError, match="markers"):
            records.replace_block(document, "new", BEGIN, END)
        assert document.read_text() == text


def test_deck_run_in_its_own_folder(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, tmp_path / "bin", 'cp "$2" out.txt\necho done')
    folder = tmp_path / "runs" / "ac"
    folder.mkdir(parents=True)
    (folder / "stale.txt").write_text("old")
    paths = records.run_deck(folder, "* deck\n.end\n", ["out.txt"], "bench")
    assert paths == [folder / "out.txt"]
    assert (folder / "out.txt").read_text() == "* deck\n.end\n"
    assert (folder / "run.log").read_text() == "done\n"
    assert "bench: ac took" in capsys.readouterr().err


def test_failed_deck_runs_fail(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.txt").write_text("from an earlier run")
    scripts = {"exit 1": r"ngspice failed \(1\)", "echo 'Error: no such vector'": "no such vector",
               "true": "wrote no out.txt"}
    for index, (script, message) in enumerate(scripts.items()):
        fake_ngspice(monkeypatch, tmp_path / f"bin{index}", script)
        with pytest.raises(records.RunError, match=message):
            records.run_deck(folder, "* deck\n.end\n", ["out.txt"], "bench")
