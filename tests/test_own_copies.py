"""Own copies of locked rows"""
from pathlib import Path

import pytest

from lyncor.checks import own_copies

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "flash_adc.toml"
COPY = 'name = "offset_3sigma_tt"'


def report(comparisons):
    """Print each pair compared and return the differences found."""
    found = []
    for comparison in comparisons:
        row = comparison.copy
        keys = sorted((set(row) | set(comparison.locked or {})) - set(own_copies.FREE_KEYS))
        print(f"compare {row['name']} at {row.get('corners')} with {comparison.locked_name} on {', '.join(keys)}")
        for difference in comparison.differences:
            print(f"  differs: {difference}")
        found += comparison.differences
    return found


def variant(tmp_path, old, new, text=None):
    """The real configuration with one edit inside the copy's block, written to tmp_path."""
    text = CONFIG.read_text() if text is None else text
    start = text.index(COPY)
    end = text.find("\n[[", start)
    block = text[start:end]
    assert old in block, f"{old!r} is not in the copy's block"
    path = tmp_path / "signoff" / "flash_adc.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:start] + block.replace(old, new) + text[end:])
    return path


def test_real_configuration_passes():
    print(f"reading {CONFIG.relative_to(ROOT)}")
    comparisons = own_copies.compare(CONFIG, ROOT)
    assert comparisons, "no copy found"
    assert report(comparisons) == []
    names = [comparison.copy["name"] for comparison in comparisons]
    assert "offset_3sigma_tt" in names and "dnl_tt" in names


def test_real_copy_is_cut_to_one_common_mode():
    copies = {comparison.copy["name"]: comparison for comparison in own_copies.compare(CONFIG, ROOT)}
    offset = copies["offset_3sigma_tt"]
    print(f"offset_3sigma_tt at {offset.copy['at']}, offset_3sigma at {offset.locked['at']}")
    assert offset.copy["at"] == {"vcm": 1.65}
    assert own_copies.conditions(offset) == ["tt", "vcm = 1.65"]
    print(f"dnl_tt at {copies['dnl_tt'].copy['at']}, dnl at {copies['dnl_tt'].locked['at']}")
    assert copies["dnl_tt"].copy["at"] == copies["dnl_tt"].locked["at"]


@pytest.mark.parametrize("new", [
    "vcm = 1.65", "vcm = [1.65]", "vcm = 2.525", "vcm = [2.525]", "vcm = 0.775", "vcm = [0.775, 1.65, 2.525]",
], ids=["middle", "middle_in_list", "top", "top_in_list", "bottom", "uncut"])
def test_copy_cut_to_one_common_mode_passes(tmp_path, new):
    print(f"copy at {{{new}}} against the locked vcm = [0.775, 1.65, 2.525]")
    assert report(own_copies.compare(variant(tmp_path, "vcm = 1.65", new), ROOT)) == []


@pytest.mark.parametrize("old, new", [
    ("vcm = 1.65", "vcm = 1.7"),
    ("vcm = 1.65", "vcm = [1.7]"),
    ("vcm = 1.65", "vcm = [1.65, 2.525]"),
    ("vcm = 1.65", "vcm = [0.775, 2.525]"),
    ("vcm = 1.65", "vcm = [0.775, 1.65, 2.525, 2.6]"),
    ("vcm = 1.65", "vcm = []"),
    ("vcm = 1.65", 'vcm = "1.65"'),
    ("vcm = 1.65", "vcm = [[1.65]]"),
    ("vcm = 1.65", "vcm = 1.65, fclk = 1e7"),
    ("vcm = 1.65", "vin = 1.65"),
    ("at = {vcm = 1.65}", "at = {}"),
    ("at = {vcm = 1.65}\n", ""),
    ("at = {vcm = 1.65}", "at = 1.65"),
], ids=["value_not_locked", "value_not_locked_in_list", "two_values", "other_two_values", "extra_value",
        "no_value", "string_value", "nested_list", "added_clock", "renamed_key", "empty_at", "no_at", "bare_at"])
def test_changed_common_mode_fails(tmp_path, old, new):
    print(f"edit the copy: {old!r} -> {new!r}")
    found = report(own_copies.compare(variant(tmp_path, old, new), ROOT))
    assert any(difference.startswith("at") for difference in found)


