"""Stop count study"""
import json

import pytest

from lyncor.analysis import ramp
from lyncor.studies import stop_count


def test_segments_span_the_ramp():
    pieces = stop_count.segments(8, 56, 0.525, 2.775)
    print(pieces[0], pieces[-1])
    assert pieces[0][0] == 0.525 and pieces[-1][1] == 2.775
    assert all(a[1] == b[0] for a, b in zip(pieces, pieces[1:]))
    counted = sum(ramp.samples(per_code, low, high) + 1 for low, high, per_code in pieces)
    print(f"edges over the 8 segments: {counted}")
    assert counted == 8 * 127


@pytest.mark.parametrize("seconds, edges", [(0, 0), (5.4e-9, 0), (5.6e-9, 1), (105.4e-9, 1), (105.6e-9, 2),
                                            (212.45e-9, 3)])
def test_edges_before_a_stop(seconds, edges):
    print(f"{seconds * 1e9:.2f} ns: {stop_count.edges_before(seconds)} edges")
    assert stop_count.edges_before(seconds) == edges


def test_stop_is_read_from_the_log():
    log = "doAnalyses: TRAN:  Timestep too small; time = 2.12451e-07, timestep = 2.5e-21: trouble with node \"vin\"\n"
    assert stop_count.outcome(log, 0, 127) == (3, True)
    assert stop_count.outcome(log, 1, 127) == (3, True)


def test_clean_run_crosses_every_edge():
    assert stop_count.outcome("ngspice-45 done\n", 0, 127) == (127, False)


@pytest.mark.parametrize("log, code", [("ngspice-45 done\n", 1), ("simulation aborted\n", 0)])
def test_failure_without_a_stop_fails(log, code):
    with pytest.raises(stop_count.CountError):
        stop_count.outcome(log, code, 127)


@pytest.mark.parametrize("order", [1, -1])
def test_table_sums_each_corner_and_trtol(order):
    results = [
        {"corner": "tt", "trtol": 3, "edges": 127, "crossed": 127, "stopped": False, "cpu_s": 254.0},
        {"corner": "tt", "trtol": 3, "edges": 127, "crossed": 40, "stopped": True, "cpu_s": 80.0},
        {"corner": "tt", "trtol": 1, "edges": 127, "crossed": 127, "stopped": False, "cpu_s": 381.0},
    ][::order]
    text = stop_count.table(results)
    print(text)
    assert "| tt | 3 | 167 | 1 | 2.00 |" in text
    assert "| tt | 1 | 127 | 0 | 3.00 |" in text


def test_missing_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    status = stop_count.main(["--netlist", str(tmp_path / "none.spice"), "--header", f"tt={header}",
                              "--spiceinit", str(tmp_path), "--trtol", "3", "--out", str(tmp_path / "out")])
    print(capsys.readouterr().err)
    assert status != 0


def write_segment(out, trtol, index, codes, stopped=False):
    folder = out / "tt" / f"trtol_{trtol:g}" / f"segment_{index}"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"stopped": stopped}))
    lines = ["conversion source vin code"] + [f"{n} 1.0 1.0 {code}" for n, code in enumerate([0] + codes)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_code_changes_count_only_segments_that_ran_through(tmp_path, order):
    pieces = [(0.70, 0.70 + 0.125 * 3 / 4, 4), (0.90, 0.90 + 0.125 * 3 / 4, 4)]
    first, second = (3, 1)[::order]
    write_segment(tmp_path, first, 0, [1, 2, 3])
    write_segment(tmp_path, second, 0, [1, 2, 4])
    write_segment(tmp_path, first, 1, [5, 5, 5])
    write_segment(tmp_path, second, 1, [6, 6, 6], stopped=True)
    compared, changed = stop_count.code_changes(tmp_path, "tt", 3, 1, pieces)
    print(f"{changed} of {compared} samples changed")
    assert (compared, changed) == (3, 1)


def test_code_changes_need_the_code_file(tmp_path):
    pieces = [(0.70, 0.70 + 0.125 * 3 / 4, 4)]
    write_segment(tmp_path, 3, 0, [1, 2, 3])
    write_segment(tmp_path, 1, 0, [1, 2, 3])
    (tmp_path / "tt" / "trtol_1" / "segment_0" / "codes.txt").unlink()
    with pytest.raises(ramp.RampError):
        stop_count.code_changes(tmp_path, "tt", 3, 1, pieces)
