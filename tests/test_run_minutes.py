"""Run-folder time sums"""
import os

import pytest

from lyncor.studies import run_minutes


def run_folder(root, bench, name, seconds, log="run.log"):
    folder = root / bench / name
    folder.mkdir(parents=True)
    for index, path in enumerate([folder / "cells.spice", folder / log]):
        path.write_text("x")
        os.utime(path, (1000 + index * seconds, 1000 + index * seconds))
    return folder


def test_groups_and_sums(tmp_path):
    run_folder(tmp_path, "offset", "tt_vcm_2.525_sample_1", 60)
    run_folder(tmp_path, "offset", "ff_hot_vcm_2.525_vdd_3.0_sample_1", 120)
    run_folder(tmp_path, "hold", "tt_fclk_1e7", 30)
    runs, minutes = run_minutes.tally(tmp_path, [("hot_low", "vdd_3.0")])
    print(dict(runs), dict(minutes))
    assert runs == {"offset": 1, "hot_low": 1, "hold": 1}
    assert minutes["hot_low"] == pytest.approx(2.0)
    assert minutes["hold"] == pytest.approx(0.5)


@pytest.mark.parametrize("groups, chosen", [
    ([("first", "vdd"), ("second", "offset")], "first"),
    ([("second", "offset"), ("first", "vdd")], "second"),
])
def test_first_matching_group_wins(groups, chosen):
    assert run_minutes.group_of("offset", "ff_hot_vdd_3.0", groups) == chosen


def test_command_bench_folders_count(tmp_path):
    run_folder(tmp_path, "decision", "tt_fclk_10000000.0", 300, log="command.log")
    run_folder(tmp_path, "notes", "tt", 60, log="other.txt")
    runs, minutes = run_minutes.tally(tmp_path, [])
    assert runs == {"decision": 1}
    assert minutes["decision"] == pytest.approx(5.0)


def test_folder_of_one_file_fails(tmp_path):
    folder = tmp_path / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x")
    with pytest.raises(ValueError, match="fewer than two"):
        run_minutes.tally(tmp_path, [])


def test_empty_root_fails(tmp_path, capsys):
    assert run_minutes.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().out


def test_garbled_group_fails(tmp_path, capsys):
    run_folder(tmp_path, "offset", "tt_sample_1", 60)
    assert run_minutes.main([str(tmp_path), "--group", "nothing"]) == 2
    assert run_minutes.main([str(tmp_path), "--group", "all=offset"]) == 0
    assert "all: 1 runs, 1.00 CPU-minutes" in capsys.readouterr().out