def test_copy_at_own_temperature_fails(tmp_path):
    print("the copy at tt, 1.65 V and 27 C, a temperature that no locked offset row sets")
    found = report(own_copies.compare(variant(tmp_path, "vcm = 1.65", "vcm = 1.65, temp = 27"), ROOT))
    assert any("copies no locked row" in difference for difference in found)


@pytest.mark.parametrize("copy_at, locked_at, count", [
    ({"vcm": 1.65, "temp": 27}, {"vcm": [0.775, 1.65], "temp": [27, 125]}, 1),
    ({"vcm": 1.65, "temp": [27, 125]}, {"vcm": [0.775, 1.65], "temp": [27, 125]}, 0),
    ({"vcm": 1.65, "temp": 125}, {"vcm": [0.775, 1.65], "temp": 27}, 1),
    ({"fclk": 1e7}, {"fclk": 1e7}, 0),
    ({"fclk": [1e7]}, {"fclk": 1e7}, 1),
], ids=["two_keys_cut", "one_key_cut", "scalar_changed", "equal", "scalar_put_in_list"])
def test_at_differences(copy_at, locked_at, count):
    found = own_copies.at_differences(copy_at, locked_at)
    print(f"copy at {copy_at} against {locked_at}: {found}")
    assert len(found) == count


@pytest.mark.parametrize("old, new", [
    ("max = 0.5", "max = 0.4"),
    ('figure = "ramp.dnl_lsb"', 'figure = "ramp.inl_lsb"'),
    ("at = {fclk = 1e7}", "at = {fclk = 2e7}"),
    ('cell = "flash_adc"', 'cell = "flash_adc_rc"'),
], ids=["tighter_max", "other_figure", "other_clock", "other_cell"])
def test_changed_dnl_copy_fails(tmp_path, old, new):
    text = CONFIG.read_text()
    start = text.index('name = "dnl_tt"')
    end = text.find("\n[[", start)
    block = text[start:end]
    assert old in block
    path = tmp_path / "signoff" / "flash_adc.toml"
    path.parent.mkdir()
    path.write_text(text[:start] + block.replace(old, new) + text[end:])
    print(f"edit dnl_tt: {old!r} -> {new!r}")
    assert report(own_copies.compare(path, ROOT))


def test_fault_names_a_copy():
    config = own_copies.read_toml(CONFIG)
    copies = {comparison.copy["name"] for comparison in own_copies.compare(CONFIG, ROOT)}
    fails = {fault["name"]: fault["fails"] for fault in config.get("fault", [])}
    print(f"half_width_input_offset fails {fails.get('half_width_input_offset')}")
    assert fails["half_width_input_offset"].removeprefix("spec:") in copies


@pytest.mark.parametrize("old, new", [
    ("max = 36", "max = 35"),
    ("min = -36", "min = -35"),
    ('statistic = "3sigma"', 'statistic = "sigma"'),
    ('figure = "offset.offset_mv"', 'figure = "hold.flips"'),
    ('figure = "offset.offset_mv"', 'figure = "offset.sigma_mv"'),
    ("samples = 40\n", ""),
    ("samples = 40", "samples = 20"),
    ('unit = "mV"', 'unit = "V"'),
    ('cell = "adc_slice"', 'cell = "adc_slice_boxed"'),
    ("min = -36\n", ""),
    ('corners = ["tt"]', 'corners = ["tt"]\nstretch = true'),
], ids=["tighter_max", "tighter_min", "other_statistic", "locked_figure", "own_figure", "no_samples",
        "fewer_samples", "other_unit", "other_cell", "no_min", "added_stretch"])
def test_changed_copy_fails(tmp_path, old, new):
    print(f"edit the copy: {old!r} -> {new!r}")
    found = report(own_copies.compare(variant(tmp_path, old, new), ROOT))
    assert found


def test_copy_of_missing_locked_row_fails(tmp_path):
    path = variant(tmp_path, COPY, 'name = "offset_5sigma_tt"')
    found = report(own_copies.compare(path, ROOT))
    assert any("does not exist" in difference for difference in found)


