"""Reference ladder bench on the schematic"""
import re

import pytest

from conftest import KIT, ROOT, figure, run_ngspice
from lyncor.netlist import write

MODELS = KIT / "libs.tech" / "ngspice" / "models"
HEADER = f"""
.lib {MODELS}/cornerRES.lib res_typ
.temp 27
"""
VREFP = 2.65
VREFN = 0.65

# The rppd subcircuit passes w + 6 nm to r3_cmc, whose xw adds another 6 nm.
WIDTH_GROWTH = 0.012


def kit_parameter(path, name, start, end):
    """A parameter's value between two lines of a kit model file."""
    section = re.search(rf"^{re.escape(start)}\s*$(.*?)^{re.escape(end)}\s*$", path.read_text(), re.MULTILINE | re.DOTALL)
    assert section, f"{start} is not in {path.name}"
    found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", section.group(1))
    assert found, f"{name} is not in {start}"
    return float(found.group(1))


def segment_ohms(w, l):
    """rppd body from rsh and the grown width, plus a head at each end."""
    rsh = kit_parameter(MODELS / "cornerRES.lib", "rsh_rppd", ".LIB res_typ", ".ENDL res_typ")
    head_ohm_um = kit_parameter(MODELS / "resistors_mod.lib", "rzspec", ".subckt rppd 1 2 bn", ".ends rppd") * 1e6
    return rsh * l / (w + WIDTH_GROWTH) + 2 * head_ohm_um / w


def lengthened(netlist, segment, scale):
    """The netlist with one segment's l scaled."""
    def scaled(match):
        return f"{match.group(1)}{float(match.group(2)) * scale:.3f}u"
    text, count = re.subn(rf"^(XR{segment} .* l=)([0-9.]+)u", scaled, netlist, flags=re.MULTILINE)
    assert count == 1
    return text


def bench(tmp_path, netlist):
    title, body = (ROOT / "benches" / "ladder.sp").read_text().split("\n", 1)
    return run_ngspice(f"{title}\n{HEADER}\n{netlist}\n{body}", tmp_path / "run")


@pytest.fixture(scope="module")
def sizes():
    return write.load_sizes("ladder")


def test_current_matches_hand_calculation(tmp_path, sizes):
    segment = sizes["segment"]
    expected = 1e6 * (VREFP - VREFN) / (sizes["segments"] * segment_ohms(segment["w"], segment["l"]))
    print(f"running the equal ladder, {expected:.2f} uA by hand")
    output = bench(tmp_path, write.render("ladder", sizes))
    current = figure(output, "current_ua")
    assert len(current) == 1, output[-2000:]
    print(f"simulated {current[0]:.2f} uA")
    assert current[0] == pytest.approx(expected, rel=0.02)
    assert current[0] == pytest.approx(100, rel=0.05)


def test_equal_ladder_has_no_tap_error(tmp_path, sizes):
    output = bench(tmp_path, write.render("ladder", sizes))
    error = figure(output, "tap_error_lsb")
    assert len(error) == 1, output[-2000:]
    print(f"tap error {error[0]:.2e} LSB")
    assert 0 <= error[0] < 1e-3


# The worst tap sits below the odd segment in one case and above it in the other.
@pytest.mark.parametrize("segment, scale", [(2, 1.2), (15, 1.2), (8, 0.8)])
def test_odd_segment_moves_the_taps(tmp_path, sizes, segment, scale):
    w, l = sizes["segment"]["w"], sizes["segment"]["l"]
    count = sizes["segments"]

    # hand-calculate the taps from the segment resistances
    resistances = [segment_ohms(w, l * (scale if index == segment else 1)) for index in range(1, count + 1)]
    total = sum(resistances)
    lsb = (VREFP - VREFN) / count
    errors = [abs(VREFN + (VREFP - VREFN) * sum(resistances[:tap]) / total - (VREFN + tap * lsb)) / lsb
              for tap in range(1, count)]
    expected = max(errors)
    worst_tap = errors.index(expected) + 1
    print(f"segment {segment} scaled by {scale}: {expected:.4f} LSB at TAP{worst_tap} by hand")

    output = bench(tmp_path, lengthened(write.render("ladder", sizes), segment, scale))
    error = figure(output, "tap_error_lsb")
    assert len(error) == 1, output[-2000:]
    print(f"simulated {error[0]:.4f} LSB")
    assert expected > 0.05
    assert error[0] == pytest.approx(expected, abs=0.003)


# A netlist that does not parse, or whose operating point fails, must print no figure.
@pytest.mark.parametrize("case", ["missing", "truncated", "bad_length", "reference_loop"])
def test_broken_netlist_gives_no_figure(tmp_path, sizes, case):
    netlist = write.render("ladder", sizes)
    broken = {
        "missing": "",
        "truncated": "\n".join(netlist.splitlines()[:6]) + "\n",
        "bad_length": re.sub(r"^(XR5 .* l=)\S+", r"\1nine", netlist, flags=re.MULTILINE),
        "reference_loop": netlist.replace("XRDUMMY1 VREFP VREFP VSSA", "VLOOP VREFP VREFN 0\n* XRDUMMY1"),
    }[case]
    assert broken != netlist
    print(f"running the {case} netlist")
    output = bench(tmp_path, broken)
    assert figure(output, "current_ua") == []
    assert figure(output, "tap_error_lsb") == []
