import os
import stat
import sys

import pytest

from model import blocks

OTA = {
    "os_out_p_v": 0.000255618, "os_out_n_v": -0.00131, "os_dump_p_v": 2.5e-4, "os_dump_n_v": -0.0007,
    "fu_out_p_hz": 66584200.0, "fu_out_n_hz": 6.65842e7, "fu_dump_p_hz": 44454800.0, "fu_dump_n_hz": 4.44548e7,
}

# stands in for ngspice: prints a case file and exits with the code asked for
FAKE_NGSPICE = """#!{python}
import os, sys
sys.stdout.write(open(os.environ["BLOCKS_CASE"]).read())
sys.exit(int(os.environ.get("BLOCKS_EXIT", "0")))
"""


def test_known_output(cases):
    text = (cases / "blocks_ota.txt").read_text()
    assert blocks.parse(text, blocks.FIGURES["ota"]) == OTA


@pytest.mark.parametrize("case, message", [
    ("blocks_ota_missing.txt", "no fu_dump_n_hz"),
    ("blocks_ota_garbled.txt", "unparsed"),
    ("blocks_ota_nan.txt", "nan"),
    ("blocks_ota_twice.txt", "twice"),
    ("blocks_ota_measure.txt", "out of interval"),
    ("blocks_ota_transient_op.txt", "Transient op"),
])
def test_bad_output_fails(cases, case, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.parse((cases / case).read_text(), blocks.FIGURES["ota"], "ota")


def test_every_deck_has_its_figures():
    for name in blocks.FIGURES:
        text = (blocks.DECKS / f"{name}.sp").read_text()
        for figure in blocks.FIGURES[name]:
            assert f'echo "{figure} = ' in text, f"{name}.sp never prints {figure}"


def test_deck_text(tmp_path):
    text = blocks.deck_text("ta", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("ta:")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert "$ROOT" not in text
    assert ".subckt" not in text.lower() and ".lib" not in text.lower()


def test_deck_overrides_follow_the_decks_own_values(tmp_path):
    text = blocks.deck_text("ta", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path,
                            overrides={"bpt_hold_r": 1e-3, "bpt_hold_v": 0.6125})
    lines = text.splitlines()
    own = lines.index(".param bpt_hold_r=1e12 bpt_hold_v=0")
    held = lines.index(".param bpt_hold_v=0.6125")
    assert own < lines.index(".param bpt_hold_r=0.001") < lines.index(".control")
    assert held == lines.index(".control") - 1
    plain = blocks.deck_text("ta", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    assert "bpt_hold_v=0.6125" not in plain


def test_deck_overrides_need_a_control_block(tmp_path):
    source = tmp_path / "bare.sp"
    source.write_text("bare: no control block\nr1 a 0 1k\n.end\n")
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("bare", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path, source=source,
                         overrides={"x": 1.0})


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return tmp_path


def test_run_blocks_writes_the_deck(fake_ngspice, cases, monkeypatch):
    monkeypatch.setenv("BLOCKS_CASE", str(cases / "blocks_ota.txt"))
    cpu = {}
    params = blocks.run_blocks(fake_ngspice, fake_ngspice / "header.spice", fake_ngspice / "cells.spice",
                               decks=["ota"], cpu=cpu)
    assert params == OTA
    assert set(cpu) == {"ota"}
    deck = (fake_ngspice / "blocks" / "ota.sp").read_text()
    assert deck.splitlines()[1] == f".include {fake_ngspice / 'header.spice'}"
    assert "num_threads=1" in (fake_ngspice / "blocks" / ".spiceinit").read_text()


def test_nonzero_exit_fails(fake_ngspice, cases, monkeypatch):
    monkeypatch.setenv("BLOCKS_CASE", str(cases / "blocks_ota.txt"))
    monkeypatch.setenv("BLOCKS_EXIT", "1")
    with pytest.raises(blocks.BlockError, match="exited with 1"):
        blocks.run_blocks(fake_ngspice, fake_ngspice / "header.spice", fake_ngspice / "cells.spice",
                          decks=["ota"])


def environment(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))


def test_main_prints_and_writes(fake_ngspice, cases, monkeypatch, capsys):
    environment(monkeypatch, fake_ngspice)
    monkeypatch.setenv("BLOCKS_CASE", str(cases / "blocks_ota.txt"))
    assert blocks.main(["ota"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {name: float(value) for name, value in printed.items()} == OTA
    written = dict(line.split() for line in (fake_ngspice / "blocks" / "params.txt").read_text().splitlines())
    assert {name: float(value) for name, value in written.items()} == OTA


@pytest.mark.parametrize("case, code", [("blocks_ota.txt", "2"), ("blocks_ota_nan.txt", "0")])
def test_main_fails_without_figures(fake_ngspice, cases, monkeypatch, capsys, case, code):
    environment(monkeypatch, fake_ngspice)
    monkeypatch.setenv("BLOCKS_CASE", str(cases / case))
    monkeypatch.setenv("BLOCKS_EXIT", code)
    assert blocks.main(["ota"]) != 0
    assert capsys.readouterr().out == ""
    assert not (fake_ngspice / "blocks" / "params.txt").exists()
