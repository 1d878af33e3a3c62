"""Back-end model, bench writer and figures"""
import math

import numpy as np
import pytest

from conftest import DAMAGES, KIT, ROOT, damage_waves, run_ngspice, write_waves as shared_write_waves
from lyncor.analysis import backend, backend_model, backend_vectors
from lyncor.analysis.backend_model import code, flipped, thermometer
from lyncor.netlist import write

VDD = 3.3
WINDOW = 10e-9
EDGE = backend_vectors.EDGE_NS * 1e-9
MODELS = KIT / "libs.tech" / "ngspice" / "models"


def levels(*high):
    """T1 to T15 with the given bits high."""
    return tuple(k in high for k in range(1, 16))


# Reference model

@pytest.mark.parametrize("value", range(16))
def test_clean_code_gives_its_code(value):
    assert code(thermometer(value)) == value


@pytest.mark.parametrize("value, bit, expected", [
    (4, 2, 4),    # T2 low inside the ones, T1 and T3 restore it
    (4, 4, 3),    # top one removed, clean code 3
    (4, 5, 5),    # next bit set, clean code 5
    (4, 9, 4),    # lone one far above, T8 and T10 clear it
    (0, 9, 0),    # lone one with zeros on both sides
    (0, 1, 1),    # clean code 1
    (0, 2, 1),    # T2 with T0 tied high sets C1
    (1, 1, 0),    # clean code 0
    (15, 15, 14),  # clean code 14
    (15, 14, 14),  # T15 alone next to T16 tied low is cleared
    (15, 1, 15),   # T1 low between T0 tied high and T2
    (8, 8, 7),
])
def test_single_flip_worked_by_hand(value, bit, expected):
    assert code(flipped(value, bit)) == expected


def test_stages_worked_by_hand():
    # T1-T3 and T8-T9 high: C keeps both groups, H3, H7 and H9 are set
    applied = levels(1, 2, 3, 8, 9)
    corrected = backend_model.corrected(applied)
    assert [k for k in range(1, 16) if corrected[k - 1]] == [1, 2, 3, 8, 9]
    hot = backend_model.one_hot(corrected)
    assert [k for k in range(1, 16) if hot[k - 1]] == [3, 7, 9]
    # 3 | 7 | 9 = 0b1111, where a count of the ones would give 5
    assert backend_model.output_bits(applied) == [True, True, True, True]
    assert code(applied) == 15


def test_wrong_length_fails():
    with pytest.raises(ValueError):
        backend_model.corrected((True,) * 14)
    with pytest.raises(ValueError):
        thermometer(16)


# Vectors and the committed deck

def changed(before, after):
    return sum(a != b for a, b in zip(before, after))


def test_sequence_runs_each_code_then_its_flips():
    vectors = backend_vectors.sequence()
    print(f"{len(vectors)} vectors")
    assert len(vectors) == 16 * 16
    for value in range(16):
        block = vectors[16 * value:16 * (value + 1)]
        assert block[0] == (f"code {value}", thermometer(value))
        for bit in range(1, 16):
            name, applied = block[bit]
            assert name == f"code {value} T{bit} flipped"
            assert [k for k in range(1, 16) if applied[k - 1] != thermometer(value)[k - 1]] == [bit]


def test_sequence_holds_every_pattern_within_one_flip():
    # count by brute force over all 2^15 patterns, apart from the generator
    clean = [value and (1 << value) - 1 for value in range(16)]
    near = [pattern for pattern in range(1 << 15) if min(bin(pattern ^ code).count("1") for code in clean) <= 1]
    applied = {sum(bit << k for k, bit in enumerate(levels)) for _, levels in backend_vectors.sequence()}
    print(f"{len(applied)} distinct patterns, {len(near)} within one flip of a clean code")
    assert applied == set(near)


def test_sequence_changes_at_most_two_bits_a_window():
    vectors = backend_vectors.sequence()
    steps = [changed(vectors[index - 1][1], vectors[index][1]) for index in range(1, len(vectors))]
    into_clean = steps[15::16]
    into_first_flip = steps[0::16]
    between_flips = [step for index, step in enumerate(steps) if index % 16 not in (0, 15)]
    assert into_first_flip == [1] * 16
    assert between_flips == [2] * (16 * 14)
    # code 14 with T15 flipped is code 15 itself
    assert into_clean == [2] * 14 + [0]


def test_committed_deck_is_the_generators():
    committed = (ROOT / "benches" / "backend.sp").read_text()
    assert committed == backend_vectors.render(), "run python3 -m lyncor.analysis.backend_vectors"


def test_pwl_changes_only_where_the_level_does():
    points = backend_vectors.pwl_points([False, False, True, True, False], window_ns=10, edge_ns=0.3)
    assert points == ["0 0", "20n 0", "20.3n {vdd}", "40n {vdd}", "40.3n 0"]


