"""Plain decks run as command benches, with the configuration's trtol"""
import re
import subprocess

import pytest

from conftest import ROOT, figure
from lyncor.analysis import command, deck_bench

POWER = ROOT / "benches" / "power.sp"
KICKBACK = ROOT / "benches" / "kickback.sp"
STAND_IN = ROOT / "tests" / "cases" / "flash_adc_stand_in.sp"

# hand calculation of the stand-in at 3.3 V and 10 MS/s, as in test_power
IDD_UA = 2.0 / 20e3 * 1e6 + 258e-15 * 3.3 / 100e-9 * 1e6


def header(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(".param vdd=3.3 fclk=1e7\n")
    return path


def run(folder, capsys, template, *extra, netlist=STAND_IN):
    capsys.readouterr()
    status = deck_bench.main(["--dir", str(folder), "--header", str(header(folder)), "--netlist", str(netlist),
                              str(template), *extra])
    printed = capsys.readouterr()
    print(printed.out[-800:] + printed.err)
    return status, printed.out, printed.err


@pytest.mark.parametrize("trtol", [1, 3, 7])
def test_trtol_is_written_over_the_line(trtol):
    text = command.with_trtol(POWER.read_text(), trtol, deck_bench.DeckError)
    lines = [line for line in text.splitlines() if line.startswith(".options trtol=")]
    print(f"trtol {trtol}: {lines}")
    assert lines == [f".options trtol={trtol}"]


@pytest.mark.parametrize("text, trtol", [
    ("* deck\n.options reltol=1e-3\n", 3),
    ("* deck\n.options trtol=1\n.options trtol=1\n", 3),
    ("* deck\n.options trtol=1\n", 0),
    ("* deck\n.options trtol=1\n", -3),
], ids=["no_line", "two_lines", "zero", "negative"])
def test_bad_deck_or_trtol_fails(text, trtol):
    print(f"writing trtol {trtol} into {text!r}")
    with pytest.raises(deck_bench.DeckError):
        command.with_trtol(text, trtol, deck_bench.DeckError)


def test_power_deck_on_the_stand_in(tmp_path, capsys):
    status, out, _ = run(tmp_path / "run", capsys, POWER, "--trtol", "3")
    written = (tmp_path / "run" / "power.sp").read_text()
    assert status == 0
    assert ".options trtol=3" in written and ".options trtol=1" not in written
    assert written.splitlines()[0].startswith("* power bench")
    values = figure(out, "idd_ua")
    print(f"idd_ua: printed {values}, hand {IDD_UA:.3f}")
    assert len(values) == 1 and values[0] == pytest.approx(IDD_UA, rel=0.02)


def test_kickback_deck_runs_its_post_script(tmp_path, capsys, monkeypatch):
    # name the stand-in's ladder nodes t1 to t15 as the extracted top's tap1 to tap15
    stand_in = tmp_path / "stand_in.sp"
    stand_in.write_text(re.sub(r"\bt(\d+)\b", r"tap\1", STAND_IN.read_text()))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    status, out, _ = run(tmp_path / "run", capsys, KICKBACK, "--trtol", "3", "--post",
                         "lyncor.analysis.kickback_bench", netlist=stand_in)
    found = figure(out, "settle_lsb")
    print(f"settle_lsb on the stand-in {found}")
    assert status == 0
    assert found == [pytest.approx(0.0, abs=1e-3)]


def test_failing_post_script_fails(tmp_path, capsys):
    status, _, err = run(tmp_path / "run", capsys, POWER, "--trtol", "3", "--post", "lyncor.analysis.no_such_module")
    assert status != 0 and "exited" in err


def test_missing_inputs_fail(tmp_path, capsys):
    capsys.readouterr()
    status = deck_bench.main(["--dir", str(tmp_path), str(POWER), "--trtol", "3"])
    print(capsys.readouterr().err)
    assert status != 0


def test_missing_or_untitled_deck_fails(tmp_path, capsys):
    status, _, _ = run(tmp_path / "missing", capsys, tmp_path / "nothing.sp", "--trtol", "3")
    assert status != 0
    untitled = tmp_path / "untitled.sp"
    untitled.write_text(".options trtol=1\n.end\n")
    status, _, err = run(tmp_path / "untitled", capsys, untitled, "--trtol", "3")
    assert status != 0 and "title" in err


def test_timestep_stop_fails_even_with_exit_zero(tmp_path, monkeypatch):
    def stopped(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="doAnalyses: TRAN:  Timestep too small; time = 2e-07\n")
    monkeypatch.setattr(command.subprocess, "run", stopped)
    with pytest.raises(deck_bench.DeckError, match="timestep too small"):
        command.run_ngspice(tmp_path, "deck.sp", "* deck\n", deck_bench.DeckError)
