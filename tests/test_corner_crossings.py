"""Reading of the corner crossing study"""
import statistics

import pytest

from lyncor.studies import corner_crossings as study

OFFSETS = {0.775: [1.0, 2.0], 1.65: [-3.0, -1.0], 2.525: [-10.0, -4.0]}


def crossing(temp=125, vdd=3.0, process="ff"):
    return study.Crossing(process, temp, vdd, "ff_hot")


def write_runs(spec, offsets=OFFSETS, hold_text="flips = 0\n", extra=None):
    """Run folders as signoff sim leaves them, one log each."""
    for vcm, values in offsets.items():
        for sample, value in enumerate(values, 1):
            folder = spec / "offset" / f"ff_hot_temp_125.0_vcm_{vcm}_vdd_3.0_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"bisect step 9\noffset_mv = {value}\n{extra or ''}")
    folder = spec / "hold" / "ff_hot_fclk_10000000.0_temp_125.0_vdd_3.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(hold_text)


def write_values(spec, offsets=OFFSETS, drop=None):
    rows = ["row,where,value,unit,netlist"]
    for vcm, values in offsets.items():
        rows.append(f'offset_sigma,"ff_hot vcm={vcm} vdd=3.0, sigma of 2 samples",{statistics.stdev(values)},mV,layout')
    rows += ["hold,ff_hot fclk=10000000.0,0.0,,layout", "both_high,ff_hot fclk=10000000.0,0.0,,layout"]
    rows = [row for row in rows if not drop or not row.startswith(drop)]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")


def test_reads_a_whole_crossing(tmp_path):
    item = crossing()
    write_runs(tmp_path, extra="Warning: Transient op started\n")
    write_values(tmp_path)
    study.read_runs(item, tmp_path)
    study.read_values(item, tmp_path)
    print(study.table([item]))
    assert item.runs == 7 and item.failed == 0
    assert item.trouble["fallback"] == 6
    assert item.mean(2.525) == pytest.approx(-7.0)
    assert "| ff | 125 | 3.0 |" in study.table([item])


def test_run_without_offset_is_counted(tmp_path):
    item = crossing()
    offsets = {**OFFSETS, 1.65: [-3.0, -1.0, -2.0]}
    write_runs(tmp_path, offsets)
    log = next((tmp_path / "offset").glob("*vcm_1.65*sample_3")) / "run.log"
    log.write_text("the simulation failed in 2 steps\n")
    study.read_runs(item, tmp_path)
    assert item.failed == 1
    assert len(item.offsets[1.65]) == 2


@pytest.mark.parametrize("text", ["offset_mv = nonsense\n", "offset_mv = 1\noffset_mv = 2\n"],
                         ids=["garbled", "repeated"])
def test_garbled_offset_counts_as_failed(tmp_path, text):
    item = crossing()
    write_runs(tmp_path, {**OFFSETS, 2.525: [-10.0, -4.0, -7.0]})
    log = next((tmp_path / "offset").glob("*vcm_2.525*sample_3")) / "run.log"
    log.write_text(text)
    study.read_runs(item, tmp_path)
    assert item.failed == 1


def test_failed_run_fails_the_study(tmp_path, monkeypatch, capsys):
    spec = tmp_path / "tt_27c_3v" / "spec"
    write_runs(spec, {**OFFSETS, 2.525: [-10.0, -4.0, -7.0]})
    write_values(spec)
    log = next((spec / "offset").glob("*vcm_2.525*sample_3")) / "run.log"
    log.write_text("offset_mv = nonsense\n")
    assert study.main(["--read", "--only", "tt_27c_3v", "--out", str(tmp_path)]) == 1
    assert "1 runs without a figure" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["no_log", "no_runs", "one_sample"])
def test_missing_runs_fail(tmp_path, damage):
    offsets = {**OFFSETS, 2.525: [-10.0]} if damage == "one_sample" else OFFSETS
    if damage != "no_runs":
        write_runs(tmp_path, offsets)
    if damage == "no_log":
        next((tmp_path / "hold").glob("*")).joinpath("run.log").unlink()
    with pytest.raises(study.StudyError):
        study.read_runs(crossing(), tmp_path)


@pytest.mark.parametrize("damage", ["missing", "no_hold", "garbled", "other_sigma"])
def test_bad_values_fail(tmp_path, damage):
    item = crossing()
    write_runs(tmp_path)
    study.read_runs(item, tmp_path)
    if damage == "missing":
        pass
    elif damage == "no_hold":
        write_values(tmp_path, drop="hold")
    elif damage == "garbled":
        (tmp_path / "values.csv").write_text("row,where,value\noffset_sigma,vcm=0.775,abc\n")
    else:
        write_values(tmp_path, {**OFFSETS, 0.775: [1.0, 2.1]})
    with pytest.raises(study.StudyError):
        study.read_values(item, tmp_path)


@pytest.mark.parametrize("values, end", [([-10.0, -4.0], -19.73), ([10.0, 4.0], 19.73)])
def test_worst_end_of_3sigma_in_both_signs(values, end):
    item = crossing()
    item.offsets[2.525] = values
    assert item.worst_3sigma(2.525) == pytest.approx(end, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_hot_low_in_both_orders(order):
    items = [crossing(process="ff"), crossing(process="ss"), crossing(temp=-40, process="tt")]
    items[0].offsets[2.525] = [0.0, 10.0]
    items[1].offsets[2.525] = [0.0, 12.0]
    items[2].offsets[2.525] = [0.0, 30.0]
    chosen = [items[index] for index in order] + [items[2]]
    assert study.worst_hot_low(chosen).process == "ss"


def test_no_hot_low_crossing_fails():
    with pytest.raises(study.StudyError):
        study.worst_hot_low([crossing(temp=-40)])


def test_crossings_cover_the_ranges():
    names = {(process, temp, vdd) for process, temp, vdd, corner in study.CROSSINGS}
    for process in ("ss", "ff"):
        for temp in (-40, 125):
            for vdd in (3.0, 3.6):
                assert (process, temp, vdd) in names
    assert ("tt", 27, 3.0) in names and ("tt", 27, 3.6) in names
    assert len({crossing(temp, vdd, process).name for process, temp, vdd, corner in study.CROSSINGS}) == 10


@pytest.mark.parametrize("offset, fails", [(0.0009, False), (0.0011, True)])
def test_sigma_agreement_just_inside_and_past(tmp_path, offset, fails):
    item = crossing()
    write_runs(tmp_path)
    study.read_runs(item, tmp_path)
    write_values(tmp_path)
    path = tmp_path / "values.csv"
    lines = path.read_text().splitlines()
    row = lines[1].rsplit(",", 3)
    row[1] = str(float(row[1]) + offset)
    lines[1] = ",".join(row)
    path.write_text("\n".join(lines) + "\n")
    print(f"values.csv sigma moved by {offset} mV: {lines[1]}")
    if fails:
        with pytest.raises(study.StudyError, match="values.csv"):
            study.read_values(item, tmp_path)
    else:
        study.read_values(item, tmp_path)
