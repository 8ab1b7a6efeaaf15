import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import run_times  # noqa: E402


def make_run(folder, minutes):
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_minutes_per_bench_and_total(tmp_path, capsys):
    make_run(tmp_path / "conversion" / "tt", 12.0)
    make_run(tmp_path / "conversion" / "ss_cold", 3.0)
    make_run(tmp_path / "noise" / "tt", 0.5)
    run_times.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "| conversion | 2 | 3.0 to 12.0 | 15.0 |" in out
    assert "| noise | 1 | 0.5 to 0.5 | 0.5 |" in out
    assert "| all | | | 15.5 |" in out


def test_unfinished_run_fails(tmp_path):
    (tmp_path / "conversion" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no finished run"):
        run_times.main([str(tmp_path)])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no folder"):
        run_times.main([str(tmp_path / "absent")])