@pytest.mark.parametrize("name, corners", [
    ("offset_3sigma_tt_ss_hot", '["tt", "ss_hot"]'),
    ("offset_3sigma_typical", '["typical"]'),
    ("offset_3sigma", "[]"),
])
def test_corners_outside_locked_row_fail(tmp_path, name, corners):
    path = variant(tmp_path, 'corners = ["tt"]', f"corners = {corners}")
    path.write_text(path.read_text().replace(COPY, f'name = "{name}"'))
    print(f"copy {name} at corners {corners}")
    found = report(own_copies.compare(path, ROOT))
    assert any(difference.startswith("corners") for difference in found)


def test_no_copy_is_an_error(tmp_path):
    path = tmp_path / "signoff" / "flash_adc.toml"
    path.parent.mkdir()
    path.write_text(CONFIG.read_text().replace('corners = ["tt"]\n', ""))
    print("copies without corners, so no copy remains")
    with pytest.raises(own_copies.CopyError, match="no own row"):
        own_copies.compare(path, ROOT)


@pytest.mark.parametrize("text", ["[[spec]\nname = ", "include = [\n", "\x00\xff", ""],
                         ids=["broken_table", "open_list", "binary", "empty"])
def test_garbled_configuration_is_an_error(tmp_path, text):
    path = tmp_path / "signoff" / "flash_adc.toml"
    path.parent.mkdir()
    path.write_text(text)
    print(f"garbled configuration {text!r}")
    with pytest.raises(own_copies.CopyError):
        own_copies.compare(path, ROOT)


def test_missing_configuration_is_an_error(tmp_path):
    print("configuration that does not exist")
    with pytest.raises(own_copies.CopyError, match="no such file"):
        own_copies.compare(tmp_path / "signoff" / "flash_adc.toml", ROOT)


def test_missing_locked_file_is_an_error(tmp_path):
    text = CONFIG.read_text().replace('mc = "short"', 'mc = "medium"')
    path = variant(tmp_path, "max = 36", "max = 36", text)
    print("include of flash_adc-medium.limits.toml, which does not exist")
    with pytest.raises(own_copies.CopyError, match="no such file"):
        own_copies.compare(path, ROOT)


def test_command_line(capsys, tmp_path):
    assert own_copies.main([str(CONFIG), "--root", str(ROOT)]) == 0
    assert own_copies.main([str(variant(tmp_path, "max = 36", "max = 35")), "--root", str(ROOT)]) == 1
    assert own_copies.main([str(tmp_path / "none.toml")]) == 2
    print(capsys.readouterr().out)


HOT_LOW = '''
[[spec]]
name = "offset_sigma_hot"
figure = "offset.offset_mv"
cell = "adc_slice"
max = 12
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["ff_hot"]
at = {vcm = 2.525, vdd = 3.0}
'''


def with_row(tmp_path, row, fails=None):
    """The real configuration with one more row, and the offset fault aimed at another row if asked."""
    text = CONFIG.read_text() + row
    if fails:
        text = text.replace('fails = "spec:offset_3sigma_tt"', f'fails = "spec:{fails}"')
    path = tmp_path / "signoff" / "flash_adc.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_row_at_own_supply_is_no_copy(tmp_path):
    print("a sigma row at ff_hot and 3.0 V, which no locked row sets")
    comparisons = own_copies.compare(with_row(tmp_path, HOT_LOW), ROOT)
    assert report(comparisons) == []
    assert "offset_sigma_hot" not in [comparison.copy["name"] for comparison in comparisons]


def test_row_at_locked_supply_is_a_copy(tmp_path):
    # idd sets vdd = 3.3, so a one-corner idd row at 3.3 V must match it
    row = '''
[[spec]]
name = "idd_tt"
figure = "power.idd_ua"
cell = "flash_adc"
max = 500
unit = "uA"
corners = ["tt"]
at = {vdd = 3.3, fclk = 1e7}
'''
    print("an idd row at tt and 3.3 V with a looser max")
    found = report(own_copies.compare(with_row(tmp_path, row), ROOT))
    assert any(difference.startswith("max") for difference in found)


def test_fault_on_row_of_own_conditions_fails(tmp_path):
    print("the offset fault aimed at the 3.0 V row")
    path = with_row(tmp_path, HOT_LOW, fails="offset_sigma_hot")
    found = report(own_copies.compare(path, ROOT))
    assert any("copies no locked row" in difference for difference in found)
    assert own_copies.main([str(path), "--root", str(ROOT)]) == 1