# Synthetic waveforms

def synthetic(vectors, window=WINDOW, delay=1e-9, bit_delays=None, step=0.05e-9, input_delays=None):
    """Ideal T edges at each window start, D following the model after a delay per window or per window and bit."""
    count = len(vectors)
    stop = count * window
    grid = [np.arange(0, stop + step / 2, step)]
    corners = {}

    def add(name, values, delays):
        points = [(0.0, values[0])]
        for index in range(1, count):
            if values[index] != values[index - 1]:
                start = index * window + delays[index]
                points += [(start, values[index - 1]), (start + EDGE, values[index])]
        corners[name] = points
        grid.append([time for time, _ in points])

    for bit in range(15):
        late = input_delays or {}
        add(f"v(t{bit + 1})", [VDD * levels[bit] for _, levels in vectors],
            [late.get((index, bit + 1), 0.0) for index in range(count)])
    outputs = [backend_model.output_bits(levels) for _, levels in vectors]
    for bit in range(4):
        if bit_delays:
            delays = [bit_delays.get((index, bit), delay) for index in range(count)]
        else:
            delays = [delay[index] if isinstance(delay, list) else delay for index in range(count)]
        add(f"v(d{bit})", [VDD * out[bit] for out in outputs], delays)
    time = np.unique(np.concatenate(grid))
    waves = {"time": time}
    for name, points in corners.items():
        times, values = zip(*points)
        waves[name] = np.interp(time, times, values)
    return waves


def window_of(waves, index, start=1.5e-9, end=None):
    time = waves["time"]
    return (time >= index * WINDOW + start) & (time <= (index + 1) * WINDOW if end is None else index * WINDOW + end)


# code 4, then 3, 4, 5 and 4 again: D moves in windows 1 to 4
MOVING = [
    ("code 4", thermometer(4)),
    ("code 4 T4 flipped", flipped(4, 4)),
    ("code 4", thermometer(4)),
    ("code 4 T5 flipped", flipped(4, 5)),
    ("code 4", thermometer(4)),
]


def test_clean_run():
    result = backend.figures(synthetic(MOVING), VDD, MOVING, WINDOW)
    print(result)
    assert result["vectors"] == 5
    assert result["errors"] == 0
    # the D edge starts 1 ns after the T edge and has the same ramp
    assert result["t_backend_ns"] == pytest.approx(1.0, abs=1e-6)
    assert result["t_backend_min_ns"] == pytest.approx(1.0, abs=1e-6)


def test_full_sequence_of_clean_codes():
    vectors = backend_vectors.sequence(codes=[0, 15])
    result = backend.figures(synthetic(vectors), VDD, vectors, WINDOW)
    assert result["errors"] == 0 and result["vectors"] == 32


@pytest.mark.parametrize("fraction, errors", [(0.89, 1), (0.91, 0)])
def test_high_bit_near_the_rail(fraction, errors):
    # window 1 holds code 3, so D0 is high there
    waves = synthetic(MOVING)
    waves["v(d0)"][window_of(waves, 1)] = fraction * VDD
    assert backend.figures(waves, VDD, MOVING, WINDOW)["errors"] == errors


@pytest.mark.parametrize("fraction, errors", [(0.11, 1), (0.09, 0)])
def test_low_bit_near_the_rail(fraction, errors):
    # window 1 holds code 3, so D3 is low there
    waves = synthetic(MOVING)
    waves["v(d3)"][window_of(waves, 1)] = fraction * VDD
    assert backend.figures(waves, VDD, MOVING, WINDOW)["errors"] == errors


def test_wrong_codes_count_once_a_window():
    waves = synthetic(MOVING)
    # D1 and D3 wrong in window 0, D3 wrong in window 3
    waves["v(d1)"][waves["time"] < WINDOW] = VDD
    waves["v(d3)"][waves["time"] < WINDOW] = VDD
    waves["v(d3)"][window_of(waves, 3)] = VDD
    assert backend.figures(waves, VDD, MOVING, WINDOW)["errors"] == 2


@pytest.mark.parametrize("slow, fast", [(1, 3), (3, 1)])
def test_slowest_and_shortest_windows(slow, fast):
    delays = [1e-9, 2e-9, 3e-9, 2e-9, 2e-9]
    delays[slow], delays[fast] = 3.5e-9, 0.6e-9
    result = backend.figures(synthetic(MOVING, delay=delays), VDD, MOVING, WINDOW)
    assert result["t_backend_ns"] == pytest.approx(3.5, abs=1e-6)
    assert result["t_backend_min_ns"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("order", [(0.7e-9, 2.9e-9), (2.9e-9, 0.7e-9)])
def test_first_and_last_bit_in_one_window(order):
    # window 1 changes D0, D1 and D2; D0 and D2 take the given delays
    bit_delays = {(1, 0): order[0], (1, 1): 1.5e-9, (1, 2): order[1]}
    result = backend.figures(synthetic(MOVING, bit_delays=bit_delays), VDD, MOVING, WINDOW)
    assert result["t_backend_ns"] == pytest.approx(2.9, abs=1e-6)
    assert result["t_backend_min_ns"] == pytest.approx(0.7, abs=1e-6)


def test_two_bit_step_is_timed_from_its_first_edge():
    # window 5 steps from code 4 T4 flipped to T5 flipped, so T4 and T5 both
    # rise; T5 comes 0.4 ns late and D settles 3 ns after T4
    vectors = backend_vectors.sequence(codes=[4])
    delays = [1e-9] * len(vectors)
    delays[5] = 3e-9
    waves = synthetic(vectors, delay=delays, input_delays={(5, 5): 0.4e-9})
    result = backend.figures(waves, VDD, vectors, WINDOW)
    assert result["errors"] == 0
    assert result["t_backend_ns"] == pytest.approx(3.0, abs=1e-6)
    assert result["t_backend_min_ns"] == pytest.approx(1.0, abs=1e-6)


def test_glitch_counts_for_both_times():
    # code 4 with T1 flipped stays code 4, but D0 glitches 0.5 ns after the change
    vectors = MOVING + [("code 4 T1 flipped", flipped(4, 1)), ("code 4", thermometer(4))]
    waves = synthetic(vectors)
    start = 5 * WINDOW + EDGE / 2
    glitch = (waves["time"] >= start + 0.5e-9) & (waves["time"] <= start + 4e-9)
    waves["v(d0)"][glitch] = VDD
    result = backend.figures(waves, VDD, vectors, WINDOW)
    assert result["errors"] == 0
    assert result["t_backend_min_ns"] == pytest.approx(0.5, abs=0.05)
    assert result["t_backend_ns"] == pytest.approx(4.0, abs=0.05)


def test_late_settling_is_timed_from_its_own_change():
    # D0 of window 3 (code 5) arrives 12 ns late, in a window whose T does not change
    vectors = MOVING[:4] + [("code 4 T5 flipped", flipped(4, 5)), ("code 4", thermometer(4))]
    waves = synthetic(vectors, bit_delays={(3, 0): 12e-9})
    result = backend.figures(waves, VDD, vectors, WINDOW)
    assert result["errors"] == 1
    assert result["t_backend_ns"] == pytest.approx(12.0, abs=1e-6)


def test_no_output_move_fails():
    vectors = [("code 4", thermometer(4)), ("code 4 T1 flipped", flipped(4, 1)), ("code 4", thermometer(4))]
    with pytest.raises(backend.BackendError, match="no D output"):
        backend.figures(synthetic(vectors), VDD, vectors, WINDOW)


def test_no_input_change_fails():
    vectors = [("code 4", thermometer(4))] * 3
    with pytest.raises(backend.BackendError, match="no T input"):
        backend.figures(synthetic(vectors), VDD, vectors, WINDOW)


@pytest.mark.parametrize("windows", [4, 6])
def test_wrong_number_of_windows_fails(windows):
    # a run of the five vectors judged as four or six
    waves = synthetic(MOVING)
    expected = (MOVING * 2)[:windows]
    with pytest.raises(backend.BackendError, match="the run"):
        backend.figures(waves, VDD, expected, WINDOW)


def test_run_cut_short_fails():
    waves = synthetic(MOVING)
    kept = waves["time"] < 4.5 * WINDOW
    waves = {name: values[kept] for name, values in waves.items()}
    with pytest.raises(backend.BackendError, match="the run"):
        backend.figures(waves, VDD, MOVING, WINDOW)


def test_other_inputs_than_the_sequence_fail():
    other = list(MOVING)
    other[3] = ("code 4 T6 flipped", flipped(4, 6))
    with pytest.raises(backend.BackendError, match="window 3"):
        backend.figures(synthetic(MOVING), VDD, other, WINDOW)


# Files

def write_waves(path, waves, header=None):
    return shared_write_waves(path, waves, backend.COLUMNS, header, digits=9)


def test_file_round_trip(tmp_path):
    path = write_waves(tmp_path / "backend.txt", synthetic(MOVING))
    assert backend.figures(backend.load(path), VDD, MOVING, WINDOW)["errors"] == 0


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    path = write_waves(tmp_path / "backend.txt", synthetic(MOVING))
    damage_waves(path, damage, "v(d2)", "v(d5)", 3)
    with pytest.raises(backend.BackendError):
        backend.load(path)


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    """The whole sequence at the bench's window, on a coarse grid."""
    print("writing a synthetic run of the whole sequence")
    vectors = backend_vectors.sequence()
    window = backend_vectors.WINDOW_NS * 1e-9
    waves = synthetic(vectors, window=window, step=window)
    return write_waves(tmp_path_factory.mktemp("full") / "backend.txt", waves), waves


def test_main_prints_figures(full_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert backend.main([str(full_run[0])]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "vectors = 256" in out and "errors = 0" in out
    assert "t_backend_ns = 1\n" in out and "t_backend_min_ns = 1\n" in out


def test_main_fails_without_vdd(full_run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert backend.main([str(full_run[0])]) == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_on_a_short_file(full_run, tmp_path, monkeypatch, capsys):
    _, waves = full_run
    kept = waves["time"] < 255 * backend_vectors.WINDOW_NS * 1e-9
    path = write_waves(tmp_path / "backend.txt", {name: values[kept] for name, values in waves.items()})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert backend.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert backend.main([str(tmp_path / "backend.txt")]) == 1
    assert "=" not in capsys.readouterr().out


# Against simulation

def rc_delay(tau, rise):
    """From the 50 % point of a linear ramp to the 50 % point of its RC-filtered copy."""
    # After the ramp, v/V = 1 - (tau/rise) e^(-t/tau) (e^(rise/tau) - 1).
    return tau * math.log(2 * tau * math.expm1(rise / tau) / rise) - rise / 2


def test_times_match_rc_delayed_edges(tmp_path):
    # D0 settles through 1 ns, D1 through 3 ns and D2, D3 through 2 ns RC
    # sections, each driven by an ideal edge at the T edge. Window 3 drives
    # code 4 where code 5 is applied, so it holds one error.
    window_ns = 40
    vectors = MOVING[:3] + [("code 4 T5 flipped", flipped(4, 5))]
    driven = [backend_model.output_bits(levels) for _, levels in vectors]
    driven[3] = backend_model.output_bits(thermometer(4))
    taus = {0: 1e-9, 1: 3e-9, 2: 2e-9, 3: 2e-9}
    lines = ["* back-end figures from RC-delayed edges", ".param vdd=3.3"]
    for bit in range(1, 16):
        lines.append(backend_vectors.source(bit, [levels[bit - 1] for _, levels in vectors], window_ns))
    for bit in range(4):
        lines.append(backend_vectors.source(bit, [out[bit] for out in driven], window_ns).replace(f"VT{bit} t{bit}", f"VS{bit} s{bit}"))
        lines.append(f"R{bit} s{bit} d{bit} {taus[bit] / 1e-12:g}")
        lines.append(f"C{bit} d{bit} 0 1p")
    columns = " ".join(backend.COLUMNS[1:])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.01n {len(vectors) * window_ns}n",
              f"wrdata backend.txt {columns}", ".endc", ".end"]
    print("running the RC deck")
    output = run_ngspice("\n".join(lines) + "\n", tmp_path / "rc")
    assert (tmp_path / "rc" / "backend.txt").is_file(), output[-2000:]

    result = backend.figures(backend.load(tmp_path / "rc" / "backend.txt"), VDD, vectors, window_ns * 1e-9)
    slow, fast = rc_delay(3e-9, EDGE) * 1e9, rc_delay(1e-9, EDGE) * 1e9
    print(result, f"hand: {slow:.4f} ns and {fast:.4f} ns")
    assert result["errors"] == 1
    assert result["t_backend_ns"] == pytest.approx(slow, rel=0.01)
    assert result["t_backend_min_ns"] == pytest.approx(fast, rel=0.01)


def test_schematic_agrees_with_the_model(tmp_path):
    # codes 0 and 15 with every flip, which holds both tied ends
    vectors = backend_vectors.sequence(codes=[0, 15])
    window_ns = backend_vectors.WINDOW_NS
    sizes = write.load_sizes("gates")
    title, body = backend_vectors.render(vectors).split("\n", 1)
    header = f".lib {MODELS}/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n.options klu"
    deck = f"{title}\n{header}\n{write.render('backend', sizes)}\n{body}"
    print(f"running the back end on {len(vectors)} vectors at tt")
    output = run_ngspice(deck, tmp_path / "backend")
    assert (tmp_path / "backend" / "backend.txt").is_file(), output[-2000:]
    result = backend.figures(backend.load(tmp_path / "backend" / "backend.txt"), VDD, vectors, window_ns * 1e-9)
    print(result)
    assert result["errors"] == 0
    assert 0 < result["t_backend_min_ns"] <= result["t_backend_ns"] < window_ns / 2
